"""Tests of the clamp loop, bitline, test pad and mismatch measurements on tables with known answers."""
import cmath
import math

import pytest

from meas import bitline, clamp_loop, mismatch, testpad
from meas.waveform import MeasurementError, read_table

VDD = 1.8
FREQS = [10 ** (3 + k / 40) for k in range(0, 241)]
CASES = ("1off", "1on", "16off", "16on")


def run_main(module, argv, monkeypatch=None, folder=None):
    """Exit code of a script's main, 0 when it returns."""
    if monkeypatch is not None:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    try:
        module.main(argv)
    except SystemExit as exit_info:
        return exit_info.code
    return 0


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def garble(path, line=2):
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


# Clamp loop

def two_pole(gain, low, high):
    return lambda f: gain / ((1 + 1j * f / low) * (1 + 1j * f / high))


GOOD = two_pole(60, 20e3, 5e6)
POOR = two_pole(60, 20e3, 1.2e6)


def margin_of(loop):
    """Phase margin by a fine search for the unity crossing."""
    unity = next(f for f in (10 ** (k / 4000) for k in range(12000, 40000)) if abs(loop(f)) <= 1)
    return 180 + math.degrees(cmath.phase(loop(unity))), unity


def probe_values(loop, f):
    """RBL voltage and probe current of the voltage run and then the current run, for an amplifier
    from SNS to RBL with gain A, a 1 fF gate load Zi on SNS and 1 kOhm output impedance Zo on RBL.

    The loop gain of that circuit is A Zi / (Zi + Zo), so A is chosen to give the loop asked for.
    """
    zo, zi = 1e3, 1 / (2j * math.pi * f * 1e-15)
    gain = loop(f) * (zi + zo) / zi
    denominator = zi * (1 + gain) + zo
    return (gain * zi + zo) / denominator, -1 / denominator, zi * zo / denominator, zo / denominator


def write_loop(path, loops):
    """A table like the bench's loop.txt, with loops[case] as the loop gain of each case."""
    names = ["frequency"]
    for case in CASES:
        for name in (f"ac1.v(rbl_{case})", f"ac1.i(vprobe_{case})", f"v(rbl_{case})", f"i(vprobe_{case})"):
            names += [name, name]
    lines = [" ".join(names)]
    for f in FREQS:
        row = [f]
        for case in CASES:
            for value in probe_values(loops[case], f):
                row += [value.real, value.imag]
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tian_recovers_loop_gain():
    loop = two_pole(100, 1e3, 1e6)
    for f in (1e3, 3e5, 2e6):
        assert clamp_loop.tian(*probe_values(loop, f)) == pytest.approx(loop(f), rel=1e-9)


def test_reference_margins():
    assert margin_of(GOOD)[0] == pytest.approx(77.8, abs=0.1)
    assert margin_of(POOR)[0] == pytest.approx(53.0, abs=0.1)


@pytest.mark.parametrize("worse_dp1, worse_dp16", [("off", "on"), ("on", "off")])
def test_smaller_margin_of_keeper_on_and_off(tmp_path, worse_dp1, worse_dp16):
    loops = {case: GOOD for case in CASES}
    loops[f"1{worse_dp1}"] = POOR
    loops[f"16{worse_dp16}"] = POOR
    figures = clamp_loop.measure(read_table(write_loop(tmp_path / "loop.txt", loops)))
    poor, good = margin_of(POOR)[0], margin_of(GOOD)[0]
    assert figures["pm_dp1_deg"] == pytest.approx(poor, abs=0.3)
    assert figures["pm_dp16_deg"] == pytest.approx(poor, abs=0.3)
    better_dp1 = "on" if worse_dp1 == "off" else "off"
    assert figures[f"phase_dp1_keeper_{better_dp1}"] == pytest.approx(good - 180, abs=0.3)
    assert figures[f"phase_dp1_keeper_{worse_dp1}"] == pytest.approx(poor - 180, abs=0.3)


def test_auxiliary_figures(tmp_path):
    loops = {case: GOOD for case in CASES}
    loops["16off"] = two_pole(120, 20e3, 5e6)
    figures = clamp_loop.measure(read_table(write_loop(tmp_path / "loop.txt", loops)))
    assert figures["dc_gain_dp1_keeper_off_db"] == pytest.approx(20 * math.log10(abs(GOOD(1e3))), abs=0.01)
    assert figures["dc_gain_dp16_keeper_off_db"] == pytest.approx(20 * math.log10(abs(loops["16off"](1e3))), abs=0.01)
    assert figures["ugf_dp1_keeper_off_hz"] == pytest.approx(margin_of(GOOD)[1], rel=0.01)
    assert figures["ugf_dp16_keeper_off_hz"] == pytest.approx(margin_of(loops["16off"])[1], rel=0.01)
    assert 1.1e6 < figures["ugf_dp1_keeper_off_hz"] < 1.3e6


def test_positive_feedback_fails(tmp_path):
    loops = {case: GOOD for case in CASES}
    loops["16on"] = lambda f: -GOOD(f)
    with pytest.raises(MeasurementError, match="not negative"):
        clamp_loop.measure(read_table(write_loop(tmp_path / "loop.txt", loops)))


@pytest.mark.parametrize("fault", ["missing", "garbled", "no case"])
def test_clamp_loop_bad_input_fails(tmp_path, monkeypatch, fault):
    path = write_loop(tmp_path / "loop.txt", {case: GOOD for case in CASES})
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        garble(path, 100)
    else:
        path.write_text(path.read_text().replace("ac1.i(vprobe_16on)", "ac1.i(vprobe_16xx)"))
    assert run_main(clamp_loop, [], monkeypatch, tmp_path) not in (0, None)


def test_clamp_loop_figures_printed(tmp_path, capsys):
    path = write_loop(tmp_path / "loop.txt", {"1off": POOR, "1on": GOOD, "16off": GOOD, "16on": GOOD})
    assert run_main(clamp_loop, ["--table", str(path)]) == 0
    figures = printed(capsys)
    assert figures["pm_dp1_deg"] == pytest.approx(margin_of(POOR)[0], abs=0.3)
    assert figures["pm_dp16_deg"] == pytest.approx(margin_of(GOOD)[0], abs=0.3)


# Bitline

NOMINAL = {"rbl": 0.4577}
KEYS = {"conv1": (1, 0), "conv16": (16, 0), "test1": (1, 1), "test16": (16, 1)}


def write_cases(path, changes=None, order=("conv1", "conv16", "test1", "test16")):
    """A table like the bench's, with NOMINAL values in every case except the changes {case: {name: value}}."""
    changes = changes or {}
    names = ["case", "rows", "test", *NOMINAL]
    lines = [" ".join(names)]
    for index, case in enumerate(order):
        values = NOMINAL | changes.get(case, {})
        lines.append(" ".join(f"{value:.10e}" for value in [index, *KEYS[case], *values.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


def shifts(conv16, test16):
    """Changes that move RBL by conv16 in conversion and by test16 in TEST from 1 to 16 rows, in volts."""
    return {"conv16": {"rbl": NOMINAL["rbl"] + conv16}, "test16": {"rbl": NOMINAL["rbl"] + test16}}


@pytest.mark.parametrize("conv, test, expected", [
    (1.0e-3, 2.5e-3, 2.5), (2.5e-3, 1.0e-3, 2.5),
    (-3.0e-3, 1.0e-3, 3.0), (1.0e-3, -3.0e-3, 3.0),
    (-0.5e-3, -1.5e-3, 1.5),
])
def test_shift_is_the_larger_magnitude(tmp_path, conv, test, expected):
    figures = bitline.measure(read_table(write_cases(tmp_path / "cases.txt", shifts(conv, test))))
    assert figures["shift_mv"] == pytest.approx(expected, abs=1e-6)


def test_levels_at_one_row(tmp_path):
    changes = shifts(1e-3, 1e-3) | {"test1": {"rbl": 0.4581}}
    figures = bitline.measure(read_table(write_cases(tmp_path / "cases.txt", changes)))
    assert figures["rbl_conv1_v"] == pytest.approx(0.4577, abs=1e-9)
    assert figures["rbl_test1_v"] == pytest.approx(0.4581, abs=1e-9)


def test_cases_found_in_any_order(tmp_path):
    changes = shifts(2e-3, -4e-3)
    table = read_table(write_cases(tmp_path / "cases.txt", changes, order=("test16", "conv1", "test1", "conv16")))
    assert bitline.measure(table)["shift_mv"] == pytest.approx(4.0, abs=1e-6)


def test_missing_case_fails(tmp_path):
    path = write_cases(tmp_path / "cases.txt", order=("conv1", "conv16", "test16", "test16"))
    with pytest.raises(MeasurementError, match="case test1 "):
        bitline.measure(read_table(path))


@pytest.mark.parametrize("fault", ["missing", "garbled", "no column"])
def test_bitline_bad_input_fails(tmp_path, monkeypatch, fault):
    path = write_cases(tmp_path / "cases.txt")
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        garble(path)
    else:
        path.write_text(path.read_text().replace("rbl", "rwl"))
    assert run_main(bitline, [], monkeypatch, tmp_path) not in (0, None)


def test_bitline_figures_printed(tmp_path, capsys):
    path = write_cases(tmp_path / "cases.txt", shifts(-1.7e-3, 0.4e-3))
    assert run_main(bitline, ["--table", str(path)]) == 0
    figures = printed(capsys)
    assert figures["shift_mv"] == pytest.approx(1.7, abs=1e-4)
    assert figures["rbl_conv1_v"] == pytest.approx(0.4577, abs=1e-9)


# Test pad

def write_currents(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("error, expected", [(0.03, 3.0), (-0.125, 12.5), (0.0, 0.0)])
def test_pad_error_is_a_magnitude(tmp_path, error, expected):
    i_atest = 16 * 96e-9 * (1 + error)
    path = write_currents(tmp_path / "currents.txt", [f"i(vatest) = {i_atest:.10e}", "i(vvth) = -9.6e-08"])
    figures = testpad.measure(testpad.read_values(path, (testpad.PAD, testpad.THRESHOLD)))
    assert figures["err_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["i_rep"] == pytest.approx(96e-9, rel=1e-9)
    assert figures["i_atest"] == pytest.approx(i_atest, rel=1e-9)


def test_replica_current_flowing_into_vth_fails(tmp_path):
    path = write_currents(tmp_path / "currents.txt", ["i(vatest) = 1.6e-06", "i(vvth) = 1.0e-07"])
    with pytest.raises(MeasurementError, match="replica"):
        testpad.measure(testpad.read_values(path, (testpad.PAD, testpad.THRESHOLD)))


@pytest.mark.parametrize("lines", [
    None,
    ["i(vatest) = 1.6e-06"],
    ["i(vatest) = 1.6e-06", "i(vvth) = -1.0x-07"],
    ["i(vatest) = 1.6e-06", "i(vvth) -1.0e-07"],
    ["i(vatest) = nan", "i(vvth) = -1.0e-07"],
])
def test_testpad_bad_input_fails(tmp_path, monkeypatch, lines):
    if lines is not None:
        write_currents(tmp_path / "currents.txt", lines)
    assert run_main(testpad, [], monkeypatch, tmp_path) not in (0, None)


def test_testpad_figures_printed(tmp_path, capsys):
    path = write_currents(tmp_path / "currents.txt", ["i(vatest) = 1.4e-06", "", "i(vvth) = -1.0e-07"])
    assert run_main(testpad, ["--values", str(path)]) == 0
    assert printed(capsys)["err_pct"] == pytest.approx(12.5, abs=1e-6)


# Mismatch

TSTART, PERIOD, TEDGE, STOP = 2e-6, 500e-9, 5e-9, 18e-6
VPARK = 0.600


def vth_at(t):
    """VTH at 0.6 V, then 8 mV higher from TSTART and falling 1 mV/us, which is 0.5 mV a strobe."""
    if t < TSTART:
        return VPARK
    return VPARK + 8e-3 - 1e3 * (t - TSTART)


def strobe_at(t):
    if t < TSTART + PERIOD / 2:
        return 0.0
    phase = (t - TSTART - PERIOD / 2) % PERIOD
    if phase < TEDGE:
        return VDD * phase / TEDGE
    if phase < PERIOD / 2:
        return VDD
    if phase < PERIOD / 2 + TEDGE:
        return VDD * (1 - (phase - PERIOD / 2) / TEDGE)
    return 0.0


def write_search(path, offset, start_high=True, stop=STOP):
    """The search through a comparator with the given input offset. Each strobe compares VINT with
    VTH + offset, and COMP follows from 3 ns after the strobe edge starts, with a 2 ns edge. By default
    COMP starts high, as a latch left by the operating point may."""
    names = ["time", "v(xana.vint)", "v(vth)", "v(comp)", "v(strobe)", "v(vdd)"]
    lines = [" ".join(names)]
    previous, decision, since = start_high, start_high, 0.0
    steps = int(round(stop / 1e-9))
    strobes = {round((TSTART + PERIOD / 2 + k * PERIOD) / 1e-9) for k in range(40)}
    for step in range(steps + 1):
        t = step * 1e-9
        if step in strobes:
            previous, decision, since = decision, VPARK - vth_at(t) > offset, t
        share = min(max((t - since - 3e-9) / 2e-9, 0.0), 1.0)
        level = VDD * (previous + (decision - previous) * share)
        row = [t, VPARK, vth_at(t), level, strobe_at(t), VDD]
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_mismatch(folder, offset, ratio_error=0.0, **search):
    column = 17 * 96e-9 * (1 + ratio_error)
    write_currents(folder / "currents.txt", [f"i_column = {column:.10e}", "i_replica = -9.6e-08"])
    write_search(folder / "search.txt", offset, **search)


@pytest.mark.parametrize("offset", [0.0, -1.5e-3, 2.0e-3])
def test_offset_of_the_search(tmp_path, offset):
    figures = mismatch.offset(read_table(write_search(tmp_path / "search.txt", offset)))
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    assert figures["v_in"] == pytest.approx(VPARK, abs=1e-9)
    assert figures["v_ref"] - VPARK == pytest.approx(-offset - 0.25e-3, abs=1e-6)


def test_trip_follows_the_deciding_strobe(tmp_path):
    figures = mismatch.offset(read_table(write_search(tmp_path / "search.txt", 0.0)))
    assert figures["t_trip"] == pytest.approx(TSTART + PERIOD / 2 + 16 * PERIOD + 4e-9, abs=0.1e-9)


@pytest.mark.parametrize("offset, ratio_error, expected", [
    (-1.5e-3, 0.01, 0.68 + 1.5 / 6.578947),
    (2.0e-3, -0.01, -0.68 - 2.0 / 6.578947),
    (0.0, 0.005, 0.34),
])
def test_count_deviation_keeps_its_sign(tmp_path, offset, ratio_error, expected):
    write_mismatch(tmp_path, offset, ratio_error)
    values = testpad.read_values(tmp_path / "currents.txt", (mismatch.COLUMN, mismatch.REPLICA))
    figures = mismatch.measure(values, read_table(tmp_path / "search.txt"))
    assert figures["i_ratio"] == pytest.approx(17 * (1 + ratio_error), rel=1e-9)
    assert figures["count_dev"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("offset, start_high, stop, message", [
    (20e-3, True, STOP, "never rises"),
    (-9e-3, False, STOP, "first strobe"),
    (2.0e-3, True, 8e-6, "never rises"),
])
def test_search_without_a_bracketed_trip_fails(tmp_path, offset, start_high, stop, message):
    path = write_search(tmp_path / "search.txt", offset, start_high=start_high, stop=stop)
    with pytest.raises(MeasurementError, match=message):
        mismatch.offset(read_table(path))


def test_replica_current_of_wrong_sign_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wrong way"):
        mismatch.current_ratio({mismatch.COLUMN: 1.6e-6, mismatch.REPLICA: 9.6e-8})


@pytest.mark.parametrize("fault", ["no currents", "no search", "garbled search", "no replica"])
def test_mismatch_bad_input_fails(tmp_path, monkeypatch, fault):
    write_mismatch(tmp_path, 0.0)
    if fault == "no currents":
        (tmp_path / "currents.txt").unlink()
    elif fault == "no search":
        (tmp_path / "search.txt").unlink()
    elif fault == "garbled search":
        garble(tmp_path / "search.txt", 9000)
    else:
        write_currents(tmp_path / "currents.txt", ["i_column = 1.6e-06"])
    assert run_main(mismatch, [], monkeypatch, tmp_path) not in (0, None)


def test_mismatch_figures_printed(tmp_path, capsys):
    write_mismatch(tmp_path, -1.5e-3, 0.01)
    assert run_main(mismatch, ["--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["offset_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert figures["count_dev"] == pytest.approx(0.68 + 1.5 / 6.578947, abs=1e-4)

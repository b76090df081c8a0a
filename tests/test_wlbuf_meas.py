"""Tests of the wordline level buffer measurement on tables with known answers."""
import cmath
import math

import pytest

from meas import wlbuf
from meas.loop import phase_margin
from meas.waveform import MeasurementError, read_table

VDD = 1.8
STEP = 2e-9
FREQS = [10 ** (k / 20) for k in range(0, 181)]
TPRE, TINT, TEDGE = 1e-6, 2e-6, 2e-9
FINAL = 0.700
TAU = 0.25e-6
MI_IDLE = 1.337


def driver(gain_dc, pole):
    return lambda f: gain_dc / (1 + 1j * f / pole)


def write_loop(folder, rows, gain, load_ratio, freqs=FREQS):
    """Both injection runs of a driver with open-loop gain A(f) whose output impedance is
    load_ratio(f) times the load's, so that the true loop gain is A / (1 + load_ratio)."""
    voltage = ["frequency v(vwlh) v(vwlh) v(fb) v(fb)"]
    current = ["frequency i(vprobe) i(vprobe)"]
    for f in freqs:
        a, z = gain(f), load_ratio(f)
        feedback = 1 / (1 + a + z)
        output = -(a + z) * feedback
        ti = (1 + a) / z
        probe = ti / (1 + ti)
        voltage.append(f"{f:.9e} {output.real:.12e} {output.imag:.12e} {feedback.real:.12e} {feedback.imag:.12e}")
        current.append(f"{f:.9e} {probe.real:.12e} {probe.imag:.12e}")
    (folder / f"loop{rows}_v.txt").write_text("\n".join(voltage) + "\n")
    (folder / f"loop{rows}_i.txt").write_text("\n".join(current) + "\n")


def margin_of(loop):
    """Phase margin by a fine search for the unity crossing."""
    unity = next(f for f in (10 ** (k / 4000) for k in range(0, 36000)) if abs(loop(f)) <= 1)
    return 180 + math.degrees(cmath.phase(loop(unity)))


def one_pole(f):
    return 1000 / (1 + 1j * f / 100)


def two_pole(f):
    return 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e5))


def ramp(t, t0, v0, v1):
    """A straight edge of TEDGE from v0 to v1 starting at t0."""
    if t <= t0:
        return v0
    if t >= t0 + TEDGE:
        return v1
    return v0 + (v1 - v0) * (t - t0) / TEDGE


def vwlh_at(t, kick, initial=0.710, droop=0.600):
    """VWLH before PRE, its droop when the RWLs switch on and its recovery, and a kick inside the BOOST edge."""
    if t < TPRE:
        return initial
    level = FINAL + (droop - FINAL) * math.exp(-(t - TPRE) / TAU)
    if TINT + TEDGE / 4 <= t <= TINT + 50e-9:
        level += kick
    return level


def time_points(stop):
    """A 2 ns grid, with 0.1 ns steps through the BOOST edges as the simulator takes them."""
    grid = {round(index * STEP, 15) for index in range(int(round(stop / STEP)) + 1)}
    for edge in (TPRE, TINT):
        grid |= {round(edge + index * TEDGE / 20, 15) for index in range(21)}
    return sorted(grid)


def mi_at(t, drop):
    """The mirror input, which falls by drop within 0.3 us once the RWLs are on."""
    if t < TPRE:
        return MI_IDLE
    return MI_IDLE - drop * (1 - math.exp(-(t - TPRE) / 0.1e-6))


def write_settle(folder, stop=6e-6, droop=0.600, mi_drop=0.235, boost_falls=True, rwl15_rises=True, kick=3e-3):
    names = ["time", "v(vdd)", "v(vwlh)", "v(boost)", "v(xana.rwl0)", "v(xana.rwl15)", "v(xana.mi)"]
    lines = [" ".join(names)]
    for t in time_points(stop):
        boost = ramp(t, TPRE, 0, VDD)
        if boost_falls:
            boost = ramp(t, TINT, boost, 0) if t > TINT else boost
        rwl = ramp(t, TPRE + 10e-9, 0, FINAL)
        row = [t, VDD, vwlh_at(t, kick, droop=droop), boost, rwl, rwl if rwl15_rises else 0, mi_at(t, mi_drop)]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")


def expected_settle_mv(droop=0.600):
    """The error just before BOOST falls."""
    return 1e3 * abs(droop - FINAL) * math.exp(-(TINT - TPRE) / TAU)


def test_double_injection_recovers_loop_gain():
    # Driver gain 100 with an output impedance a quarter of the load's: T = 100 / 1.25
    a, z = 100, 0.25
    assert wlbuf.double_injection(a + z, (1 + a) / z) == pytest.approx(80, rel=1e-9)
    a, z = 50 - 30j, 0.1 + 0.2j
    assert wlbuf.double_injection(a + z, (1 + a) / z) == pytest.approx(a / (1 + z), rel=1e-9)


def test_double_injection_with_ideal_load_is_the_voltage_ratio():
    assert wlbuf.double_injection(40, 1e12) == pytest.approx(40, rel=1e-9)


def test_double_injection_refuses_zero_denominator():
    with pytest.raises(MeasurementError, match="no loop gain"):
        wlbuf.double_injection(-1, -1)


def test_loop_gain_from_tables(tmp_path):
    # One pole in the driver and one from its output resistance on the load
    write_loop(tmp_path, 1, driver(1e4, 10), lambda f: 1j * f / 1e5)
    freqs, gains = wlbuf.loop_gain(read_table(tmp_path / "loop1_v.txt"), read_table(tmp_path / "loop1_i.txt"))
    assert gains[0] == pytest.approx(two_pole(freqs[0]), rel=1e-6)
    margin, _ = phase_margin(freqs, gains)
    assert margin == pytest.approx(margin_of(two_pole), abs=0.5)
    assert 45 < margin < 60


def test_loop_gain_needs_matching_frequencies(tmp_path):
    write_loop(tmp_path, 1, driver(1000, 100), lambda f: 1e-6, freqs=FREQS)
    voltage = read_table(tmp_path / "loop1_v.txt")
    write_loop(tmp_path, 1, driver(1000, 100), lambda f: 1e-6, freqs=[2 * f for f in FREQS])
    with pytest.raises(MeasurementError, match="different frequencies"):
        wlbuf.loop_gain(voltage, read_table(tmp_path / "loop1_i.txt"))


@pytest.mark.parametrize("worse", [1, 16])
def test_smaller_margin_of_either_row_count(tmp_path, worse):
    better = 17 - worse
    write_loop(tmp_path, worse, driver(1e4, 10), lambda f: 1j * f / 1e5)
    write_loop(tmp_path, better, driver(1000, 100), lambda f: 1j * f / 1e12)
    write_settle(tmp_path)
    figures = wlbuf.measure(tmp_path)
    assert figures[f"pm_rows{worse}_deg"] == pytest.approx(margin_of(two_pole), abs=0.5)
    assert figures[f"pm_rows{better}_deg"] == pytest.approx(margin_of(one_pole), abs=0.5)
    assert figures["pm_min_deg"] == pytest.approx(margin_of(two_pole), abs=0.5)


def test_positive_feedback_fails(tmp_path):
    write_loop(tmp_path, 1, driver(-1000, 100), lambda f: 1e-6)
    freqs, gains = wlbuf.loop_gain(read_table(tmp_path / "loop1_v.txt"), read_table(tmp_path / "loop1_i.txt"))
    with pytest.raises(MeasurementError, match="not negative"):
        phase_margin(freqs, gains)


@pytest.mark.parametrize("droop", [0.600, 0.800])
def test_settle_is_the_error_magnitude_at_int_start(tmp_path, droop):
    write_settle(tmp_path, droop=droop)
    figures = wlbuf.settling(read_table(tmp_path / "settle.txt"))
    assert expected_settle_mv(droop) == pytest.approx(1.83, abs=0.01)
    assert figures["settle_mv"] == pytest.approx(expected_settle_mv(droop), abs=0.005)
    assert figures["vwlh_settled_v"] == pytest.approx(FINAL, abs=1e-6)
    assert figures["int_start_us"] == pytest.approx(2.00002, abs=1e-6)
    assert figures["rwl_on_ns"] == pytest.approx(11, abs=0.1)
    assert figures["mi_drop_mv"] == pytest.approx(235, abs=0.5)


def test_settle_ignores_the_boost_edge(tmp_path):
    write_settle(tmp_path, kick=20e-3)
    assert wlbuf.settling(read_table(tmp_path / "settle.txt"))["settle_mv"] == pytest.approx(
        expected_settle_mv(), abs=0.005)


@pytest.mark.parametrize("fault, message", [
    ({"boost_falls": False}, "INT never starts"),
    ({"rwl15_rises": False}, "rwl15"),
    ({"mi_drop": 0.05}, "hold no 1"),
    ({"mi_drop": -0.2}, "hold no 1"),
    ({"stop": 3.5e-6}, "too soon"),
])
def test_missing_event_fails(tmp_path, fault, message):
    write_settle(tmp_path, **fault)
    with pytest.raises(MeasurementError, match=message):
        wlbuf.settling(read_table(tmp_path / "settle.txt"))


def test_missing_table_fails(tmp_path, monkeypatch):
    write_loop(tmp_path, 1, driver(1000, 100), lambda f: 1e-6)
    write_loop(tmp_path, 16, driver(1000, 100), lambda f: 1e-6)
    write_settle(tmp_path)
    (tmp_path / "loop16_i.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        wlbuf.main([])
    assert exit_info.value.code != 0


def test_garbled_table_fails(tmp_path):
    write_loop(tmp_path, 1, driver(1000, 100), lambda f: 1e-6)
    write_loop(tmp_path, 16, driver(1000, 100), lambda f: 1e-6)
    write_settle(tmp_path)
    path = tmp_path / "settle.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as exit_info:
        wlbuf.main(["--folder", str(tmp_path)])
    assert exit_info.value.code != 0


def test_figures_printed(tmp_path, capsys):
    write_loop(tmp_path, 1, driver(1000, 100), lambda f: 1j * f / 1e12)
    write_loop(tmp_path, 16, driver(1e4, 10), lambda f: 1j * f / 1e5)
    write_settle(tmp_path)
    wlbuf.main(["--folder", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pm_min_deg"]) == pytest.approx(margin_of(two_pole), abs=0.5)
    assert float(printed["settle_mv"]) == pytest.approx(expected_settle_mv(), abs=0.005)

"""Tests of the conversion and read-back measurements on waveforms with known answers."""
import cmath
import math

import pytest

from meas import conversion, loop, readback
from meas.waveform import MeasurementError, average, crossings, read_table

VDD = 1.8
STEP = 10e-9
PERIOD = 500e-9
VTH = 0.6
ONE_COUNT = 6.6e-3


def conversion_table(path, done_events, starts, current=lambda t: 2e-6, stop=None, mid_bit=None,
                     enables=(), unrounded=None, drop=None, kicks=()):
    """Write a wrdata-style table: START pulses, DONE rising with COUNT at each event, the wordline
    enable high over each (rise, fall) window, a 2 MHz clock, and a discharge phase before each DONE
    in which VINT falls through VTH at its unrounded count (by default the count itself, or less
    where the phase would not fit after the event before)."""
    stop = stop or max([t for t, _ in done_events] + starts) + 2e-6
    room = [math.floor((edge - before) / PERIOD + 1e-6) - 8 for before, (edge, _) in zip([0] + [e for e, _ in done_events], done_events)]
    unrounded = unrounded or [min(count, space) for (_, count), space in zip(done_events, room)]
    phases = []
    for (edge, _), value in zip(done_events, unrounded):
        begin = edge - PERIOD * math.ceil(value + 5)
        phases.append((begin, edge, begin + PERIOD * (value + 4)))
    names = ["time", "v(vdd)", "v(done)"] + [f"v(count{bit})" for bit in range(7)] + [
        "v(start)", "i(vvdd)", "v(xcol.en_rwl)", "v(clk)", "v(vth)", "v(xcol.s_rv)", "v(xcol.xana.vint)"]
    keep = [index for index, name in enumerate(names) if name != drop]
    lines = [" ".join(names[index] for index in keep)]
    steps = int(stop / STEP)
    for index in range(steps + 1):
        t = index * STEP
        count, done = 0, 0.0
        for edge, value in done_events:
            if t >= edge:
                count, done = value, VDD
            elif t >= edge - 1e-6:
                done = 0.0
        bits = [VDD * ((count >> bit) & 1) for bit in range(7)]
        if mid_bit is not None and t > done_events[0][0]:
            bits[mid_bit] = VDD / 2
        start = VDD if any(s <= t < s + 500e-9 for s in starts) else 0.0
        enable = VDD if any(rise <= t < fall for rise, fall in enables) else 0.0
        clock = VDD if (t + STEP / 2) % PERIOD < PERIOD / 2 else 0.0
        discharge, vint = 0.0, VTH + 0.1
        for begin, end, cross in phases:
            if begin <= t < end:
                discharge, vint = VDD, VTH + ONE_COUNT * (cross - t) / PERIOD
        threshold = VTH + sum(step for begin, end, step in kicks if begin <= t < end)
        row = [t, VDD, done] + bits + [start, -current(t), enable, clock, threshold, discharge, vint]
        lines.append(" ".join(f"{row[index]:.9e}" for index in keep))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_counts_and_error(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6]))
    figures = conversion.measure(table, rows=1)
    assert figures["count1"] == 4 and figures["count"] == 4
    assert figures["count_err"] == 0


@pytest.mark.parametrize("counts", [(5, 2), (2, 5)])
def test_worst_error_in_either_order(tmp_path, counts):
    events = [(20e-6, counts[0]), (40e-6, counts[1])]
    table = read_table(conversion_table(tmp_path / "c.txt", events, [5e-6, 25e-6]))
    assert conversion.measure(table, rows=1)["count_err"] == 2


def test_low_count_is_an_error_too(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 1), (40e-6, 4)], [5e-6, 25e-6]))
    assert conversion.measure(table, rows=1)["count_err"] == 3


def test_high_bits_decode(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 64), (40e-6, 127)], [5e-6, 25e-6]))
    figures = conversion.measure(table, rows=16)
    assert (figures["count1"], figures["count2"], figures["count_err"]) == (64, 127, 63)


def test_conversion_prints_no_power(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6]))
    assert "power_uw" not in conversion.measure(table, rows=1)


def power_table(tmp_path, count=64, enables=((10e-6, 12e-6),), current=None):
    # 10 uA through the wake-up wait, 2 uA once the wordlines are enabled at 10 us
    current = current or (lambda t: 2e-6 if t >= 10e-6 else 10e-6)
    return read_table(conversion_table(tmp_path / "p.txt", [(30e-6, count)], [1e-6], current=current,
                                       enables=enables))


def test_power_from_wordline_enable_to_done(tmp_path):
    figures = conversion.measure_power(power_table(tmp_path), rows=16)
    assert figures["count"] == 64
    assert figures["power_uw"] == pytest.approx(3.6, rel=0.01)


def test_power_window_ends_at_done(tmp_path):
    # 20 uA after DONE must not count
    table = power_table(tmp_path, current=lambda t: 20e-6 if t >= 30e-6 else (2e-6 if t >= 10e-6 else 10e-6))
    assert conversion.measure_power(table, rows=16)["power_uw"] == pytest.approx(3.6, rel=0.01)


def test_power_window_starts_on_the_rising_enable(tmp_path):
    # The enable falls at 20 us; a window from that edge would read 3.6 uW only after it
    table = power_table(tmp_path, enables=((10e-6, 20e-6),),
                        current=lambda t: 2e-6 if t >= 20e-6 else (10e-6 if t < 10e-6 else 6e-6))
    assert conversion.measure_power(table, rows=16)["power_uw"] == pytest.approx(1.8 * 4.0, rel=0.01)


def test_power_needs_the_exact_count(tmp_path):
    with pytest.raises(MeasurementError, match="counted 63"):
        conversion.measure_power(power_table(tmp_path, count=63), rows=16)


@pytest.mark.parametrize("enables", [(), ((10e-6, 12e-6), (14e-6, 16e-6))])
def test_power_needs_one_wordline_enable(tmp_path, enables):
    with pytest.raises(MeasurementError, match="wordline enables"):
        conversion.measure_power(power_table(tmp_path, enables=enables), rows=16)


def test_unrounded_counts(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6],
                                        unrounded=[4.3, 3.8]))
    figures = conversion.measure(table, rows=1)
    assert figures["unrounded1"] == pytest.approx(4.3, abs=0.02)
    assert figures["unrounded2"] == pytest.approx(3.8, abs=0.02)
    assert figures["unrounded_err"] == pytest.approx(0.3, abs=0.02)
    assert figures["rounding_misses"] == 0


@pytest.mark.parametrize("unrounded", [(63.2, 64.6), (64.6, 63.2)])
def test_unrounded_worst_in_either_order(tmp_path, unrounded):
    table = read_table(conversion_table(tmp_path / "c.txt", [(50e-6, 63), (100e-6, 65)], [5e-6, 55e-6],
                                        unrounded=list(unrounded)))
    assert conversion.measure(table, rows=16)["unrounded_err"] == pytest.approx(0.8, abs=0.02)


def test_unrounded_ignores_kicks_between_strobes(tmp_path):
    # VTH kicked 5 mV up for 100 ns just after the rising edge before the crossing, and down 5 mV
    # after the crossing; strobes read 10 ns before each falling edge see neither
    cross = 20e-6 - PERIOD * math.ceil(4.3 + 5) + PERIOD * (4.3 + 4)
    kicks = [(cross - 0.3 * PERIOD, cross - 0.1 * PERIOD, 5e-3), (cross + 0.05 * PERIOD, cross + 0.15 * PERIOD, -5e-3)]
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6],
                                        unrounded=[4.3, 4.3], kicks=kicks))
    assert conversion.measure(table, rows=1)["unrounded1"] == pytest.approx(4.3, abs=0.02)


def test_count_off_its_rounded_crossing_is_a_miss(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 5), (40e-6, 4)], [5e-6, 25e-6],
                                        unrounded=[4.3, 4.3]))
    assert conversion.measure(table, rows=1)["rounding_misses"] == 1


def test_count_below_the_blanking_rounds_to_zero():
    assert conversion.rounding_misses([0, 0, 127], [-0.8, 0.4, 130.2]) == 0
    assert conversion.rounding_misses([0], [0.6]) == 1


@pytest.mark.parametrize("vector", ["v(clk)", "v(vth)", "v(xcol.s_rv)", "v(xcol.xana.vint)"])
def test_unrounded_needs_its_vectors(tmp_path, vector):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6], drop=vector))
    with pytest.raises(MeasurementError, match="no vector"):
        conversion.measure(table, rows=1)


def test_unrounded_needs_a_crossing(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6]))
    table["v(xcol.xana.vint)"] = [VTH + 0.1] * len(table["time"])
    with pytest.raises(MeasurementError, match="does not fall"):
        conversion.measure(table, rows=1)


def test_unrounded_extrapolated_after_an_early_trip(tmp_path):
    # DONE comes half a cycle before VINT reaches VTH; the strobes before it carry the ramp on
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6],
                                        unrounded=[4.3, 4.3]))
    cross = 20e-6 - PERIOD * math.ceil(4.3 + 5) + PERIOD * (4.3 + 4)
    assert conversion.unrounded_counts(table, VDD, [cross - 0.55 * PERIOD]) == pytest.approx([4.3], abs=0.02)


def test_power_cli_fails_on_a_wrong_count(tmp_path):
    path = tmp_path / "p.txt"
    conversion_table(path, [(30e-6, 60)], [1e-6], enables=((10e-6, 12e-6),))
    with pytest.raises(SystemExit) as exit_info:
        conversion.main(["--rows", "16", "--power", "--table", str(path)])
    assert exit_info.value.code != 0


def test_missing_conversion_fails(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4)], [5e-6, 25e-6], stop=45e-6))
    with pytest.raises(MeasurementError, match="1 conversions finished"):
        conversion.measure(table, rows=1)


def test_undecided_bit_fails(tmp_path):
    table = read_table(conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6], mid_bit=3))
    with pytest.raises(MeasurementError, match="bit 3"):
        conversion.measure(table, rows=1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        read_table(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    path = conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match=":101:"):
        read_table(path)


def test_short_line_fails(tmp_path):
    path = conversion_table(tmp_path / "c.txt", [(20e-6, 4), (40e-6, 4)], [5e-6, 25e-6])
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="values under"):
        read_table(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("time v(vdd)\n0 1.8\n1e-6 1.8\n2e-6 1.8\n")
    with pytest.raises(MeasurementError, match="no vector v\\(done\\)"):
        conversion.measure(read_table(path), rows=1)


def test_crossings_keep_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_average_of_ramp():
    assert average([0, 1, 2], [0, 1, 2], 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        average([0, 1, 2], [0, 1, 2], 1.5, 0.5)


def test_cli_fails_on_missing_table(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        conversion.main(["--rows", "1", "--table", str(tmp_path / "none.txt")])
    assert exit_info.value.code != 0


def test_readback_counts_each_wrong_row(tmp_path):
    events = [(10e-6, 4), (20e-6, 0), (30e-6, 0), (40e-6, 5)]
    table = read_table(conversion_table(tmp_path / "r.txt", events, [5e-6, 15e-6, 25e-6, 35e-6]))
    # Written 1, 0, 1, 0: the third reads 0 and the fourth 1
    assert readback.measure(table, "1010", [0, 1, 2, 3])["readback_errors"] == 2
    assert readback.measure(table, "1001", [0, 1, 2, 3])["readback_errors"] == 0


def test_readback_unrounded_against_each_weight(tmp_path):
    events = [(10e-6, 4), (20e-6, 0), (30e-6, 4)]
    table = read_table(conversion_table(tmp_path / "r.txt", events, [2e-6, 15e-6, 25e-6],
                                        unrounded=[3.7, 0.2, 4.1]))
    figures = readback.measure(table, "101", [0, 1, 2])
    assert figures["row0_unrounded"] == pytest.approx(3.7, abs=0.02)
    assert figures["row1_unrounded"] == pytest.approx(0.2, abs=0.02)
    assert figures["unrounded_err"] == pytest.approx(0.3, abs=0.02)
    assert figures["rounding_misses"] == 0


def test_readback_needs_every_read(tmp_path):
    table = read_table(conversion_table(tmp_path / "r.txt", [(10e-6, 4)], [5e-6]))
    with pytest.raises(MeasurementError, match="2 reads expected"):
        readback.measure(table, "10", [0, 1])


def test_readback_split_at_two_counts():
    assert [readback.read_bit(count) for count in (0, 1, 2, 3, 4, 8)] == [0, 0, 1, 1, 1, 1]


def loop_table(path, gain, freqs):
    """An AC table with injected 1 V and returned -T volts, in wrdata's complex layout."""
    lines = ["frequency v(inj) v(inj) v(ret) v(ret)"]
    for f in freqs:
        back = -gain(f)
        lines.append(f"{f:.9e} 1 0 {back.real:.9e} {back.imag:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


FREQS = [10 ** (k / 20) for k in range(0, 181)]


def test_single_pole_margin_is_90(tmp_path):
    table = read_table(loop_table(tmp_path / "l.txt", lambda f: 1000 / (1 + 1j * f / 100), FREQS))
    margin, crossing = loop.phase_margin(*loop.loop_gain(table, "v(inj)", "v(ret)"))
    assert margin == pytest.approx(90, abs=1)
    assert crossing == pytest.approx(1e5, rel=0.02)


def test_two_pole_margin_matches_analysis(tmp_path):
    # Second pole at the crossing of the first: about 45 degrees less margin at unity gain
    gain = lambda f: 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e5))
    table = read_table(loop_table(tmp_path / "l.txt", gain, FREQS))
    margin, _ = loop.phase_margin(*loop.loop_gain(table, "v(inj)", "v(ret)"))
    unity = next(f for f in (10 ** (k / 2000) for k in range(0, 18000)) if abs(gain(f)) <= 1)
    expected = 180 + math.degrees(cmath.phase(gain(unity)))
    assert margin == pytest.approx(expected, abs=1)
    assert 45 < margin < 60


def test_positive_feedback_is_refused(tmp_path):
    table = read_table(loop_table(tmp_path / "l.txt", lambda f: -1000 / (1 + 1j * f / 100), FREQS))
    with pytest.raises(MeasurementError, match="not negative"):
        loop.phase_margin(*loop.loop_gain(table, "v(inj)", "v(ret)"))


def test_no_crossing_is_refused(tmp_path):
    table = read_table(loop_table(tmp_path / "l.txt", lambda f: 1000 / (1 + 1j * f / 1e12), FREQS))
    with pytest.raises(MeasurementError, match="never falls"):
        loop.phase_margin(*loop.loop_gain(table, "v(inj)", "v(ret)"))


def test_smaller_margin_kept_in_either_order(tmp_path, capsys, monkeypatch):
    loop_table(tmp_path / "fast.txt", lambda f: 1000 / (1 + 1j * f / 100), FREQS)
    loop_table(tmp_path / "slow.txt", lambda f: 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e5)), FREQS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for order in (("fast", "slow"), ("slow", "fast")):
        loop.main(sum([["--case", f"{name}.txt:v(inj):v(ret):pm_deg"] for name in order], []))
        lines = capsys.readouterr().out.splitlines()
        margin = float(next(line for line in lines if line.startswith("pm_deg")).split("=")[1])
        assert 45 < margin < 60

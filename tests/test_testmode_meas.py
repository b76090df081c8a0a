"""Test-mode figures on waveforms with known answers."""
import pytest

from meas import testmode
from meas.waveform import MeasurementError

VDD = 1.8
PERIOD = 500e-9
VTH = 0.6


def table_of(pad=1.6e-6, vth=-100e-9, count=64, done_at=60e-6, glitch=None, test=(14e-6, 24e-6), unrounded=64.3):
    time = [index * 10e-9 for index in range(7001)]
    begin = done_at - 70 * PERIOD
    cross = begin + (unrounded + 4) * PERIOD
    table = {"time": time, "v(vdd)": [VDD] * len(time),
             "v(clk)": [VDD if (t + 5e-9) % PERIOD < PERIOD / 2 else 0.0 for t in time],
             "v(vth)": [VTH] * len(time),
             "v(xcol.s_rv)": [VDD if test[0] <= t < test[1] or begin <= t < done_at else 0.0 for t in time],
             "v(xcol.xana.vint)": [VTH + 6.6e-3 * (cross - t) / PERIOD if begin <= t < done_at else VTH + 0.1
                                   for t in time],
             "v(test)": [VDD if test[0] <= t < test[1] else 0.0 for t in time],
             "i(vatest)": [pad] * len(time), "i(vvth)": [vth] * len(time),
             "v(done)": [VDD if t >= done_at else 0.0 for t in time]}
    for bit in range(7):
        table[f"v(count{bit})"] = [VDD if t >= done_at - 50e-9 and count >> bit & 1 else 0.0 for t in time]
    if glitch:
        table[glitch] = [VDD if 18e-6 <= t < 19e-6 else value for t, value in zip(time, table[glitch])]
    return table


def test_known_answer():
    figures = testmode.measure(table_of())
    assert figures["pad_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["i_vth_na"] == pytest.approx(100.0)
    assert figures["outputs_high"] == 0
    assert (figures["count"], figures["count_err"]) == (64, 0)
    assert figures["unrounded"] == pytest.approx(64.3, abs=0.02)
    assert figures["unrounded_err"] == pytest.approx(0.3, abs=0.02)
    assert figures["rounding_misses"] == 0


def test_unrounded_count_below_and_a_miss():
    figures = testmode.measure(table_of(count=64, unrounded=63.4))
    assert figures["unrounded_err"] == pytest.approx(0.6, abs=0.02)
    assert figures["rounding_misses"] == 1


def test_pad_error_and_count_error():
    # A pad at half its current is 50 % off, and a count of 61 is 3 off
    figures = testmode.measure(table_of(pad=0.8e-6, count=61))
    assert figures["pad_err_pct"] == pytest.approx(50.0)
    assert figures["count_err"] == 3


def test_replica_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        testmode.measure(table_of(vth=100e-9))


@pytest.mark.parametrize("name", ["v(done)", "v(count3)"])
def test_an_output_that_rises_in_test_is_counted(name):
    assert testmode.measure(table_of(glitch=name))["outputs_high"] == 1


def test_missing_conversion_or_test_pulse_fails():
    with pytest.raises(MeasurementError):
        testmode.measure(table_of(done_at=1.0))
    table = table_of()
    table["v(test)"] = [0.0] * len(table["time"])
    with pytest.raises(MeasurementError):
        testmode.measure(table)
    del table["i(vatest)"]
    with pytest.raises(MeasurementError):
        testmode.measure(table)

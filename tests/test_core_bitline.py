"""Tests of the core bitline measurement on tables with known answers."""
import pytest

from meas import core_bitline
from meas.waveform import MeasurementError, read_table

NAMES = ["v(rbl_conv1)", "v(rbl_conv16)", "v(rbl_test1)", "v(rbl_test16)"]


def bitline_table(path, finals, stop=30e-6, step=0.5e-6, settle=10e-6, names=NAMES):
    """Write a wrdata-style table: each bitline ramps from 0 V and holds its final level after settle."""
    lines = [" ".join(["time"] + names)]
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        share = min(t / settle, 1.0)
        lines.append(" ".join(f"{value:.9e}" for value in [t] + [share * level for level in finals]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_shift(tmp_path):
    print("four settled bitlines, conversion shift 2 mV, TEST shift 0.5 mV")
    table = read_table(bitline_table(tmp_path / "b.txt", [0.400, 0.402, 0.410, 0.4105]))
    figures = core_bitline.measure(table)
    assert figures["shift_conv_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["shift_test_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["rbl_conv1_v"] == pytest.approx(0.400)
    assert figures["rbl_test1_v"] == pytest.approx(0.410)
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("finals, expected", [([0.400, 0.403, 0.410, 0.411], 3.0),
                                              ([0.400, 0.401, 0.410, 0.413], 3.0)])
def test_worst_mode_in_either_order(tmp_path, finals, expected):
    print(f"the larger shift is picked whichever mode holds it: {finals}")
    table = read_table(bitline_table(tmp_path / "b.txt", finals))
    assert core_bitline.measure(table)["shift_mv"] == pytest.approx(expected, abs=1e-6)


def test_falling_bitline_is_a_shift_too(tmp_path):
    print("a bitline that falls 30 mV from one row to sixteen gives a 30 mV shift")
    table = read_table(bitline_table(tmp_path / "b.txt", [0.430, 0.400, 0.410, 0.410]))
    assert core_bitline.measure(table)["shift_mv"] == pytest.approx(30.0, abs=1e-6)


def test_unsettled_bitline_fails(tmp_path):
    print("a bitline still ramping over the last 5 us is refused")
    table = read_table(bitline_table(tmp_path / "b.txt", [0.400, 0.402, 0.410, 0.4105], settle=40e-6))
    with pytest.raises(MeasurementError, match="not settled"):
        core_bitline.measure(table)


def test_short_run_fails(tmp_path):
    print("a run shorter than the settling window is refused")
    table = read_table(bitline_table(tmp_path / "b.txt", [0.4] * 4, stop=3e-6, settle=1e-6))
    with pytest.raises(MeasurementError, match="settling window"):
        core_bitline.measure(table)


def test_missing_case_fails(tmp_path):
    print("a table without the TEST case at sixteen rows is refused")
    path = bitline_table(tmp_path / "b.txt", [0.4] * 3, names=NAMES[:3])
    with pytest.raises(MeasurementError, match="rbl_test16"):
        core_bitline.measure(read_table(path))


def test_missing_and_garbled_files_fail(tmp_path):
    print("a missing table and a garbled one stop the script with an error")
    with pytest.raises(SystemExit):
        core_bitline.main(["--table", str(tmp_path / "none.txt")])
    garbled = bitline_table(tmp_path / "b.txt", [0.4] * 4)
    text = garbled.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit):
        core_bitline.main(["--table", str(garbled)])


def test_script_prints_figures(tmp_path, capsys):
    print("the script prints each figure as name = value")
    path = bitline_table(tmp_path / "b.txt", [0.400, 0.402, 0.410, 0.4105])
    core_bitline.main(["--table", str(path)])
    out = capsys.readouterr().out
    assert "shift_mv = 2" in out
    assert "drift_mv = 0" in out

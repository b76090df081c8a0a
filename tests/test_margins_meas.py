"""Tests of the headroom margins and their table on inputs with known answers."""
import pytest

from meas import margins
from meas.waveform import MeasurementError, read_table
from scripts import margins_table

VDD = 1.8
KEYS = {"conv1": (1, 0), "conv16": (16, 0), "test1": (1, 1), "test16": (16, 1)}
NOMINAL = {"rbl": 0.4577, "rd_vds": 0.4574, "rd_vdsat": 0.17, "m1_vds": 0.80, "m1_vdsat": 0.10,
           "mo_vds": -0.70, "mo_vdsat": -0.06}
TDIS = 4e-6


def run_main(module, argv):
    try:
        module.main(argv)
    except SystemExit as exit_info:
        return exit_info.code
    return 0


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


# Bitline path

def write_cases(path, changes=None, order=("conv1", "conv16", "test1", "test16")):
    changes = changes or {}
    lines = [" ".join(["case", "rows", "test", *NOMINAL])]
    for index, case in enumerate(order):
        values = NOMINAL | changes.get(case, {})
        lines.append(" ".join(f"{value:.10e}" for value in [index, *KEYS[case], *values.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("worst", list(KEYS))
def test_case_margin_is_the_smallest(tmp_path, worst):
    changes = {worst: {"rd_vdsat": 0.20, "m1_vdsat": 0.30, "mo_vds": -0.55, "mo_vdsat": -0.08}}
    found = margins.case_margins(read_table(write_cases(tmp_path / "cases.txt", changes)))
    assert found["rd"] == pytest.approx(0.2574, abs=1e-9)
    assert found["m1"] == pytest.approx(0.50, abs=1e-9)
    assert found["mo"] == pytest.approx(0.47, abs=1e-9)


def test_case_margin_in_any_order(tmp_path):
    changes = {"conv1": {"rd_vds": 0.25}, "test16": {"rd_vds": 0.30}}
    path = write_cases(tmp_path / "cases.txt", changes, order=("test16", "test1", "conv16", "conv1"))
    assert margins.case_margins(read_table(path))["rd"] == pytest.approx(0.08, abs=1e-9)


def test_case_margin_keeps_its_sign(tmp_path):
    changes = {"conv16": {"rd_vds": 0.12}}
    assert margins.case_margins(read_table(write_cases(tmp_path / "cases.txt", changes)))["rd"] == pytest.approx(
        -0.05, abs=1e-9)


def test_missing_case_fails(tmp_path):
    path = write_cases(tmp_path / "cases.txt", order=("conv1", "conv16", "test1", "test1"))
    with pytest.raises(MeasurementError, match="case test1 .* 2 times"):
        margins.case_margins(read_table(path))


@pytest.mark.parametrize("fault", ["missing", "garbled", "no column"])
def test_bitline_bad_input_fails(tmp_path, fault):
    path = write_cases(tmp_path / "cases.txt")
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines = path.read_text().splitlines()
        lines[2] = lines[2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(path.read_text().replace("m1_vdsat", "m1_vgs"))
    assert run_main(margins, ["bitline", "--folder", str(tmp_path)]) not in (0, None)


def test_bitline_margins_printed(tmp_path, capsys):
    write_cases(tmp_path / "cases.txt", {"test1": {"mo_vds": -0.40}})
    assert run_main(margins, ["bitline", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["margin_rd_mv"] == pytest.approx(287.4, abs=1e-6)
    assert figures["margin_m1_mv"] == pytest.approx(700.0, abs=1e-6)
    assert figures["margin_mo_mv"] == pytest.approx(340.0, abs=1e-6)


# Discharge replica

def write_discharge(path, dips=None, stop=4.5e-6, switch=True):
    """A run with S_RV rising at TDIS. Each top device has V_DS 0.45 V and V_DSAT 0.09 V, except
    the dips {string: (time, V_DS)}, each a triangle 20 ns wide around its time."""
    dips = dips or {}
    names = ["time", "v(vdd)", "v(s_rv)", "v(xana.vint)", "v(xana.repd)"]
    for string in range(4):
        names += [f"rep{string}_vds", f"rep{string}_vdsat"]
    lines = [" ".join(names)]
    for step in range(int(round(stop / 2e-9)) + 1):
        t = step * 2e-9
        s_rv = VDD * min(max((t - TDIS) / 5e-9, 0.0), 1.0) if switch else 0.0
        row = [t, VDD, s_rv, 1.02, 0.52 if t < TDIS else 0.99]
        for string in range(4):
            vds = 0.45
            if string in dips:
                at, low = dips[string]
                vds -= (0.45 - low) * max(0.0, 1 - abs(t - at) / 10e-9)
            row += [vds, 0.09]
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_discharge_margin_without_dips(tmp_path):
    figures = margins.discharge_margin(read_table(write_discharge(tmp_path / "discharge.txt")))
    assert figures["margin_rep_mv"] == pytest.approx(360.0, abs=1e-6)
    assert figures["dis_start_us"] == pytest.approx(4.0025, abs=1e-6)
    assert figures["vint_dis_v"] == pytest.approx(1.02, abs=1e-9)


@pytest.mark.parametrize("string", range(4))
def test_discharge_margin_is_the_worst_string(tmp_path, string):
    dips = {string: (TDIS + 10e-9, 0.20), (string + 1) % 4: (TDIS + 50e-9, 0.30)}
    figures = margins.discharge_margin(read_table(write_discharge(tmp_path / "discharge.txt", dips)))
    assert figures["margin_rep_mv"] == pytest.approx(110.0, abs=1e-6)
    assert figures["repd_worst_v"] == pytest.approx(0.99, abs=1e-9)


def test_dip_before_dis_counts(tmp_path):
    dips = {2: (TDIS - 10e-9, 0.05)}
    figures = margins.discharge_margin(read_table(write_discharge(tmp_path / "discharge.txt", dips)))
    assert figures["margin_rep_mv"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["repd_worst_v"] == pytest.approx(0.52, abs=1e-9)


def test_dip_outside_the_window_is_ignored(tmp_path):
    dips = {1: (TDIS - 200e-9, 0.05), 3: (TDIS + 300e-9, 0.05)}
    figures = margins.discharge_margin(read_table(write_discharge(tmp_path / "discharge.txt", dips)))
    assert figures["margin_rep_mv"] == pytest.approx(360.0, abs=1e-6)


@pytest.mark.parametrize("fault, message", [
    ({"switch": False}, "never rises"),
    ({"stop": 4.1e-6}, "before 200 ns"),
])
def test_discharge_without_events_fails(tmp_path, fault, message):
    path = write_discharge(tmp_path / "discharge.txt", **fault)
    with pytest.raises(MeasurementError, match=message):
        margins.discharge_margin(read_table(path))


@pytest.mark.parametrize("fault", ["missing", "no column"])
def test_discharge_bad_input_fails(tmp_path, fault):
    path = write_discharge(tmp_path / "discharge.txt")
    if fault == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("rep3_vdsat", "rep3_vgs"))
    assert run_main(margins, ["discharge", "--folder", str(tmp_path)]) not in (0, None)


# Table

def write_log(folder, bench, corner, figures, status=0):
    lines = [f"command: signoff sim studies/margins.toml {bench} --corner {corner} --schematic",
             "date: 2026-12-26 02:00 UTC", "tree: commit abc1234",
             f"{bench} {corner}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items()),
             f"exit: {status}"]
    (folder / f"{bench}.{corner}.log").write_text("\n".join(lines) + "\n")


def write_logs(folder, rd=300.0, rep=250.0, corners=("tt", "ss_cold")):
    for corner in corners:
        write_log(folder, "margins_bitline", corner,
                  {"margin_rd_mv": rd if corner == "ss_cold" else 320.0, "margin_m1_mv": 500.0, "margin_mo_mv": 400.0})
        write_log(folder, "margins_discharge", corner, {"dis_start_us": 4.0025, "margin_rep_mv": rep})


def table_args(folder, output):
    return ["--logs", str(folder), "--benches", "margins_bitline margins_discharge",
            "--corners", "tt ss_cold", "-o", str(output)]


def test_table_of_positive_margins(tmp_path):
    write_logs(tmp_path)
    output = tmp_path / "margins.rst"
    assert run_main(margins_table, table_args(tmp_path, output)) == 0
    text = output.read_text()
    assert "Every margin is positive." in text
    row = next(line for line in text.splitlines() if line.startswith("M_RD, read device"))
    assert row.split()[-3:] == ["320", "300", "300"]
    assert "signoff sim studies/margins.toml margins_discharge --corner ss_cold --schematic" in text


def test_negative_margin_is_written_and_fails(tmp_path):
    write_logs(tmp_path, rep=-12.0)
    output = tmp_path / "margins.rst"
    assert run_main(margins_table, table_args(tmp_path, output)) not in (0, None)
    assert "margin_rep_mv is -12 mV at tt" in output.read_text()


@pytest.mark.parametrize("fault", ["missing log", "no figure", "failed run", "garbled figure"])
def test_table_bad_input_fails(tmp_path, fault):
    write_logs(tmp_path)
    path = tmp_path / "margins_bitline.ss_cold.log"
    if fault == "missing log":
        path.unlink()
    elif fault == "no figure":
        path.write_text(path.read_text().replace("margin_m1_mv=500, ", ""))
    elif fault == "failed run":
        path.write_text(path.read_text().replace("exit: 0", "exit: 1"))
    else:
        path.write_text(path.read_text().replace("margin_m1_mv=500", "margin_m1_mv=5x0"))
    assert run_main(margins_table, table_args(tmp_path, tmp_path / "margins.rst")) not in (0, None)

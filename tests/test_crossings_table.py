"""Crossings table."""
import pytest

from scripts import crossings_table

CONFIG = """kind = "models"
kit = "sky130"

[[cell]]
name = "core"
layout = "core.gds"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = 0

[[spec]]
name = "shift"
figure = "bitline.shift_mv"
max = 10
unit = "mV"

[[spec]]
name = "shift_stretch"
figure = "bitline.shift_mv"
max = 3
unit = "mV"
stretch = true

[[spec]]
name = "margin"
figure = "clamp_loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "count"
figure = "dp0.count_err"
max = 2
"""


def write_run(tmp_path, bench, crossing, verdicts, values, printed="", exit_status=0):
    """One run's log and values.csv, as make crossings leaves them."""
    out = tmp_path / "out" / f"{bench}.{crossing}"
    (out / "spec").mkdir(parents=True)
    rows = "".join(f"{row},{crossing},{value},mV,schematic\n" for row, value in values.items())
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    lines = [f"command: signoff sim c.toml {bench} --corner {crossing} --out {out}",
             "date: 2026-12-26 01:17 UTC", "tree: commit 1234567"]
    if printed:
        lines.append(f"{bench} {crossing}: {printed}")
    lines += [f"row {row}, {verdict}: more words" for row, verdict in verdicts.items()]
    lines.append(f"exit: {exit_status}")
    (tmp_path / "logs").mkdir(exist_ok=True)
    (tmp_path / "logs" / f"{bench}.{crossing}.log").write_text("\n".join(lines) + "\n")


def write_all(tmp_path, cold_shift="2.5", cold_verdict="met on the schematic"):
    (tmp_path / "c.toml").write_text(CONFIG)
    write_run(tmp_path, "bitline", "hot", {"shift": "met on the schematic", "shift_stretch": "met on the schematic"},
              {"shift": "1.25", "shift_stretch": "1.25"}, printed="shift_mv=1.25, margin_rd_mv=241.5")
    write_run(tmp_path, "bitline", "cold", {"shift": cold_verdict, "shift_stretch": "missed on the schematic"},
              {"shift": cold_shift, "shift_stretch": cold_shift}, printed="shift_mv=2.5, margin_rd_mv=338.25")
    write_run(tmp_path, "clamp_loop", "hot", {"margin": "met on the schematic"}, {"margin": "80.5"})
    write_run(tmp_path, "clamp_loop", "cold", {"margin": "met on the schematic"}, {"margin": "70.25"})


def run(tmp_path, figures="bitline.margin_rd_mv"):
    print("running the crossings table on the cases in", tmp_path)
    crossings_table.main(["--config", str(tmp_path / "c.toml"), "--logs", str(tmp_path / "logs"),
                          "--benches", "bitline clamp_loop", "--crossings", "hot cold", "--figures", figures,
                          "-o", str(tmp_path / "crossings.rst")])
    return (tmp_path / "crossings.rst").read_text()


def table_row(text, first):
    """The cells of the list-table row that starts with first."""
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    cells = [first]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_known_answer(tmp_path):
    write_all(tmp_path)
    text = run(tmp_path)
    assert table_row(text, "shift") == ["shift", "bitline", "at most 10 mV", "1.25", "2.5"]
    assert table_row(text, "margin") == ["margin", "clamp_loop", "at least 45 deg", "80.5", "70.25"]
    assert table_row(text, "margin_rd_mv") == ["margin_rd_mv", "bitline", "241.5", "338.2"]
    assert table_row(text, "hot") == ["hot", "ff", "1.62 V", "70 C", "low, low"]
    assert "not run at the crossings: ``dp0``" in text
    assert "Every row that gates was met at every crossing." in text
    assert table_row(text, "bitline")[4:] == ["commit 1234567", "core extracted", "0"]


def test_stretch_miss_gates_nothing(tmp_path):
    write_all(tmp_path)
    text = run(tmp_path)
    assert table_row(text, "shift_stretch")[4] == "2.5 (missed on the schematic)"


def test_missed_row_is_written_and_fails(tmp_path):
    write_all(tmp_path, cold_shift="12.5", cold_verdict="missed on the schematic")
    with pytest.raises(SystemExit) as failure:
        run(tmp_path)
    assert "shift at cold" in str(failure.value)
    text = (tmp_path / "crossings.rst").read_text()
    assert table_row(text, "shift")[3:] == ["1.25", "12.5 (missed on the schematic)"]
    assert "- shift at cold: 12.5, missed on the schematic" in text
    assert "Every row that gates was met" not in text


def test_row_without_value_fails(tmp_path):
    write_all(tmp_path)
    write_run(tmp_path / "again", "clamp_loop", "cold", {"margin": "not measured"}, {})
    (tmp_path / "again" / "logs" / "clamp_loop.cold.log").replace(tmp_path / "logs" / "clamp_loop.cold.log")
    with pytest.raises(SystemExit):
        run(tmp_path)
    assert table_row((tmp_path / "crossings.rst").read_text(), "margin")[4] == "no value (not measured)"


def test_missing_log_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "logs" / "clamp_loop.hot.log").unlink()
    with pytest.raises(SystemExit, match="does not exist"):
        run(tmp_path)
    assert not (tmp_path / "crossings.rst").exists()


def test_log_without_exit_line_fails(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "logs" / "bitline.hot.log"
    log.write_text(log.read_text().replace("exit: 0\n", ""))
    with pytest.raises(SystemExit, match="no exit line"):
        run(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_all(tmp_path)
    values = tmp_path / "out" / "clamp_loop.hot" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("80.5", "eighty"))
    with pytest.raises(SystemExit, match="eighty"):
        run(tmp_path)


def test_garbled_values_header_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "out" / "clamp_loop.hot" / "spec" / "values.csv").write_text("name;corner;number\nmargin;hot;80.5\n")
    with pytest.raises(SystemExit, match="no row, where and value"):
        run(tmp_path)


def test_figure_not_printed_fails(tmp_path):
    write_all(tmp_path)
    with pytest.raises(SystemExit, match="margin_m1_mv at hot: not printed"):
        run(tmp_path, figures="bitline.margin_rd_mv bitline.margin_m1_mv")


def test_unknown_crossing_fails(tmp_path):
    write_all(tmp_path)
    with pytest.raises(SystemExit, match="no corner warm"):
        crossings_table.main(["--config", str(tmp_path / "c.toml"), "--logs", str(tmp_path / "logs"),
                              "--benches", "bitline", "--crossings", "warm", "-o", str(tmp_path / "x.rst")])


def test_bench_without_description_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "c.toml").write_text(CONFIG + '\n[[spec]]\nname = "other"\nfigure = "other.x"\nmax = 1\n')
    with pytest.raises(SystemExit, match="bench other has no entry"):
        crossings_table.main(["--config", str(tmp_path / "c.toml"), "--logs", str(tmp_path / "logs"),
                              "--benches", "other", "--crossings", "hot", "-o", str(tmp_path / "x.rst")])


def test_error_exit_with_rows_met_fails(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "logs" / "clamp_loop.hot.log"
    log.write_text(log.read_text().replace("exit: 0", "exit: 2"))
    with pytest.raises(SystemExit, match="clamp_loop at hot: signoff sim exited 2"):
        run(tmp_path)


def test_schematic_run_is_marked(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "logs" / "bitline.hot.log"
    log.write_text(log.read_text().replace("--corner hot", "--corner hot --schematic"))
    assert table_row(run(tmp_path), "bitline")[4:] == ["commit 1234567", "schematics", "0"]

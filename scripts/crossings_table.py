#!/usr/bin/env python3
"""Crossings table."""
import argparse
import csv
import shlex
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts.run_log import RunLogError, read_log  # noqa: E402

COVERS = {
    "bitline": "array and clamp, bitline shift",
    "margins_bitline": "headroom of the read device, M1 and the mirror output cascode",
    "margins_discharge": "headroom of the discharge replica as DIS starts",
    "clamp_loop": "clamp stability",
    "wlbuf": "wl_buf stability and settling",
    "testpad": "mirror, through the test pad",
    "dp0": "controller and comparator, with no row active",
    "dp1": "write port, integrator and discharge replica at one unit",
    "dp16": "integrator swing and mirror output at full scale",
}


class CrossingError(RunLogError):
    pass


def out_folder(command):
    """The --out folder of a signoff sim command line."""
    words = shlex.split(command)
    if "--out" not in words or words.index("--out") + 1 >= len(words):
        raise CrossingError(f"the command {command!r} names no --out folder")
    return Path(words[words.index("--out") + 1])


def read_values(path):
    """{(row, corner): value} from signoff's values.csv, or nothing where the run wrote none."""
    if not path.is_file():
        return {}
    values = {}
    with path.open(newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: row {record['row']} has value {record['value']!r}") from None
    return values


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise CrossingError(f"row {spec['name']} has no limit")
    return " and ".join(parts) + (f" {spec['unit']}" if "unit" in spec else "")


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def collect(config, logs, benches, crossings, extra):
    """Rows of the results and figure tables, the run records and the rows not met."""
    specs = [spec for spec in config.get("spec", []) if spec["figure"].split(".")[0] in benches]
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    for crossing in crossings:
        if crossing not in corners:
            raise CrossingError(f"the configuration has no corner {crossing}")
    for bench in benches:
        if not any(spec["figure"].startswith(bench + ".") for spec in specs):
            raise CrossingError(f"the configuration has no row on bench {bench}")
        if bench not in COVERS:
            raise CrossingError(f"bench {bench} has no entry in the table of what each bench covers")

    layouts = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    cells = {spec["name"]: {} for spec in specs}
    printed = {(bench, name): {} for bench, names in extra.items() for name in names}
    runs, failures = [], []
    for bench in benches:
        for crossing in crossings:
            log = logs / f"{bench}.{crossing}.log"
            print(f"reading {log}")
            header, verdicts, figures = read_log(log)
            before = len(failures)
            values = read_values(out_folder(header["command"]) / "spec" / "values.csv")
            extracted = layouts and "--schematic" not in shlex.split(header["command"])
            netlists = f"{', '.join(layouts)} extracted" if extracted else "schematics"
            runs.append([bench, crossing, header["date"], f"``{header['command']}``", header["tree"], netlists,
                         header["exit"]])

            # take the value and signoff's verdict on every row of this bench
            for spec in specs:
                if spec["figure"].split(".")[0] != bench:
                    continue
                value = values.get((spec["name"], crossing))
                verdict = verdicts.get(spec["name"], "no verdict")
                met = value is not None and verdict.startswith("met")
                shown = "no value" if value is None else f"{value:.4g}"
                cells[spec["name"]][crossing] = shown if met else f"{shown} ({verdict})"
                if not met and not spec.get("stretch"):
                    failures.append(f"{spec['name']} at {crossing}: {shown}, {verdict}")

            # count an error exit that no row explains
            if header["exit"] != "0" and len(failures) == before:
                failures.append(f"{bench} at {crossing}: signoff sim exited {header['exit']}")

            # add the listed figures that have no row
            for name in extra.get(bench, []):
                value = figures.get((bench, crossing, name))
                if value is None:
                    failures.append(f"{bench}.{name} at {crossing}: not printed")
                printed[(bench, name)][crossing] = "not printed" if value is None else f"{value:.4g}"

    results = []
    for spec in specs:
        name = spec["name"]
        if spec.get("stretch") and not name.endswith("stretch"):
            name += " (stretch)"
        results.append([name, spec["figure"].split(".")[0], limit_text(spec)]
                       + [cells[spec["name"]][crossing] for crossing in crossings])
    figure_rows = [[name, bench] + [values[crossing] for crossing in crossings]
                   for (bench, name), values in printed.items()]
    return results, figure_rows, runs, failures


def corner_rows(config, crossings):
    rows = []
    for corner in config["corner"]:
        if corner["name"] in crossings:
            passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
                         passives])
    return rows


def render(config_path, config, results, figure_rows, runs, not_run, benches, crossings, failures):
    lines = ["..", "   Written by scripts/crossings_table.py through make crossings; rerun it rather than edit this file.",
             "", "Crossings", "=========", "",
             "The sign-off corners pair slow process with low supply and high resistance and capacitance",
             "(ss_cold), and fast process with high supply and low resistance and capacitance (ff_hot). Before",
             "the corners count as closed, each block's shortest testbench also runs where the specification's",
             "ranges cross those pairings: slow process at high supply, fast process at low supply, and passives",
             "against transistors. The first two crossings keep the passives of ss_cold and ff_hot, and the last",
             "two keep their supply and temperature, so each changes one thing against a sign-off corner. These",
             f"runs are not part of CI. You run them with ``make crossings``, which reads ``{config_path}``",
             "and writes this page.", ""]
    lines += list_table("Crossing corners", "14 14 12 14 20", ["Corner", "Process", "VDD", "Temperature",
                                                                "res, cap"], corner_rows(config, crossings))
    lines += ["Each block runs in a short testbench that exercises it:", ""]
    lines += list_table("Benches", "14 40", ["Bench", "Covers"],
                        [[f"``{bench}``", COVERS[bench]] for bench in benches])

    width = " ".join(["10"] * len(crossings))
    lines += ["Results", "-------", "",
              "A figure that is not met carries the sign-off command's own verdict on the row at that corner,",
              "and a stretch row gates nothing. The runs table gives the blocks that each run simulated from",
              "their extraction. Every other block was simulated from its schematic.", ""]
    if any(bench.startswith("margins_") for bench in benches):
        lines[-1:] = ["The margin rows are the project's own check that each device stays in saturation (V_DS - V_DSAT",
                      "above 0). Every other limit is the specification's.", ""]
    lines += list_table("Rows at the crossings", f"18 10 16 {width}", ["Row", "Bench", "Limit"] + crossings,
                        results)
    if figure_rows:
        lines += ["The benches also print these figures, which have no row:", ""]
        lines += list_table("Printed figures", f"18 10 {width}", ["Figure", "Bench"] + crossings, figure_rows)
    if failures:
        lines += ["These were not met:", ""] + [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every row that gates was met at every crossing.", ""]
    if not_run:
        lines += ["Benches of the configuration that were not run at the crossings: " + ", ".join(not_run) + ".", ""]

    lines += ["Runs", "----", "",
              "Each bench ran once at each crossing, with its own output folder. The exit status is that of",
              "``signoff sim``, which is 0 only when every row of the run that gates was met.", ""]
    lines += list_table("Runs", "10 10 14 36 18 10 6",
                        ["Bench", "Crossing", "Date", "Command", "Tree", "Netlists", "Exit"], runs)
    return "\n".join(lines).rstrip() + "\n"


def parse_extra(words):
    extra = {}
    for word in words:
        bench, dot, name = word.partition(".")
        if not dot or not name:
            raise CrossingError(f"figure {word!r} is not BENCH.NAME")
        extra.setdefault(bench, []).append(name)
    return extra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, type=Path)
    parser.add_argument("--logs", required=True, type=Path, help="folder of BENCH.CROSSING.log files")
    parser.add_argument("--benches", required=True, help="benches that ran, space-separated")
    parser.add_argument("--crossings", required=True, help="corners that they ran at, space-separated")
    parser.add_argument("--figures", default="", help="printed figures without a row, as BENCH.NAME")
    parser.add_argument("-o", "--output", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.config}")
        config = tomllib.loads(args.config.read_text())
        benches, crossings = args.benches.split(), args.crossings.split()
        if not benches or not crossings:
            raise CrossingError("no bench or no crossing given")
        extra = parse_extra(args.figures.split())
        results, figure_rows, runs, failures = collect(config, args.logs, benches, crossings, extra)
    except (RunLogError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"crossings table failed: {error}")

    # list the benches of the configuration that were left out
    left_out = sorted({spec["figure"].split(".")[0] for spec in config["spec"]} - set(benches))
    not_run = [f"``{bench}``" for bench in left_out]

    args.output.write_text(render(args.config, config, results, figure_rows, runs, not_run, benches, crossings,
                                    failures))
    print(f"wrote {args.output}")
    if failures:
        sys.exit("rows not met at the crossings:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    main()

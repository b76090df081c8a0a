#!/usr/bin/env python3
"""Headroom margins table."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts.run_log import RunLogError, read_log  # noqa: E402

DEVICES = {
    "margin_rd_mv": ("margins_bitline", "M_RD, read device of row 0"),
    "margin_m1_mv": ("margins_bitline", "M1, clamp common-gate device"),
    "margin_mo_mv": ("margins_bitline", "MCO, mirror output cascode"),
    "margin_rep_mv": ("margins_discharge", "M_RD, top of each discharge replica string"),
}


def read_figures(path, bench, corner):
    """Header fields and the figures that one run printed for its own bench and corner."""
    header, _, figures = read_log(path)
    return header, {name: value for (owner, where, name), value in figures.items() if (owner, where) == (bench, corner)}


def collect(folder, benches, corners):
    """{(figure, corner): value or None}, the run headers and the problems found."""
    values, runs, problems = {}, [], []
    for bench in benches:
        for corner in corners:
            print(f"reading {bench} at {corner}")
            header, figures = read_figures(Path(folder) / f"{bench}.{corner}.log", bench, corner)
            runs.append((bench, corner, header))
            if header["exit"] != "0":
                problems.append(f"{bench} at {corner} exited with {header['exit']}")
            for figure, (owner, _) in DEVICES.items():
                if owner != bench:
                    continue
                value = figures.get(figure)
                values[(figure, corner)] = value
                if value is None:
                    problems.append(f"{bench} at {corner} printed no {figure}")
                elif value <= 0:
                    problems.append(f"{figure} is {value:g} mV at {corner}")
    return values, runs, problems


def render(values, runs, corners, problems):
    trees = sorted({header["tree"] for _, _, header in runs})
    dates = sorted(header["date"] for _, _, header in runs)
    lines = [
        "Headroom margins",
        "================",
        "",
        "The count holds only while the read devices, the clamp's common-gate device M1 and the",
        "mirror's output cascode stay in saturation. This page gives V_DS - V_DSAT of each of them,",
        "the least over the cases of its testbench, at each corner of the sign-off configuration.",
        "The margins read the devices' own values, which only the schematic netlists keep, so they",
        "come from ``make margins`` on the schematics and never from the sign-off run. Run it again",
        "after you change a block of the column. It rewrites this page and fails if a margin is",
        "missing or not positive.",
        "",
        "``margins_bitline`` holds the column at one and sixteen rows in a conversion and in TEST,",
        "with the weights written through the write port. ``margins_discharge`` runs one conversion",
        "at sixteen rows from idle with the switch lines as the controller drives them, and reads the",
        "top read device of each discharge replica string from 20 ns before to 200 ns after DIS",
        "starts, while REPD leaves DUMP for VINT at its peak. The lower devices of a string work in",
        "the triode region by design, as parts of one long device.",
        "",
        "Results",
        "-------",
        "",
        "Margins in mV (V_DS - V_DSAT; for the pMOS cascode, the magnitudes).",
        "",
    ]
    header = ["device"] + list(corners) + ["least"]
    rows = []
    for figure, (_, label) in DEVICES.items():
        cells = [values.get((figure, corner)) for corner in corners]
        known = [cell for cell in cells if cell is not None]
        least = min(known) if len(known) == len(cells) else None
        rows.append([label] + [f"{cell:.0f}" if cell is not None else "none" for cell in cells]
                    + [f"{least:.0f}" if least is not None else "none"])
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    if problems:
        lines += ["These margins are missing or not positive:", ""]
        lines += [f"- {problem}" for problem in problems]
    else:
        lines += ["Every margin is positive."]
    lines += [
        "",
        "Runs",
        "----",
        "",
        f"The table was made by ``make margins`` from {dates[0]} to {dates[-1]}, on {', '.join(trees)}.",
        "Each bench ran at each corner as follows:",
        "",
        "::",
        "",
    ]
    lines += [f"    {header['command']}" for _, _, header in runs]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", required=True, help="folder with one BENCH.CORNER.log per run")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    corners = args.corners.split()
    try:
        values, runs, problems = collect(args.logs, args.benches.split(), corners)
    except RunLogError as error:
        sys.exit(f"margins table failed: {error}")
    Path(args.output).write_text(render(values, runs, corners, problems))
    print(f"wrote {args.output}")
    if problems:
        sys.exit("margins missing or not positive: " + "; ".join(problems))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Model bench: block testbenches give the model's parameters, Icarus runs the model at every N,
and the column converts N = 0, 1, 8 and 16 on transistors for comparison."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model  # noqa: E402
from meas.conversion import conversions, rounding_misses, unrounded_counts  # noqa: E402
from meas.waveform import MeasurementError, read_table  # noqa: E402

BENCHES = ROOT / "benches"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
COSIM_IMAGE = ROOT / "build/firca_ctrl_cosim.vvp"
CONVERTED = (0, 1, 8, 16)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    """A simulation failed or left no result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def inline(path, skip, seen=()):
    """A deck file with its includes written out, relative paths taken from each file's folder.

    Files in skip are left out, because $SIGNOFF_NETLIST already defines what they hold.
    """
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip('"')).resolve()
        if target in skip:
            lines.append(f"* {target.name} left out: $SIGNOFF_NETLIST holds it")
            continue
        lines += inline(target, skip, seen + (path,))
    return lines


def write_deck(run, name, title, parts, skip):
    """A top deck: the kit header and the cells from signoff, then the bench's own files."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    lines = [title, f".include {header}", f".include {netlist}"]
    for part in parts:
        lines += inline(part, skip)
    # ngspice lowers the case of a d_cosim path, so the image is linked into the run folder
    text = "\n".join(lines + [".end"]) + "\n"
    text = text.replace("$ROOT/build/firca_ctrl_cosim.vvp", COSIM_IMAGE.name)
    deck = run / f"{name}.sp"
    deck.write_text(text)
    return deck


def ngspice(run, deck):
    log = deck.with_suffix(".log")
    print(f"model: simulating {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=run)
    text = log.read_text(errors="replace") if log.is_file() else ""
    fatal = [line for line in text.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): {' | '.join(fatal[:3])}")
    print(f"model: {deck.name} done", flush=True)


def icarus(run, params):
    image = run / "model_sweep.vvp"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", ROOT / "rtl/firca_ctrl.sv",
               ROOT / "model/firca_col.sv", BENCHES / "model_sweep_tb.sv"]
    print("model: compiling the model sweep in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
                               "-s", "model_sweep_tb", *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True,
                            cwd=run, timeout=600)
    (run / "model_sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model sweep failed (exit {result.returncode}): {result.stderr.strip()}")
    return model.sweep_counts(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-column", action="store_true",
                        help="leave out the transistor conversions (err_max is then not printed)")
    args = parser.parse_args(argv)
    run = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    (run / ".spiceinit").write_text("set num_threads=1\n")
    core = (ROOT / "cells/core.spice").resolve()

    decks = {
        "column": write_deck(run, "column", "FIRCA model parameters: column current", [
            ROOT / "cells/firca_col.spice", BENCHES / "write_rows.inc", BENCHES / "model_column.inc"], {core}),
        "blocks": write_deck(run, "blocks", "FIRCA model parameters: mirror, integrator and replica",
                             [BENCHES / "model_blocks.inc"], {core}),
        "comparator": write_deck(run, "comparator", "FIRCA model parameters: comparator",
                                 [BENCHES / "model_comparator.inc"], {core}),
    }
    if not args.no_column:
        if not COSIM_IMAGE.is_file():
            raise BenchError(f"{COSIM_IMAGE} is missing: run make first")
        link = run / COSIM_IMAGE.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(COSIM_IMAGE)
        decks["convert"] = write_deck(run, "convert", "FIRCA conversions at N = 0, 1, 8 and 16", [
            BENCHES / "controller_cosim.inc", BENCHES / "model_convert.inc"], {core})

    # The transistor conversions take longest, so they run beside the three block testbenches
    with ThreadPoolExecutor(max_workers=2) as pool:
        column_run = pool.submit(ngspice, run, decks["convert"]) if "convert" in decks else None
        for name in ("column", "blocks", "comparator"):
            ngspice(run, decks[name])

        values = model.finite(model.parameters(read_table(run / "column_current.txt"), read_table(run / "blocks.txt"),
                                               read_table(run / "comparator.txt"), vdd))
        params = run / "model.params"
        model.write_parameters(params, values, f"block testbenches at {corner}, written by model/bench.py")
        print(f"model: parameters in {params}", flush=True)
        counts = icarus(run, params)
        if column_run:
            column_run.result()

    # Print the parameters in readable units, then the counts and the two errors
    scaled = {"i_keep_na": values["i_keep"] * 1e9, "i_cell_na": values["i_cell"] * 1e9,
              "i_dis_na": values["i_dis"] * 1e9, "mirror_gain": values["mirror_gain"],
              "c_int_pf": values["c_int"] * 1e12, "comp_offset_mv": values["comp_offset"] * 1e3,
              "comp_delay_ns": values["comp_delay"] * 1e9}
    for name, value in scaled.items():
        print(f"{name} = {value:.6g}")
    for n, level in enumerate(model.window_means(read_table(run / "column_current.txt"), "v(rbl)")):
        print(f"rbl_n{n}_mv = {level * 1e3:.4f}")
    for n, count in sorted(counts.items()):
        print(f"model_n{n} = {count}")
    _, lin = model.errors(counts, {0: counts[0]})
    if column_run:
        table = read_table(run / "conversion.txt")
        done = conversions(table, vdd)
        if len(done) != len(CONVERTED):
            raise BenchError(f"{len(done)} transistor conversions finished, {len(CONVERTED)} expected")
        transistors = {n: count for n, (_, count) in zip(CONVERTED, done)}
        for n, count in transistors.items():
            print(f"column_n{n} = {count}")
        unrounded = unrounded_counts(table, vdd, [edge for edge, _ in done])
        for n, value in zip(CONVERTED, unrounded):
            print(f"column_n{n}_unrounded = {value:.6g}")
        print(f"unrounded_err = {max(abs(value - 4 * n) for n, value in zip(CONVERTED, unrounded)):.6g}")
        print(f"rounding_misses = {rounding_misses(list(transistors.values()), unrounded)}")
        err, lin = model.errors(counts, transistors)
        print(f"err_max = {err}")
    print(f"lin_err_max = {lin}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model bench failed: {error}")

#!/usr/bin/env python3
"""Counts, count error and supply power of the column's conversions."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.waveform import MeasurementError, average, column, crossings, read_table, sample  # noqa: E402

BITS = 7
SETTLE = 100e-9
BLANKED = 4
AHEAD = 10e-9
FULL_SCALE = 2 ** BITS - 1
OUTPUTS_READ = [f"v(count{bit})" for bit in range(BITS)] + ["v(done)"]


def read_count(table, at, vdd):
    """COUNT as a number, from its bits at one time; a bit between the rails is an error."""
    value = 0
    for bit in range(BITS):
        level = sample(table["time"], column(table, f"v(count{bit})"), at)
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasurementError(f"COUNT bit {bit} is at {level:.3f} V at {at * 1e6:.3f} us")
        value |= (level > 0.5 * vdd) << bit
    return value


def conversions(table, vdd):
    """Each conversion as (time of DONE rising, COUNT just after)."""
    done = crossings(table["time"], column(table, "v(done)"), 0.5 * vdd)
    return [(edge, read_count(table, edge + SETTLE, vdd)) for edge in done]


def unrounded_counts(table, vdd, done_edges):
    """Each conversion's count before rounding: the time from the clock edge that starts DIS to
    VINT falling through VTH, in clock cycles, less the blanked cycles.

    VINT and VTH are read AHEAD of each falling clock edge, where the comparator is strobed, and the
    crossing is interpolated between the two strobes around it. Read between strobes, the clock and
    the comparator's kickback would put millivolt steps on the difference. Only strobes before DONE
    count, because VINT is reset after it: where the comparator tripped with VINT still above VTH,
    the crossing is extrapolated from the last two strobes.
    """
    time = table["time"]
    clock = column(table, "v(clk)")
    rises = crossings(time, clock, 0.5 * vdd)
    falls = crossings(time, clock, 0.5 * vdd, rising=False)
    discharge = crossings(time, column(table, "v(xcol.s_rv)"), 0.5 * vdd)
    vint, vth = column(table, "v(xcol.xana.vint)"), column(table, "v(vth)")
    values = []
    for done in done_edges:
        begins = [t for t in discharge if t < done]
        if not begins:
            raise MeasurementError(f"no discharge phase before DONE at {done * 1e6:.3f} us")
        edges = [t for t in rises if t <= begins[-1]]
        if len(edges) < 2:
            raise MeasurementError(f"no clock edge before the discharge at {begins[-1] * 1e6:.3f} us")
        period = edges[-1] - edges[-2]
        strobes = [t - AHEAD for t in falls if begins[-1] < t < done]
        above = [sample(time, vint, t) - sample(time, vth, t) for t in strobes]
        if len(above) < 2 or above[0] <= 0:
            raise MeasurementError(f"VINT is not above VTH at the first strobes of the discharge ending "
                                   f"{done * 1e6:.3f} us")
        index = next((k for k in range(1, len(above)) if above[k] <= 0), len(above) - 1)
        if above[index - 1] <= above[index]:
            raise MeasurementError(f"VINT does not fall at the end of the discharge ending {done * 1e6:.3f} us")
        share = above[index - 1] / (above[index - 1] - above[index])
        cross = strobes[index - 1] + share * (strobes[index] - strobes[index - 1])
        values.append((cross - edges[-1]) / period - BLANKED)
    return values


def rounding_misses(counts, unrounded):
    """Conversions whose COUNT is not their unrounded count rounded, within the counter's range."""
    return sum(count != min(max(round(value), 0), FULL_SCALE) for count, value in zip(counts, unrounded))


def count_error(counts, expected):
    """Worst count error, as a magnitude, over every conversion."""
    if not counts:
        raise MeasurementError("no conversion finished")
    return max(abs(count - expected) for count in counts)


def supply_power(table, start, stop):
    """Average power drawn from the supply source over a window, in watts."""
    volts = column(table, "v(vdd)")
    amps = column(table, "i(vvdd)")
    power = [-v * i for v, i in zip(volts, amps)]
    return average(table["time"], power, start, stop)


def measure(table, rows, runs=2):
    """Counts and the worst count error of every conversion."""
    vdd = max(column(table, "v(vdd)"))
    if vdd < 1.0:
        raise MeasurementError(f"the supply only reached {vdd:.3f} V")
    done = conversions(table, vdd)
    if len(done) != runs:
        raise MeasurementError(f"{len(done)} conversions finished, {runs} expected")
    counts = [count for _, count in done]
    figures = {f"count{index + 1}": count for index, count in enumerate(counts)}
    figures["count"] = counts[-1]
    figures["count_err"] = count_error(counts, 4 * rows)
    unrounded = unrounded_counts(table, vdd, [edge for edge, _ in done])
    figures.update({f"unrounded{index + 1}": value for index, value in enumerate(unrounded)})
    figures["unrounded_err"] = max(abs(value - 4 * rows) for value in unrounded)
    figures["rounding_misses"] = rounding_misses(counts, unrounded)
    starts = crossings(table["time"], column(table, "v(start)"), 0.5 * vdd)
    if len(starts) != runs:
        raise MeasurementError(f"{len(starts)} START pulses, {runs} expected")
    return figures


def measure_power(table, rows):
    """Supply power from the end of the first conversion's wake-up wait to its DONE.

    The wordlines are enabled when PRE begins, so the window holds PRE, INT and DIS: the phases
    of START to DONE of any later conversion. The count must be exact, or the window is not one.
    """
    figures = measure(table, rows, runs=1)
    if figures["count"] != 4 * rows:
        raise MeasurementError(f"the conversion counted {figures['count']}, not {4 * rows}")
    vdd = max(column(table, "v(vdd)"))
    done = conversions(table, vdd)[0][0]
    start = crossings(table["time"], column(table, "v(start)"), 0.5 * vdd)[0]
    enables = [edge for edge in crossings(table["time"], column(table, "v(xcol.en_rwl)"), 0.5 * vdd)
               if start < edge < done]
    if len(enables) != 1:
        raise MeasurementError(f"{len(enables)} wordline enables between START and DONE, 1 expected")
    figures["power_uw"] = supply_power(table, enables[0], done) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", type=int, required=True, help="active rows, N")
    parser.add_argument("--runs", type=int, default=2, help="conversions expected")
    parser.add_argument("--power", action="store_true",
                        help="one conversion: its exact count and the supply power from the end of its wake-up wait")
    parser.add_argument("--table", default=None, help="wrdata table (default: conversion.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "conversion.txt"
    print(f"reading {path}")
    try:
        table = read_table(path)
        figures = measure_power(table, args.rows) if args.power else measure(table, args.rows, args.runs)
    except MeasurementError as error:
        sys.exit(f"conversion measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Test mode on the whole column: pad and threshold currents, quiet outputs, and the next count."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.conversion import OUTPUTS_READ, conversions, count_error, rounding_misses, unrounded_counts  # noqa: E402
from meas.waveform import MeasurementError, average, column, crossings, read_table  # noqa: E402

ROWS = 16
SETTLED = 3e-6


def test_window(table, vdd):
    """Start and end of the one TEST pulse."""
    time, test = table["time"], column(table, "v(test)")
    rises = crossings(time, test, 0.5 * vdd)
    falls = crossings(time, test, 0.5 * vdd, rising=False)
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0] + SETTLED:
        raise MeasurementError(f"TEST rose {len(rises)} and fell {len(falls)} times, one pulse expected")
    return rises[0], falls[0]


def outputs_high(table, start, stop, vdd):
    """Output bits that rise above half the supply between start and stop."""
    time = table["time"]
    high = 0
    for name in OUTPUTS_READ:
        values = column(table, name)
        inside = [value for t, value in zip(time, values) if start <= t <= stop]
        high += any(value > 0.5 * vdd for value in inside)
    return high


def measure(table, rows=ROWS):
    vdd = max(column(table, "v(vdd)"))
    if vdd < 1.0:
        raise MeasurementError(f"the supply only reached {vdd:.3f} V")
    start, stop = test_window(table, vdd)
    time = table["time"]

    # The pad source takes in the mirrored column current, and the replica draws its unit out of VTH
    i_atest = average(time, column(table, "i(vatest)"), stop - SETTLED, stop)
    i_vth = -average(time, column(table, "i(vvth)"), stop - SETTLED, stop)
    if i_vth <= 0:
        raise MeasurementError(f"VTH sinks {i_vth:.4g} A in TEST, so there is no unit to compare with")

    done = [(edge, count) for edge, count in conversions(table, vdd) if edge > stop]
    if len(done) != 1:
        raise MeasurementError(f"{len(done)} conversions finished after TEST, 1 expected")
    count = done[0][1]
    unrounded = unrounded_counts(table, vdd, [done[0][0]])[0]
    return {"i_atest_ua": i_atest * 1e6, "i_vth_na": i_vth * 1e9,
            "pad_err_pct": 100 * abs(i_atest / (rows * i_vth) - 1),
            "outputs_high": outputs_high(table, start, stop, vdd),
            "count": count, "count_err": count_error([count], 4 * rows),
            "unrounded": unrounded, "unrounded_err": abs(unrounded - 4 * rows),
            "rounding_misses": rounding_misses([count], [unrounded])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=None, help="wrdata table (default: testmode.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "testmode.txt"
    print(f"reading {path}")
    try:
        figures = measure(read_table(path))
    except MeasurementError as error:
        sys.exit(f"test-mode measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

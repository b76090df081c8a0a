#!/usr/bin/env python3
"""Read-back errors of one-hot conversions against the written weights."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.conversion import conversions, rounding_misses, unrounded_counts  # noqa: E402
from meas.waveform import MeasurementError, column, read_table  # noqa: E402


def read_bit(count):
    """A one-hot read of a 1 gives four counts and of a 0 none; split at the middle."""
    return 1 if count >= 2 else 0


def readback_errors(counts, pattern, reads):
    if len(counts) != len(reads):
        raise MeasurementError(f"{len(counts)} conversions finished, {len(reads)} reads expected")
    return sum(read_bit(count) != int(pattern[row]) for count, row in zip(counts, reads))


def measure(table, pattern, reads):
    vdd = max(column(table, "v(vdd)"))
    if vdd < 1.0:
        raise MeasurementError(f"the supply only reached {vdd:.3f} V")
    done = conversions(table, vdd)
    counts = [count for _, count in done]
    figures = {f"row{row}_count": count for row, count in zip(reads, counts)}
    figures["readback_errors"] = readback_errors(counts, pattern, reads)
    unrounded = unrounded_counts(table, vdd, [edge for edge, _ in done])
    figures.update({f"row{row}_unrounded": value for row, value in zip(reads, unrounded)})
    figures["unrounded_err"] = max(abs(value - 4 * int(pattern[row])) for value, row in zip(unrounded, reads))
    figures["rounding_misses"] = rounding_misses(counts, unrounded)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pattern", required=True, help="written weights, row 0 first, as 0 and 1")
    parser.add_argument("--reads", required=True, help="rows read, in order, comma-separated")
    parser.add_argument("--table", default=None, help="wrdata table (default: readback.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if set(args.pattern) - {"0", "1"}:
        sys.exit(f"pattern {args.pattern!r} is not binary")
    reads = [int(row) for row in args.reads.split(",")]
    if any(not 0 <= row < len(args.pattern) for row in reads):
        sys.exit(f"a read row lies outside the {len(args.pattern)}-row pattern")
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "readback.txt"
    print(f"reading {path}")
    try:
        figures = measure(read_table(path), args.pattern, reads)
    except MeasurementError as error:
        sys.exit(f"read-back measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

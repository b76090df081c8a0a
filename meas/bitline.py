#!/usr/bin/env python3
"""Bitline level and shift from one to sixteen rows."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.waveform import MeasurementError, column, read_table  # noqa: E402

CASES = {"conv1": (1, 0), "conv16": (16, 0), "test1": (1, 1), "test16": (16, 1)}
VALUES = ("rbl",)


def cases(table):
    """{case name: {value name: value}}, with each case found by its row count and mode."""
    keys = list(zip(column(table, "rows"), column(table, "test")))
    found = {}
    for name, key in CASES.items():
        times = keys.count(key)
        if times != 1:
            raise MeasurementError(f"the table holds case {name} (rows {key[0]}, test {key[1]}) {times} times")
        index = keys.index(key)
        found[name] = {value: column(table, value)[index] for value in VALUES}
    return found


def measure(table):
    found = cases(table)

    # take the larger shift of conversion and TEST, each as a magnitude
    shift_conv = abs(found["conv16"]["rbl"] - found["conv1"]["rbl"])
    shift_test = abs(found["test16"]["rbl"] - found["test1"]["rbl"])
    figures = {"rbl_conv1_v": found["conv1"]["rbl"], "rbl_test1_v": found["test1"]["rbl"],
               "shift_mv": 1e3 * max(shift_conv, shift_test)}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=None, help="wrdata table (default: cases.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "cases.txt"
    print(f"reading {path}")
    try:
        figures = measure(read_table(path))
    except MeasurementError as error:
        sys.exit(f"bitline measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

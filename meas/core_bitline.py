#!/usr/bin/env python3
"""Bitline shift of the extracted core."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.waveform import MeasurementError, column, read_table, sample  # noqa: E402

CASES = ("conv1", "conv16", "test1", "test16")


def levels(table, window):
    """RBL of each case at the end of the run and one window before it."""
    time = column(table, "time")
    end = time[-1]
    if end - time[0] < window:
        raise MeasurementError(f"the run lasts {end - time[0]:.3g} s, less than the settling window of {window:.3g} s")
    found = {}
    for case in CASES:
        values = column(table, f"v(rbl_{case})")
        found[case] = (sample(time, values, end), sample(time, values, end - window))
    return found


def measure(table, window=5e-6, max_drift_mv=1.0):
    found = levels(table, window)

    # refuse a bitline that is still moving, because its shift would be a transient
    drift_mv = 1e3 * max(abs(last - earlier) for last, earlier in found.values())
    if drift_mv > max_drift_mv:
        raise MeasurementError(f"RBL moved {drift_mv:.3g} mV over the last {window:.3g} s; it has not settled")

    # take the larger shift of conversion and TEST, each as a magnitude
    final = {case: value[0] for case, value in found.items()}
    shift_conv = abs(final["conv16"] - final["conv1"])
    shift_test = abs(final["test16"] - final["test1"])
    return {"rbl_conv1_v": final["conv1"], "rbl_test1_v": final["test1"],
            "shift_conv_mv": 1e3 * shift_conv, "shift_test_mv": 1e3 * shift_test,
            "shift_mv": 1e3 * max(shift_conv, shift_test), "drift_mv": drift_mv}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=None, help="wrdata table (default: core_bitline.txt in $SIGNOFF_DIR)")
    parser.add_argument("--window", type=float, default=5e-6, help="settling window at the end of the run, in s")
    parser.add_argument("--max-drift-mv", type=float, default=1.0, help="largest RBL change allowed over the window")
    args = parser.parse_args(argv)
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "core_bitline.txt"
    print(f"reading {path}")
    try:
        figures = measure(read_table(path), args.window, args.max_drift_mv)
    except MeasurementError as error:
        sys.exit(f"core bitline measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

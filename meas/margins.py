#!/usr/bin/env python3
"""Headroom margins, V_DS - V_DSAT, of the bitline path and the discharge replica."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.bitline import CASES  # noqa: E402
from meas.waveform import MeasurementError, column, crossings, read_table  # noqa: E402

DEVICES = ("rd", "m1", "mo")
STRINGS = 4
BEFORE = 20e-9
AFTER = 200e-9


def case_margins(table):
    """Smallest V_DS - V_DSAT of the read device, M1 and the mirror's output cascode over the cases, in volts."""
    keys = list(zip(column(table, "rows"), column(table, "test")))
    for name, key in CASES.items():
        if keys.count(key) != 1:
            raise MeasurementError(f"the table holds case {name} (rows {key[0]}, test {key[1]}) "
                                   f"{keys.count(key)} times")

    # The mirror device is a pMOS, so its values come negative; compare magnitudes.
    margins = {}
    for device in DEVICES:
        drain, saturation = column(table, f"{device}_vds"), column(table, f"{device}_vdsat")
        margins[device] = min(abs(vds) - abs(vdsat) for vds, vdsat in zip(drain, saturation))
    return margins


def discharge_margin(table):
    """Smallest V_DS - V_DSAT of the strings' top read devices from just before DIS to 200 ns into it."""
    time = table["time"]
    vdd = max(column(table, "v(vdd)"))
    if vdd < 1.0:
        raise MeasurementError(f"the supply only reached {vdd:.3f} V")
    starts = crossings(time, column(table, "v(s_rv)"), 0.5 * vdd)
    if not starts:
        raise MeasurementError("S_RV never rises, so DIS never starts")
    start = starts[0]
    if time[-1] < start + AFTER:
        raise MeasurementError(f"the run ends {(time[-1] - start) * 1e9:.0f} ns into DIS, "
                               f"before {AFTER * 1e9:.0f} ns")

    # take the worst string at the worst point of the window
    window = [index for index, t in enumerate(time) if start - BEFORE <= t <= start + AFTER]
    worst, at = None, None
    for string in range(STRINGS):
        drain, saturation = column(table, f"rep{string}_vds"), column(table, f"rep{string}_vdsat")
        for index in window:
            margin = drain[index] - saturation[index]
            if worst is None or margin < worst:
                worst, at = margin, index
    vint = column(table, "v(xana.vint)")
    return {"dis_start_us": start * 1e6, "vint_dis_v": vint[window[0]],
            "repd_worst_v": column(table, "v(xana.repd)")[at], "margin_rep_mv": 1e3 * worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("bitline", "discharge"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder with the wrdata table (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    name = "cases.txt" if args.bench == "bitline" else "discharge.txt"
    path = Path(args.folder) / name
    print(f"reading {path}")
    try:
        table = read_table(path)
        if args.bench == "bitline":
            figures = {f"margin_{device}_mv": 1e3 * margin for device, margin in case_margins(table).items()}
        else:
            figures = discharge_margin(table)
    except MeasurementError as error:
        sys.exit(f"margins measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

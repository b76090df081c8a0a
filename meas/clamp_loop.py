#!/usr/bin/env python3
"""Clamp loop phase margin."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.loop import complex_column, phase_margin  # noqa: E402
from meas.waveform import MeasurementError, column, read_table  # noqa: E402

ROWS = (1, 16)
KEEPER = ("off", "on")
VOLTAGE_RUN = "ac1."


def tian(voltage_rbl, voltage_probe, current_rbl, current_probe):
    """Loop gain from Tian's two injections, with the series source from RBL to SNS and the shunt current into RBL."""
    ratio = 2 * (voltage_probe * current_rbl - voltage_rbl * current_probe) + voltage_rbl + current_probe
    if ratio in (0, 1):
        raise MeasurementError("the injection runs give no loop gain")
    return -1 / (1 - 1 / ratio)


def loop_gain(table, case):
    """T at each frequency for one case, such as 1off or 16on. The voltage run's vectors carry its plot name."""
    rbl, probe = f"v(rbl_{case})", f"i(vprobe_{case})"
    runs = [complex_column(table, name) for name in (VOLTAGE_RUN + rbl, VOLTAGE_RUN + probe, rbl, probe)]
    return column(table, "frequency"), [tian(*values) for values in zip(*runs)]


def measure(table):
    figures = {}
    for rows in ROWS:
        margins = []
        for keeper in KEEPER:
            print(f"loop gain at {rows} rows, keeper {keeper}")
            freqs, gains = loop_gain(table, f"{rows}{keeper}")
            margin, unity = phase_margin(freqs, gains)
            if keeper == "off":
                figures[f"dc_gain_dp{rows}_keeper_off_db"] = 20 * math.log10(abs(gains[0]))
                figures[f"ugf_dp{rows}_keeper_off_hz"] = unity
            figures[f"phase_dp{rows}_keeper_{keeper}"] = margin - 180
            margins.append(margin)

        # keep the smaller margin of keeper on and off
        figures[f"pm_dp{rows}_deg"] = min(margins)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=None, help="wrdata table (default: loop.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop.txt"
    print(f"reading {path}")
    try:
        figures = measure(read_table(path))
    except MeasurementError as error:
        sys.exit(f"clamp_loop measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

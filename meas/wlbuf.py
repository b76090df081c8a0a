#!/usr/bin/env python3
"""Wordline level buffer phase margin and settling."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.loop import complex_column, phase_margin  # noqa: E402
from meas.waveform import MeasurementError, average, column, crossings, read_table, sample  # noqa: E402

PRE = 1e-6
SETTLED = 1e-6
EDGE = 0.01
ROWS = (1, 16)
OUTPUT, FEEDBACK, PROBE = "v(vwlh)", "v(fb)", "i(vprobe)"
RWLS = ("v(xana.rwl0)", "v(xana.rwl15)")
MIRROR = "v(xana.mi)"
MIRROR_DROP = 0.1


def double_injection(tv, ti):
    """Loop gain from the voltage and current injection ratios, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    denominator = tv + ti + 2
    if denominator == 0:
        raise MeasurementError("the injection ratios give no loop gain, because Tv + Ti = -2")
    return (tv * ti - 1) / denominator


def loop_gain(voltage_run, current_run):
    """T at each frequency, from the series voltage run (VWLH to FB) and the shunt current run into FB."""
    freqs = column(voltage_run, "frequency")
    other = column(current_run, "frequency")
    if len(other) != len(freqs) or not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(freqs, other)):
        raise MeasurementError("the voltage and current injection runs have different frequencies")

    # Tv = -v(VWLH) / v(FB), and Ti = i / (1 - i) with i the probe current from FB into VWLH
    gains = []
    for freq, output, feedback, current in zip(freqs, complex_column(voltage_run, OUTPUT),
                                               complex_column(voltage_run, FEEDBACK),
                                               complex_column(current_run, PROBE)):
        if feedback == 0 or current == 1:
            raise MeasurementError(f"an injection ratio is undefined at {freq:.3g} Hz")
        gains.append(double_injection(-output / feedback, current / (1 - current)))
    return freqs, gains


def settling(table, pre=PRE, settled=SETTLED):
    """VWLH at INT start against its settled value, with the events that place INT start."""
    time = table["time"]
    vdd = max(column(table, "v(vdd)"))
    if vdd < 1.0:
        raise MeasurementError(f"the supply only reached {vdd:.3f} V")

    # Place PRE and INT start where BOOST leaves its rail, and read VWLH at the last point before.
    # The falling BOOST edge moves VWLH by about 0.15 mV within its first 0.2 ns at tt, so a
    # sample inside the edge would not be the settling error.
    boost = column(table, "v(boost)")
    rises = crossings(time, boost, EDGE * vdd)
    if not rises:
        raise MeasurementError("BOOST never rises, so PRE never starts")
    falls = [t for t in crossings(time, boost, (1 - EDGE) * vdd, rising=False) if t > rises[0]]
    if not falls:
        raise MeasurementError("BOOST never falls after PRE, so INT never starts")
    start, end = rises[0], falls[0]
    if abs(end - start - pre) > 0.1 * pre:
        raise MeasurementError(f"PRE lasts {(end - start) * 1e6:.3f} us, not {pre * 1e6:.3g} us")
    if time[-1] - settled < end + 2 * pre:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.3f} us, too soon after INT start for a settled VWLH")

    # average the settled level at the end of the run
    vwlh = column(table, OUTPUT)
    final = average(time, vwlh, time[-1] - settled, time[-1])

    # Check that the rows hold a 1: the mirror input falls as the column current rises from the
    # keeper's unit to seventeen. It falls by about 0.24 V at tt, and not at all with empty rows.
    mirror = column(table, MIRROR)
    drop = sample(time, mirror, start) - average(time, mirror, time[-1] - settled, time[-1])
    if drop < MIRROR_DROP:
        raise MeasurementError(f"MI falls by {drop * 1e3:.1f} mV when the rows switch on, less than "
                               f"{MIRROR_DROP * 1e3:.0f} mV, so the rows hold no 1")

    # check that every RWL switches on within PRE
    switch_on = []
    for name in RWLS:
        edges = [t for t in crossings(time, column(table, name), final / 2) if start <= t < end]
        if not edges:
            raise MeasurementError(f"{name} does not rise through {final / 2:.3f} V within PRE")
        switch_on.append(edges[0])

    # read the error just before INT start
    at_start = vwlh[max(index for index, t in enumerate(time) if t < end)]
    return {"rwl_on_ns": (max(switch_on) - start) * 1e9, "int_start_us": end * 1e6, "vwlh_int_v": at_start,
            "vwlh_settled_v": final, "mi_drop_mv": 1e3 * drop, "settle_mv": 1e3 * abs(at_start - final)}


def measure(folder):
    folder = Path(folder)
    figures = {}
    for rows in ROWS:
        print(f"reading loop{rows}_v.txt and loop{rows}_i.txt in {folder}")
        freqs, gains = loop_gain(read_table(folder / f"loop{rows}_v.txt"), read_table(folder / f"loop{rows}_i.txt"))
        margin, unity = phase_margin(freqs, gains)
        figures[f"gain_rows{rows}_db"] = 20 * math.log10(abs(gains[0]))
        figures[f"unity_rows{rows}_hz"] = unity
        figures[f"pm_rows{rows}_deg"] = margin
    figures["pm_min_deg"] = min(figures[f"pm_rows{rows}_deg"] for rows in ROWS)

    print(f"reading settle.txt in {folder}")
    figures.update(settling(read_table(folder / "settle.txt")))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder with the wrdata tables (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder)
    except MeasurementError as error:
        sys.exit(f"wlbuf measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

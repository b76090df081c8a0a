#!/usr/bin/env python3
"""Full-scale count deviation from the current ratio and the comparator offset."""
import argparse
import bisect
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.testpad import read_values  # noqa: E402
from meas.waveform import MeasurementError, column, crossings, read_table, sample  # noqa: E402

UNIT_CURRENT = 100e-9
PERIOD = 500e-9
C_INT = 7.6e-12
FULL_SCALE = 68
EDGE = 0.01
COLUMN, REPLICA = "i_column", "i_replica"


def current_ratio(values):
    """Column current into the pad source over the replica current out of VINT, read at the VTH source."""
    i_out, i_rep = values[COLUMN], -values[REPLICA]
    if i_out <= 0 or i_rep <= 0:
        raise MeasurementError(f"the column gives {i_out:.4g} A and the replica draws {i_rep:.4g} A, "
                               "so one of them flows the wrong way")
    return i_out / i_rep


def strobe_edges(time, strobe, vdd):
    """Time of the last point before each rising strobe edge leaves the low rail.

    The edge reaches VINT and VTH through the comparator within 0.1 ns of its start, so the inputs
    that a decision rests on are the ones at this point.
    """
    edges = []
    for middle in crossings(time, strobe, 0.5 * vdd):
        index = bisect.bisect_left(time, middle) - 1
        while index > 0 and strobe[index] > EDGE * vdd:
            index -= 1
        if strobe[index] > EDGE * vdd:
            raise MeasurementError(f"the strobe edge at {middle * 1e6:.3f} us does not start from the low rail")
        edges.append(time[index])
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} strobe edges, at least two needed")
    return edges


def offset(table):
    """Comparator offset from the search, with the trip and the inputs at the deciding strobe."""
    time = table["time"]
    vdd = max(column(table, "v(vdd)"))
    if vdd < 1.0:
        raise MeasurementError(f"the supply only reached {vdd:.3f} V")
    vint, vth, comp = column(table, "v(xana.vint)"), column(table, "v(vth)"), column(table, "v(comp)")
    edges = strobe_edges(time, column(table, "v(strobe)"), vdd)

    # find the first high decision and the strobe that made it
    trips = [t for t in crossings(time, comp, 0.5 * vdd) if t > edges[0]]
    if not trips:
        raise MeasurementError("COMP never rises during the search")
    trip = trips[0]
    index = max(k for k, edge in enumerate(edges) if edge <= trip)
    if index == 0:
        raise MeasurementError("COMP is high from the first strobe, so no low decision comes before the trip")
    if sample(time, comp, edges[index]) > 0.5 * vdd:
        raise MeasurementError(f"COMP is already high at the strobe of {edges[index] * 1e6:.3f} us")
    if trip - edges[index] > (edges[index] - edges[index - 1]) / 2:
        raise MeasurementError(f"COMP rises at {trip * 1e6:.3f} us, not within half a cycle of a strobe")

    # The threshold steps down between strobes, and the trip lies within the last step, so take its middle.
    v_in, v_ref = sample(time, vint, edges[index]), sample(time, vth, edges[index])
    step = sample(time, vth, edges[index - 1]) - v_ref
    if step <= 0:
        raise MeasurementError("VTH does not fall between the strobes around the trip")
    return {"t_trip": trip, "v_in": v_in, "v_ref": v_ref, "offset_mv": 1e3 * (v_in - v_ref - step / 2)}


def measure(values, table):
    figures = offset(table)
    figures["i_ratio"] = current_ratio(values)

    # A comparator that trips high above VTH ends the count early, so its offset enters with a minus sign.
    count_mv = 1e3 * UNIT_CURRENT * PERIOD / C_INT
    figures["count_dev"] = 4 * figures["i_ratio"] - FULL_SCALE - figures["offset_mv"] / count_mv
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder with currents.txt and search.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    print(f"reading currents.txt and search.txt in {folder}")
    try:
        figures = measure(read_values(folder / "currents.txt", (COLUMN, REPLICA)), read_table(folder / "search.txt"))
    except MeasurementError as error:
        sys.exit(f"mismatch measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Phase margin of a broken loop, from an AC table of the injected and returned signals."""
import argparse
import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.waveform import MeasurementError, column, read_table  # noqa: E402


def unwrap(phases):
    """Phase in degrees, continuous from the first point."""
    out = [phases[0]]
    for phase in phases[1:]:
        step = phase - out[-1]
        step -= 360 * round(step / 360)
        out.append(out[-1] + step)
    return out


def phase_margin(freqs, gains):
    """Margin in degrees at the first unity crossing of the loop gain T = -returned / injected.

    T must start as a positive real gain above one, as a negative-feedback loop's does at low frequency.
    """
    if len(freqs) != len(gains) or len(freqs) < 3:
        raise MeasurementError("the loop gain needs at least three frequency points")
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrap([math.degrees(cmath.phase(gain)) for gain in gains])
    if magnitudes[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitudes[0]:.3g} at the lowest frequency, not above one")
    if abs(phases[0]) > 45:
        raise MeasurementError(f"the loop gain starts at {phases[0]:.1f} degrees, so the feedback is not negative")
    for index in range(1, len(freqs)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            low, high = math.log10(magnitudes[index - 1]), math.log10(magnitudes[index])
            share = low / (low - high)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase, 10 ** (math.log10(freqs[index - 1])
                                      + share * (math.log10(freqs[index]) - math.log10(freqs[index - 1])))
    raise MeasurementError("the loop gain never falls through one")


def complex_column(table, name):
    """A complex vector from its re(NAME) and im(NAME) columns."""
    return [complex(real, imag) for real, imag in zip(column(table, f"re({name})"), column(table, f"im({name})"))]


def loop_gain(table, injected, returned):
    """T = -returned / injected at each frequency, from real and imaginary columns."""
    freqs = column(table, "frequency") if "frequency" in table else table["time"]
    gains = []
    for freq, source, back in zip(freqs, complex_column(table, injected), complex_column(table, returned)):
        if source == 0:
            raise MeasurementError(f"the injected signal {injected} is zero at {freq:.3g} Hz")
        gains.append(-back / source)
    return freqs, gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", required=True,
                        help="TABLE:INJECTED:RETURNED:FIGURE, one per loop; the same FIGURE keeps the smallest")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for case in args.case:
            parts = case.split(":")
            if len(parts) != 4:
                raise MeasurementError(f"case {case!r} is not TABLE:INJECTED:RETURNED:FIGURE")
            name, injected, returned, figure = parts
            print(f"reading {folder / name}")
            margin, crossing = phase_margin(*loop_gain(read_table(folder / name), injected, returned))
            print(f"{Path(name).stem}_pm_deg = {margin:.4g}")
            print(f"{Path(name).stem}_unity_hz = {crossing:.4g}")
            figures[figure] = min(margin, figures.get(figure, math.inf))
    except MeasurementError as error:
        sys.exit(f"loop measurement failed: {error}")
    for figure, margin in figures.items():
        print(f"{figure} = {margin:.4g}")


if __name__ == "__main__":
    main()

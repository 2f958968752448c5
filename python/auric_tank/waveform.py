# ============================================================================
# waveform.py  Frequency, swing and mean of a written transient
# ============================================================================
"""Measurements on transients written by ngspice's wrdata.

With `set wr_singlescale` and `set wr_vecnames`, wrdata writes a header
line of the names and then one line per time point, time first.
"""

import math


class WaveformError(ValueError):
    pass


def finite(text, where, error=None):
    """A finite float from text, or the given error (WaveformError) naming where."""
    error = error or WaveformError
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not finite")
    return value


def read_columns(path):
    """Return {name: list of floats} from a wrdata file with a header line."""
    with open(path, encoding="ascii") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data lines")

    header = lines[0]
    columns = {name: [] for name in header}
    if len(columns) != len(header):
        raise WaveformError(f"{path}: repeated column name")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: expected {len(header)} columns")
        for name, field in zip(header, fields):
            columns[name].append(finite(field, f"{path}:{number}"))
    return columns


def window(time, values, start, stop):
    """The (t, v) pairs with start <= t <= stop."""
    return [(t, v) for t, v in zip(time, values) if start <= t <= stop]


def rising_crossings(time, values, start, stop):
    """Times where the signal rises through zero, linearly interpolated."""
    points = window(time, values, start, stop)
    crossings = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < 0 <= v1:
            crossings.append(t0 + (t1 - t0) * (-v0) / (v1 - v0))
    return crossings


def frequency(time, values, start, stop, least_cycles=5):
    """Mean frequency over the whole cycles between the first and last rising crossing."""
    crossings = rising_crossings(time, values, start, stop)
    cycles = len(crossings) - 1
    if cycles < least_cycles:
        raise WaveformError(f"{cycles} whole cycles from {start:g} s to {stop:g} s, "
                            f"at least {least_cycles} needed")
    return cycles / (crossings[-1] - crossings[0])


def peak_to_peak(time, values, start, stop):
    points = window(time, values, start, stop)
    if not points:
        raise WaveformError(f"no points from {start:g} s to {stop:g} s")
    levels = [v for _, v in points]
    return max(levels) - min(levels)


def mean(time, values, start, stop):
    """Time average by the trapezoid rule."""
    points = window(time, values, start, stop)
    if len(points) < 2:
        raise WaveformError(f"fewer than two points from {start:g} s to {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])

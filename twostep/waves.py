# ============================================================================
# waves.py   reading ngspice wrdata files
# ============================================================================

import math
from bisect import bisect_left

from twostep.codes import MeasurementError


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (times, values)}, in the order the vectors were written."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasurementError(f"{path} holds no samples")
    if rows[0] and not _is_number(rows[0][0]):
        rows = rows[1:]
    width = 2 * len(names)
    times, columns = [], [[] for _ in names]
    for number, row in enumerate(rows, 1):
        if len(row) != width or not all(map(_is_number, row)):
            raise MeasurementError(f"{path} line {number}: {len(row)} fields where {width} numbers were expected")
        values = [float(word) for word in row]
        times.append(values[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: (times, column) for name, column in zip(names, columns)}


def value_at(times, values, when):
    """Linear interpolation of one waveform at time when."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasurementError(f"time {when:.4g} s is outside the simulated {times[0] if times else 0:.4g} to {times[-1] if times else 0:.4g} s")
    index = bisect_left(times, when)
    if times[index] == when or index == 0:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def falling_crossings(times, values, level):
    """Times at which a waveform falls through level, interpolated."""
    return _crossings(times, values, level, falling=True)


def rising_crossings(times, values, level):
    """Times at which a waveform rises through level, interpolated."""
    return _crossings(times, values, level, falling=False)


def _crossings(times, values, level, falling):
    sign = 1 if falling else -1
    found = []
    for index in range(1, len(times)):
        before, after = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before >= 0 > after:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def first_between(instants, start, stop, what):
    """The first instant within [start, stop); none there is an error."""
    for when in instants:
        if start <= when < stop:
            return when
    raise MeasurementError(f"no {what} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")


def time_average(times, values, start, stop):
    """Mean of a waveform from start to stop, trapezoidal between its samples."""
    if not stop > start:
        raise MeasurementError(f"averaging window {start:.4g} to {stop:.4g} s is empty")
    points = [(start, value_at(times, values, start))]
    points += [(when, value) for when, value in zip(times, values) if start < when < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)

"""Reading ngspice wrdata tables and finding events in them, for the bench posts."""

import os
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path


class WaveError(Exception):
    pass


class Waves:
    """Columns of one wrdata table written with wr_singlescale and wr_vecnames.

    The first column is the scale: time for a transient, the swept source for a DC sweep.
    """

    def __init__(self, names, columns):
        self.names = names
        self.columns = dict(zip(names, columns))
        self.time = columns[0]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"no column {name} in the table")
        return self.columns[key]

    def at(self, name, t):
        return value_at(self.time, self[name], t)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds too few lines")
    names = [name.lower() for name in lines[0].split()]
    if names[0] not in ("time", "v-sweep"):
        raise WaveError(f"{path} does not start with a time or sweep column")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise WaveError(f"{path} line {number} is not numeric") from None
    time = columns[0]
    if any(b < a for a, b in zip(time, time[1:])):
        raise WaveError(f"{path} has its scale running backwards")
    return Waves(names, columns)


ROUNDING = 1e-15


def value_at(time, values, t):
    if time[0] - ROUNDING <= t < time[0]:
        t = time[0]
    elif time[-1] < t <= time[-1] + ROUNDING:
        t = time[-1]
    if not time[0] <= t <= time[-1]:
        raise WaveError(f"t = {t:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    i = bisect_left(time, t)
    if time[i] == t or i == 0:
        return values[i]
    t0, t1 = time[i - 1], time[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def crossings(time, values, level, start=None, stop=None, direction=0):
    """Times where values cross level within [start, stop]; direction 1 rising, -1 falling, 0 both."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    found = []
    first = max(bisect_left(time, start), 1)
    for i in range(first, len(time)):
        if time[i - 1] > stop:
            break
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b and direction >= 0) or (a > 0 >= b and direction <= 0):
            if a == b:
                continue
            t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
            if start <= t <= stop:
                found.append(t)
    return found


def window(time, values, start, stop):
    """Values within [start, stop], the interpolated end points included."""
    inside = values[bisect_left(time, start):bisect_right(time, stop)]
    return [*inside, value_at(time, values, start), value_at(time, values, stop)]


def minimum(time, values, start, stop):
    """Least value within [start, stop], the interpolated end points included."""
    return min(window(time, values, start, stop))


def maximum(time, values, start, stop):
    """Greatest value within [start, stop], the interpolated end points included."""
    return max(window(time, values, start, stop))


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise WaveError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD is {text!r}, not a number") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(compute):
    """Runs a post: compute() returns figures, printed as name = number; any WaveError fails."""
    try:
        figures = compute()
    except WaveError as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule on the simulated points."""
    if not stop > start:
        raise WaveError("an average needs stop after start")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)

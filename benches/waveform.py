"""Reading and measuring ngspice wrdata tables, shared by the benches' post scripts."""

import bisect
import math

# a wordline counts as up from this share of VDD
WORDLINE_HIGH = 0.9


class BenchError(Exception):
    pass


def plain(name):
    """Vector name without v() or i(), since let vectors are written bare."""
    name = name.lower()
    for prefix in ("v(", "i("):
        if name.startswith(prefix) and name.endswith(")"):
            return name[2:-1]
    return name


def load(path, columns):
    """Columns of a wr_singlescale, wr_vecnames table, by plain name; any fault raises."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [plain(name) for name in lines[0].split()]
    if header != columns:
        raise BenchError(f"{path}: header is {' '.join(header)}, expected {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise BenchError(f"{path} line {number}: {len(fields)} columns, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number}: NaN or infinite value")
        if rows and values[0] < rows[-1][0]:
            raise BenchError(f"{path} line {number}: time goes backwards")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} data rows, need at least 2")
    return {name: [row[index] for row in rows] for index, name in enumerate(columns)}


def value_at(time, values, when):
    index = bisect.bisect_left(time, when)
    if index == 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def crossings(time, values, level, direction, start=-math.inf, end=math.inf):
    """Interpolated times in (start, end] where values pass level; direction +1, -1 or 0 for both."""
    found = []
    first = max(bisect.bisect_right(time, start), 1)
    last = min(bisect.bisect_left(time, end) + 1, len(time))
    for index in range(first, last):
        v0, v1 = values[index - 1], values[index]
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (rising and direction >= 0) or (falling and direction <= 0):
            t0, t1 = time[index - 1], time[index]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start < when <= end:
                found.append(when)
    return found


def first_crossing(time, values, level, direction, start, end):
    found = crossings(time, values, level, direction, start, end)
    return found[0] if found else None


def integral(time, values, start, end):
    points = [(start, value_at(time, values, start))]
    for index in range(bisect.bisect_right(time, start), bisect.bisect_left(time, end)):
        points.append((time[index], values[index]))
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def highest(time, values, start, end):
    """Highest value over [start, end], the interpolated ends included."""
    inside = values[bisect.bisect_left(time, start):bisect.bisect_right(time, end)]
    ends = max(value_at(time, values, start), value_at(time, values, end))
    return max(ends, max(inside)) if len(inside) else ends


def wordline_after_sense(time, wordline, sense, start, end, vdd):
    """Seconds from SAE at sense to the wordline's next fall through 0.9 VDD, in the read [start, end].

    Below 0.9 VDD at SAE, the figure is minus the time since the wordline last
    fell through it or, if it has not been up yet, minus the time until it
    rises through it. None if the wordline never reaches 0.9 VDD in the read.
    """
    level = WORDLINE_HIGH * vdd
    if highest(time, wordline, start, end) < level:
        return None
    if value_at(time, wordline, sense) > level:
        fall = first_crossing(time, wordline, level, -1, sense, end)
        if fall is None:
            raise BenchError(f"the wordline is still above {WORDLINE_HIGH:g} VDD at the next clock edge")
        return fall - sense
    falls = crossings(time, wordline, level, -1, start, sense)
    if falls:
        return falls[-1] - sense
    rises = [when for when in crossings(time, wordline, level, +1, start, end) if when >= sense]
    if not rises:
        raise BenchError(f"the wordline touches {WORDLINE_HIGH:g} VDD without crossing it")
    return sense - rises[0]

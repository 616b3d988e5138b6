"""Reading and measuring ngspice wrdata tables, shared by the benches' post scripts."""

import bisect
import math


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
    for index in range(max(bisect.bisect_right(time, start), 1), len(time)):
        v0, v1 = values[index - 1], values[index]
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (rising and direction >= 0) or (falling and direction <= 0):
            t0, t1 = time[index - 1], time[index]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if when > end:
                break
            if when > start:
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

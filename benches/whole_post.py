#!/usr/bin/env python3
"""Per-read figures of the whole bench from its wrdata table."""

import bisect
import math
import os
import sys

BITS = 8
COLUMNS = (
    ["time", "v(clk)"]
    + [f"v(q{bit})" for bit in range(BITS)]
    + ["v(sae)"]
    + [name for bit in range(BITS) for name in (f"v(sbl{bit})", f"v(sblb{bit})")]
    + ["v(test_read)", "v(finished)", "v(pass)", "v(done)", "v(fail)"]
    + ["v(trim0)", "v(trim1)", "v(trim2)", "i(vmacro)"]
)
TEST_READS = 16


class BenchError(Exception):
    pass


def plain(name):
    """Node name without v(), since vectors made with let are written bare (sae, not v(sae))."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def load(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}")

    if not lines:
        raise BenchError(f"{path} is empty")
    header = [plain(name) for name in lines[0].split()]
    header = ["i(vmacro)" if name == "vmacro#branch" else name for name in header]
    if header != [plain(name) for name in COLUMNS]:
        raise BenchError(f"{path}: header has {len(header)} names, expected {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise BenchError(f"{path} line {number}: {len(fields)} columns, expected {len(COLUMNS)}")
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

    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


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


def segment_range(time, start, end):
    first = max(bisect.bisect_right(time, start), 1)
    last = min(bisect.bisect_left(time, end) + 1, len(time))
    return range(first, last)


def crossings(time, values, level, direction, start=-math.inf, end=math.inf):
    """Interpolated times in (start, end] where values pass level; direction +1, -1 or 0 for both."""
    found = []
    for index in segment_range(time, start, end):
        v0, v1 = values[index - 1], values[index]
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (rising and direction >= 0) or (falling and direction <= 0):
            t0, t1 = time[index - 1], time[index]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start < when <= end:
                found.append(when)
    return found


def integral(time, values, start, end):
    points = [(start, value_at(time, values, start))]
    for index in range(bisect.bisect_right(time, start), bisect.bisect_left(time, end)):
        points.append((time[index], values[index]))
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def lowest(time, values, start, end):
    inside = values[bisect.bisect_left(time, start):bisect.bisect_right(time, end)]
    return min([value_at(time, values, start), value_at(time, values, end)] + inside)


def measure(data, vdd):
    time = data["time"]
    half = vdd / 2
    figures = []
    problems = []

    # The 0 V source may sit either way round in the deck, so we take the
    # sign of the net charge over the whole record (the macro only draws)
    # as its orientation and report the charge drawn as positive.
    supply = data["i(vmacro)"]
    orientation = -1.0 if integral(time, supply, time[0], time[-1]) < 0 else 1.0

    clock_rises = crossings(time, data["v(clk)"], half, +1)
    period = clock_rises[-1] - clock_rises[-2] if len(clock_rises) >= 2 else math.inf
    sense_nodes = [f"v({side}{bit})" for bit in range(BITS) for side in ("sbl", "sblb")]

    reads = 0
    for index, start in enumerate(clock_rises):
        if value_at(time, data["v(test_read)"], start) <= half:
            continue
        reads += 1
        if index + 1 < len(clock_rises):
            end = clock_rises[index + 1]
        else:
            end = min(start + period, time[-1])

        # access to the last Q to settle
        latest = start
        missing = []
        for bit in range(BITS):
            found = crossings(time, data[f"v(q{bit})"], half, 0, start, end)
            if found:
                latest = max(latest, found[-1])
            else:
                missing.append(bit)
                problems.append(f"test read {reads} at {start * 1e9:.3f} ns: Q{bit} does not cross VDD/2")
        if not missing:
            figures.append(("access_ns", (latest - start) * 1e9, 4))

        # split at sense enable
        sense = crossings(time, data["v(sae)"], half, +1, start, end)
        if sense:
            for bit in range(BITS):
                true_side = value_at(time, data[f"v(sbl{bit})"], sense[0])
                complement = value_at(time, data[f"v(sblb{bit})"], sense[0])
                figures.append(("split_mv", abs(true_side - complement) * 1e3, 2))
        else:
            problems.append(f"test read {reads} at {start * 1e9:.3f} ns: SAE does not rise")

        charge = orientation * integral(time, supply, start, end)
        figures.append(("read_energy_pj", vdd * charge * 1e12, 4))

        swing = max(vdd - lowest(time, data[node], start, end) for node in sense_nodes)
        figures.append(("swing_mv", swing * 1e3, 2))

    final = {name: data[name][-1] > half for name in COLUMNS[1:-1]}
    code = sum(1 << bit for bit in range(3) if final[f"v(trim{bit})"])
    if reads != TEST_READS:
        problems.append(f"{reads} test reads, expected {TEST_READS}")
    if not (final["v(pass)"] and final["v(finished)"]):
        problems.append("pass or finished low at the end")
    if final["v(fail)"]:
        problems.append("fail high at the end")

    figures.append(("code", code, 0))
    figures.append(("test_reads", reads, 0))
    figures.append(("pass", 0 if problems else 1, 0))
    return figures, problems


def main(argv):
    if len(argv) > 2:
        print("usage: whole_post.py [whole.dat]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "whole.dat")

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("whole_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        data = load(path)
    except BenchError as error:
        print(f"whole_post: {error}", file=sys.stderr)
        return 1

    figures, problems = measure(data, vdd)
    for name, value, decimals in figures:
        print(f"{name} = {value:.{decimals}f}")
    for problem in problems:
        print(f"whole_post: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Per-read figures and the trim search's map of the whole bench, from its wrdata table."""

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
    + ["v(read)"] + [f"v(word{bit})" for bit in range(BITS)]
    + ["v(test_read)", "v(finished)", "v(pass)", "v(done)", "v(fail)"]
    + ["v(trim0)", "v(trim1)", "v(trim2)", "i(vmacro)"]
)
TEST_READS = 16
HIGHEST_CODE = 7

# Q is judged this long before the next rising clock edge, and a level must
# lie within a fifth of the supply from its rail.
SAMPLE_LEAD = 0.1e-9
RAIL_BAND = 0.2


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


def logic(value, vdd):
    """1 or 0 for a level near a rail, None in between."""
    if value >= (1 - RAIL_BAND) * vdd:
        return 1
    if value <= RAIL_BAND * vdd:
        return 0
    return None


class Reader:
    """Logic levels of the table's nodes, with every undefined level kept as a problem."""

    def __init__(self, data, vdd, problems):
        self.data = data
        self.vdd = vdd
        self.problems = problems

    def bit(self, name, when, what):
        value = value_at(self.data["time"], self.data[name], when)
        level = logic(value, self.vdd)
        if level is None:
            self.problems.append(f"{what}: {plain(name)} at {value:.3f} V, neither low nor high")
            return 0
        return level

    def word(self, prefix, when, what, bits=BITS):
        return sum(self.bit(f"v({prefix}{bit})", when, what) << bit for bit in range(bits))


def measure(data, vdd):
    time = data["time"]
    half = vdd / 2
    figures = []
    problems = []
    reader = Reader(data, vdd, problems)

    # The 0 V source may sit either way round in the deck, so we take the
    # sign of the net charge over the whole record (the macro only draws)
    # as its orientation and report the charge drawn as positive.
    supply = data["i(vmacro)"]
    orientation = -1.0 if integral(time, supply, time[0], time[-1]) < 0 else 1.0

    clock_rises = crossings(time, data["v(clk)"], half, +1)
    sense_nodes = [f"v({side}{bit})" for bit in range(BITS) for side in ("sbl", "sblb")]

    test_reads = 0
    searched = {}
    held_word = None
    for index, start in enumerate(clock_rises):
        where = f"read at {start * 1e9:.3f} ns"
        read = reader.bit("v(read)", start, where)
        test = reader.bit("v(test_read)", start, where)
        if not (read or test):
            continue
        search = not reader.bit("v(done)", start, where)
        if test != (read and not search):
            problems.append(f"{where}: read {read}, done {int(not search)} and test_read {test} disagree")
        if test:
            test_reads += 1
            where = f"test read {test_reads} at {start * 1e9:.3f} ns"
        if index + 1 >= len(clock_rises):
            problems.append(f"{where}: the record ends before the next rising clock edge")
            continue
        end = clock_rises[index + 1]
        sample = end - SAMPLE_LEAD

        expected = reader.word("word", start, where)
        before = reader.word("q", start, where)
        after = reader.word("q", sample, where)
        if held_word is not None and before != held_word:
            problems.append(f"{where}: Q is {before:02X}, not the {held_word:02X} of the last read")
        held_word = after

        # a search read that misses is the search's business, not a failure
        if search:
            code = reader.word("trim", start, where, bits=3)
            searched.setdefault(code, []).append(after == expected)
            continue
        if after != expected:
            problems.append(f"{where}: Q ends at {after:02X}, expected {expected:02X}")

        # access to the last changing Q
        latest = None
        for bit in range(BITS):
            if (before ^ expected) >> bit & 1:
                found = crossings(time, data[f"v(q{bit})"], half, 0, start, sample)
                if not found:
                    problems.append(f"{where}: Q{bit} does not cross VDD/2")
                    latest = math.nan
                elif latest is None or found[-1] > latest:
                    latest = found[-1]
        if latest is not None and not math.isnan(latest):
            figures.append(("access_ns", (latest - start) * 1e9, 4))

        # Split signed by the expected bit. In sense_amp, SBL above SBLB lets
        # DA and then OA fall first, OA2 low sets L high, and Q follows L
        # through two inverters, so SBL above SBLB reads as Q = 1.
        sense = crossings(time, data["v(sae)"], half, +1, start, end)
        if sense:
            for bit in range(BITS):
                true_side = value_at(time, data[f"v(sbl{bit})"], sense[0])
                complement = value_at(time, data[f"v(sblb{bit})"], sense[0])
                split = true_side - complement if expected >> bit & 1 else complement - true_side
                figures.append(("split_mv", split * 1e3, 2))
                if split <= 0:
                    problems.append(f"{where}: bit {bit} splits {split * 1e3:.1f} mV, the wrong way")
        else:
            problems.append(f"{where}: SAE does not rise")

        charge = orientation * integral(time, supply, start, end)
        figures.append(("read_energy_pj", vdd * charge * 1e12, 4))

        swing = max(vdd - lowest(time, data[node], start, end) for node in sense_nodes)
        figures.append(("swing_mv", swing * 1e3, 2))

    # Highest sense input above VDD from the first clock edge on, through
    # writes and idle cycles as well as reads, since the sense inputs float
    # whenever the read mux is off.
    if clock_rises:
        settled = bisect.bisect_left(time, clock_rises[0])
        highest = max(max(data[node][settled:]) for node in sense_nodes)
        figures.append(("sense_over_vdd_mv", (highest - vdd) * 1e3, 1))
    else:
        problems.append("CLK never rises through VDD/2")

    # search map: a code passes when both of its reads return their words
    first_pass = -1
    for code in sorted(searched):
        passed = len(searched[code]) == 2 and all(searched[code])
        if len(searched[code]) != 2:
            problems.append(f"code {code} was read {len(searched[code])} times, not 2")
        figures.append((f"search_code{code}", int(passed), 0))
        if passed and first_pass < 0:
            first_pass = code
    if sorted(searched) != list(range(len(searched))):
        problems.append(f"the search tried codes {sorted(searched)}, not 0 upward")
    if first_pass < 0:
        problems.append("no searched code reads both words")

    end = time[-1]
    code = reader.word("trim", end, "end of record", bits=3)
    wanted = min(first_pass + 1, HIGHEST_CODE) if first_pass >= 0 else HIGHEST_CODE
    if code != wanted:
        problems.append(f"code {code} held, but the search map gives {wanted}")
    if test_reads != TEST_READS:
        problems.append(f"{test_reads} test reads, expected {TEST_READS}")
    if not (reader.bit("v(pass)", end, "end of record") and reader.bit("v(finished)", end, "end of record")):
        problems.append("pass or finished low at the end")
    if reader.bit("v(fail)", end, "end of record"):
        problems.append("fail high at the end")

    figures.append(("first_pass_code", first_pass, 0))
    figures.append(("code", code, 0))
    figures.append(("test_reads", test_reads, 0))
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

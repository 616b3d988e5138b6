#!/usr/bin/env python3
"""Per-read figures and the trim search's map of the whole bench, from its wrdata table and its log."""

import argparse
import bisect
import math
import os
import re
import sys
from array import array

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import BenchError, WORDLINE_HIGH, highest, wordline_after_sense  # noqa: E402

BITS = 8
ROWS = 16
BITLINE_COLUMNS = 2 * BITS
ADDRESS_BITS = 5
COLUMNS = (
    ["time", "v(clk)"]
    + [f"v(q{bit})" for bit in range(BITS)]
    + ["v(sae)"]
    + [name for bit in range(BITS) for name in (f"v(sbl{bit})", f"v(sblb{bit})")]
    + ["v(read)"] + [f"v(word{bit})" for bit in range(BITS)]
    + ["v(test_read)", "v(finished)", "v(pass)", "v(done)", "v(fail)"]
    + ["v(trim0)", "v(trim1)", "v(trim2)", "i(vmacro)"]
    + [name for column in range(BITLINE_COLUMNS) for name in (f"v(bl{column})", f"v(blb{column})")]
    + ["v(rbl)", "v(we)", "v(ce)"] + [f"v(a{bit})" for bit in range(ADDRESS_BITS)]
    + [f"v(wl{row})" for row in range(ROWS)]
)
HIGHEST_CODE = 7
ALL_BITS = (1 << BITS) - 1

# Q is judged this long before the next rising clock edge, and a level must
# lie within a fifth of the supply from its rail.
SAMPLE_LEAD = 0.1e-9
RAIL_BAND = 0.2

SEQUENCE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                        "tests", "cases", "test_sequence.svh")
PARAMETER = re.compile(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;")
STEP = re.compile(r"\d+'d(\d+)\s*:\s*test_step\s*=\s*"
                  r"\{\s*1'b([01])\s*,\s*1'b[01]\s*,\s*4'd\d+\s*,\s*8'h[0-9a-fA-F]{1,2}\s*\}\s*;")

# ngspice's rusage all lines, by the figure each gives
USAGE = {
    "time_points": ("Accepted timepoints", int, 0),
    "rejected_points": ("Rejected timepoints", int, 0),
    "cpu_s": ("Total analysis time (seconds)", float, 2),
}


def plain(name):
    """Node name without v(), since vectors made with let are written bare (sae, not v(sae))."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def load(path):
    """Columns of the table by name. The rows go straight into arrays, since the table is large."""
    names = [plain(name) for name in COLUMNS]
    columns = [array("d") for _ in COLUMNS]
    try:
        with open(path) as handle:
            first = handle.readline()
            if not first:
                raise BenchError(f"{path} is empty")
            header = [plain(name) for name in first.split()]
            header = ["i(vmacro)" if name == "vmacro#branch" else name for name in header]
            if header != names:
                missing = [name for name in names if name not in header]
                raise BenchError(f"{path}: header has {len(header)} names"
                                 + (f", lacking {' '.join(missing)}" if missing else "")
                                 + f", expected {' '.join(COLUMNS)}")

            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(COLUMNS):
                    raise BenchError(f"{path} line {number}: {len(fields)} columns, expected {len(COLUMNS)}")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise BenchError(f"{path} line {number}: not a number")
                if not all(math.isfinite(value) for value in values):
                    raise BenchError(f"{path} line {number}: NaN or infinite value")
                if columns[0] and values[0] < columns[0][-1]:
                    raise BenchError(f"{path} line {number}: time goes backwards")
                for column, value in zip(columns, values):
                    column.append(value)
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}")

    if len(columns[0]) < 2:
        raise BenchError(f"{path}: {len(columns[0])} data rows, need at least 2")
    return dict(zip(COLUMNS, columns))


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
    ends = min(value_at(time, values, start), value_at(time, values, end))
    return min(ends, min(inside)) if inside else ends


def logic(value, vdd):
    """1 or 0 for a level near a rail, None in between."""
    if value >= (1 - RAIL_BAND) * vdd:
        return 1
    if value <= RAIL_BAND * vdd:
        return 0
    return None


def signed_split(time, data, true_node, complement_node, when, one):
    """True side minus complement at when, positive when it points to the expected bit."""
    split = value_at(time, data[true_node], when) - value_at(time, data[complement_node], when)
    return split if one else -split


def mean(values):
    return sum(values) / len(values)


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


class Operation:
    """An access on the macro pins at one rising clock edge."""

    def __init__(self, write, address):
        self.write = write
        self.address = address


def operations(reader, clock_rises):
    """The access at each rising clock edge, None where CE is low."""
    found = []
    for start in clock_rises:
        where = f"edge at {start * 1e9:.3f} ns"
        if not reader.bit("v(ce)", start, where):
            found.append(None)
            continue
        found.append(Operation(bool(reader.bit("v(we)", start, where)),
                               reader.word("a", start, where, bits=ADDRESS_BITS)))
    return found


def neighbour(accesses, index, step):
    """The nearest access before (step -1) or after (step +1) edge index, or None."""
    index += step
    while 0 <= index < len(accesses):
        if accesses[index] is not None:
            return accesses[index]
        index += step
    return None


def text_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}")


def sequence_reads(path):
    """Number of test reads in the sequencer's step list, which must agree with its TEST_READS."""
    lines = text_lines(path)

    parameters = {}
    writes = {}
    for number, line in enumerate(lines, start=1):
        code = line.split("//", 1)[0].strip()
        found = PARAMETER.fullmatch(code)
        if found:
            if found[1] in parameters:
                raise BenchError(f"{path} line {number}: {found[1]} is set twice")
            parameters[found[1]] = int(found[2])
        elif re.search(r"\btest_step\s*=", code):
            step = STEP.fullmatch(code)
            if not step:
                raise BenchError(f"{path} line {number}: cannot read the step '{code}'")
            index = int(step[1])
            if index in writes:
                raise BenchError(f"{path} line {number}: step {index} is listed twice")
            writes[index] = step[2] == "1"

    for name in ("TEST_STEPS", "TEST_READS"):
        if name not in parameters:
            raise BenchError(f"{path} has no localparam {name}")
    if sorted(writes) != list(range(len(writes))):
        raise BenchError(f"{path}: the steps are not numbered from 0 without gaps")
    if len(writes) != parameters["TEST_STEPS"]:
        raise BenchError(f"{path} lists {len(writes)} steps, but TEST_STEPS is {parameters['TEST_STEPS']}")
    reads = sum(1 for write in writes.values() if not write)
    if reads != parameters["TEST_READS"]:
        raise BenchError(f"{path} lists {reads} reads, but TEST_READS is {parameters['TEST_READS']}")
    return reads


def run_usage(path):
    """Time points and CPU time from the rusage lines in the deck's log."""
    lines = text_lines(path)

    usage = {}
    for name, (label, kind, _) in USAGE.items():
        values = [line.split("=", 1)[1].strip() for line in lines
                  if "=" in line and line.split("=", 1)[0].strip() == label]
        if len(values) != 1:
            raise BenchError(f"{path} has {len(values)} '{label}' lines, expected 1 from rusage all")
        try:
            value = kind(values[0])
        except ValueError:
            raise BenchError(f"{path}: '{label} = {values[0]}' is not a number")
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"{path}: '{label} = {values[0]}' is out of range")
        usage[name] = value
    return usage


def measure(data, vdd, expected_reads):
    time = data["time"]
    half = vdd / 2
    figures = []
    problems = []
    notes = []
    reader = Reader(data, vdd, problems)

    # The 0 V source may sit either way round in the deck, so we take the
    # sign of the net charge over the whole record (the macro only draws)
    # as its orientation and report the charge drawn as positive.
    supply = data["i(vmacro)"]
    orientation = -1.0 if integral(time, supply, time[0], time[-1]) < 0 else 1.0

    clock_rises = crossings(time, data["v(clk)"], half, +1)
    sense_nodes = [f"v({side}{bit})" for bit in range(BITS) for side in ("sbl", "sblb")]
    bitline_nodes = [f"v({side}{column})" for column in range(BITLINE_COLUMNS) for side in ("bl", "blb")]
    accesses = operations(reader, clock_rises)

    test_reads = 0
    energy_reads = 0
    searched = {}
    held_word = None
    sense_splits = []
    bitline_splits = []
    by_column = {(column, one): ([], []) for column in range(BITLINE_COLUMNS) for one in (0, 1)}
    for index, start in enumerate(clock_rises):
        edge = f"edge at {start * 1e9:.3f} ns"
        read = reader.bit("v(read)", start, edge)
        access = accesses[index]
        pins_read = int(access is not None and not access.write)
        if read != pins_read:
            problems.append(f"{edge}: the read flag is {read}, but CE and WE on the pins give {pins_read}")

        # write energy of the test writes that a read follows
        if access is not None and access.write and reader.bit("v(done)", start, edge):
            following = neighbour(accesses, index, +1)
            if following is not None and not following.write:
                charge = orientation * integral(time, supply, start, clock_rises[index + 1])
                figures.append(("write_energy_pj", vdd * charge * 1e12, 4))

        where = f"read at {start * 1e9:.3f} ns"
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
        sense = crossings(time, data["v(sae)"], half, +1, start, end)
        code = reader.word("trim", start, where, bits=3) if search else None

        # The addressed row's wordline at its far end. Code 0 may fire SAE
        # before the wordline is up, so its search reads give no time.
        if access is not None and not access.write:
            row = access.address % ROWS
            wordline = data[f"v(wl{row})"]
            figures.append(("wl_peak_pct", highest(time, wordline, start, end) / vdd * 100, 2))
            if code != 0 and sense:
                try:
                    after = wordline_after_sense(time, wordline, sense[0], start, end, vdd)
                except BenchError as error:
                    problems.append(f"{where}: WL{row}: {error}")
                else:
                    if after is None:
                        problems.append(f"{where}: WL{row} never reaches {WORDLINE_HIGH:g} VDD")
                    else:
                        figures.append(("wl_after_sae_ps", after * 1e12, 1))
            elif code != 0 and search:
                problems.append(f"{where}: SAE does not rise, so WL{row} has no wl_after_sae_ps")

        expected = reader.word("word", start, where)
        before = reader.word("q", start, where)
        after = reader.word("q", sample, where)
        if held_word is not None and before != held_word:
            problems.append(f"{where}: Q is {before:02X}, not the {held_word:02X} of the last read")
        held_word = after

        # a search read that misses is the search's business, not a failure
        if search:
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

        # Splits at the sense inputs and on the read column's bitlines, signed
        # by the expected bit. In sense_amp, SBL above SBLB lets DA and then
        # OA fall first, OA2 low sets L high, and Q follows L through two
        # inverters, so SBL above SBLB, and BL above BLB, read as Q = 1.
        if sense:
            select = reader.bit("v(a4)", start, where)
            at_sense, at_bitline = [], []
            for bit in range(BITS):
                one = expected >> bit & 1
                column = 2 * bit + select
                split = signed_split(time, data, f"v(sbl{bit})", f"v(sblb{bit})", sense[0], one)
                across = signed_split(time, data, f"v(bl{column})", f"v(blb{column})", sense[0], one)
                if split <= 0:
                    problems.append(f"{where}: bit {bit} splits {split * 1e3:.1f} mV at the sense inputs, "
                                    "the wrong way")
                if across <= 0:
                    problems.append(f"{where}: bit {bit} splits {across * 1e3:.1f} mV on column {column}'s "
                                    "bitlines, the wrong way")
                at_sense.append(split)
                at_bitline.append(across)
                by_column[column, one][0].append(split)
                by_column[column, one][1].append(across)
            figures += [("split_mv", split * 1e3, 2) for split in at_sense + at_bitline]
            sense_splits += at_sense
            bitline_splits += at_bitline
        else:
            problems.append(f"{where}: SAE does not rise")

        # Energy is judged only on a read that another read follows, from a
        # new address and turning every Q, so that each judged cycle does the
        # same work.
        previous = neighbour(accesses, index, -1)
        following = neighbour(accesses, index, +1)
        if (following is not None and not following.write and previous is not None and access is not None
                and previous.address != access.address and before ^ expected == ALL_BITS):
            charge = orientation * integral(time, supply, start, end)
            figures.append(("read_energy_pj", vdd * charge * 1e12, 4))
            energy_reads += 1

        swing = max(vdd - lowest(time, data[node], start, end) for node in sense_nodes)
        figures.append(("swing_mv", swing * 1e3, 2))

    figures.append(("energy_reads", energy_reads, 0))
    if not energy_reads:
        notes.append("no test read is followed by a read, comes from a new address and turns every Q, "
                     "so read_energy_pj has no value")

    for name, splits in (("sense_split", sense_splits), ("bitline_split", bitline_splits)):
        if splits:
            figures.append((f"{name}_min_mv", min(splits) * 1e3, 2))
            figures.append((f"{name}_max_mv", max(splits) * 1e3, 2))
        elif test_reads:
            problems.append(f"no test read gave a split, so {name}_min_mv has no value")

    # Mean split of each column's reads of 0 and of 1. A column with reads of
    # only one kind has no gap and is left out of the largest gap.
    gaps = ([], [])
    for column in range(BITLINE_COLUMNS):
        for node, (prefix, gap) in enumerate((("split", gaps[0]), ("bitline", gaps[1]))):
            zeros, ones = by_column[column, 0][node], by_column[column, 1][node]
            if zeros:
                figures.append((f"{prefix}_zero_mean_c{column}_mv", mean(zeros) * 1e3, 2))
            if ones:
                figures.append((f"{prefix}_one_mean_c{column}_mv", mean(ones) * 1e3, 2))
            if zeros and ones:
                gap.append(abs(mean(zeros) - mean(ones)))
    for name, gap in (("split_gap_mv", gaps[0]), ("bitline_split_gap_mv", gaps[1])):
        if gap:
            figures.append((name, max(gap) * 1e3, 2))
        elif test_reads:
            problems.append(f"no column has test reads of both 0 and 1, so {name} has no value")

    # Rails from the first clock edge on, through writes and idle cycles as
    # well as reads, since the sense inputs float whenever the read mux is off.
    if clock_rises:
        settled = bisect.bisect_left(time, clock_rises[0])

        def highest_of(nodes):
            return max(max(data[node][settled:]) for node in nodes)

        def lowest_of(nodes):
            return min(min(data[node][settled:]) for node in nodes)

        figures += [
            ("bitline_over_vdd_mv", (highest_of(bitline_nodes) - vdd) * 1e3, 1),
            ("sense_over_vdd_mv", (highest_of(sense_nodes) - vdd) * 1e3, 1),
            ("rbl_over_vdd_mv", (highest_of(["v(rbl)"]) - vdd) * 1e3, 1),
            ("bitline_low_mv", lowest_of(bitline_nodes) * 1e3, 1),
            ("sense_low_mv", lowest_of(sense_nodes) * 1e3, 1),
            ("rbl_low_mv", lowest_of(["v(rbl)"]) * 1e3, 1),
            ("clk_high_mv", (highest_of(["v(clk)"]) - vdd) * 1e3, 1),
            ("clk_low_mv", lowest_of(["v(clk)"]) * 1e3, 1),
        ]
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
    if test_reads != expected_reads:
        problems.append(f"{test_reads} test reads, but the sequence has {expected_reads}")
    if not (reader.bit("v(pass)", end, "end of record") and reader.bit("v(finished)", end, "end of record")):
        problems.append("pass or finished low at the end")
    if reader.bit("v(fail)", end, "end of record"):
        problems.append("fail high at the end")

    figures.append(("first_pass_code", first_pass, 0))
    figures.append(("code", code, 0))
    figures.append(("test_reads", test_reads, 0))
    figures.append(("pass", 0 if problems else 1, 0))
    return figures, problems, notes


def main(argv):
    parser = argparse.ArgumentParser(prog="whole_post.py")
    parser.add_argument("--sequence", default=SEQUENCE, help="the sequencer's step list")
    parser.add_argument("table", nargs="?", help="whole.dat, by default in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv[1:])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments.table or os.path.join(folder, "whole.dat")

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("whole_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        expected_reads = sequence_reads(arguments.sequence)
        usage = run_usage(os.path.join(folder, "run.log"))
        data = load(path)
    except BenchError as error:
        print(f"whole_post: {error}", file=sys.stderr)
        return 1

    figures, problems, notes = measure(data, vdd, expected_reads)
    figures += [(name, usage[name], decimals) for name, (_, _, decimals) in USAGE.items()]
    for name, value, decimals in figures:
        print(f"{name} = {value:.{decimals}f}")
    for message in notes + problems:
        print(f"whole_post: {message}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

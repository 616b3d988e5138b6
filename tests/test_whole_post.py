"""Tests of benches/whole_post.py on synthetic whole.dat tables."""

import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "whole_post.py"
sys.path.insert(0, str(ROOT / "benches"))
import whole_post  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
EDGE = 50e-12
FIRST_RISE = 10e-9
CHECKERBOARD = [0xFF if read % 2 == 0 else 0x00 for read in range(16)]
SEQUENCE = ROOT / "tests" / "cases" / "test_sequence.svh"
# a run.log's rusage lines, among others of the same form
USAGE_LOG = """No. of Data Rows : 13542
Total elapsed time (seconds) = 2701.340
Total iterations = 61211
Transient iterations = 61190
Transient timepoints = 13962
Accepted timepoints = 13542
Rejected timepoints = 420
Total analysis time (seconds) = 2688.52
Transient analysis time = 2688.11
"""


def ramp(points, when, before, after, width=EDGE):
    """Adds a linear edge centred on when, so the VDD/2 crossing is exact."""
    points.append((when - width / 2, before))
    points.append((when + width / 2, after))


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def search_reads(codes):
    """Both reads of each code, given as code: (high read passes, low read passes)."""
    reads = []
    for code, (high_ok, low_ok) in codes.items():
        reads.append({"kind": "search", "word": 0xFF, "address": 15, "code": code,
                      "result": 0xFF if high_ok else 0xEF})
        reads.append({"kind": "search", "word": 0x00, "address": 0, "code": code,
                      "result": 0x00 if low_ok else 0x10})
    return reads


def read_address(read):
    """Row read // 2, with A4 going 1, 0, 0, 1, so that the address changes on every read and each
    column of the checkerboard reads both 0 and 1."""
    return (1 - (read + 1) // 2 % 2) << 4 | (read // 2) % 16


def bench(test_words=CHECKERBOARD, test_ops=None, codes=None, held=None, q_delays=None, current=100e-6,
          current_pulses=(), split_drop=0.12, drops=None, bitline_drop=None, bitline_drops=None,
          other_drop=0.05, final_pass=True, final_finished=True, final_fail=False, edit=None):
    """Two writes, the search, one idle cycle, then one test access a cycle.

    The test accesses are test_ops, dicts of address and word with write set
    on writes, or else one read of each of test_words. edit(reads) may change
    any read: result (the word Q ends at), skip_q (bits that never move),
    glitch (bits that go to the word and come back 15 ns after CLK, after the
    controller has sampled Q), bounce (bits that reach the word, fall back and
    reach it again 0.7 ns later), flip (bits whose sense inputs split the
    wrong way), flip_bitline (the same on the bitlines), sense_drop and
    bitline_drop (the read's drop at SAE), sae_at (SAE's rise after CLK),
    no_sae, and the addressed row's wordline: wl_up and wl_down (its edges
    after CLK, 0.3 and 0.8 ns, so 0.9 VDD is passed 20 ps inside them) and
    wl_top (its height). The column that A4 does not select splits the wrong
    way by other_drop.
    """
    codes = {0: (True, True)} if codes is None else codes
    if held is None:
        passing = [code for code, (high_ok, low_ok) in codes.items() if high_ok and low_ok]
        held = min(passing[0] + 1, 7) if passing else 7
    q_delays = q_delays or [0.8e-9] * 8
    drops = drops or {}
    bitline_drop = split_drop if bitline_drop is None else bitline_drop
    bitline_drops = bitline_drops or {}
    if test_ops is None:
        test_ops = [{"word": word, "address": read_address(read)} for read, word in enumerate(test_words)]

    tests = [dict(op, kind="test_write" if op.get("write") else "test") for op in test_ops]
    reads = search_reads(codes) + [op for op in tests if not op.get("write")]
    for read in reads:
        read.setdefault("result", read["word"])
    if edit:
        edit(reads)
    search_count = 2 * len(codes)
    search_writes = [{"kind": "search_write", "write": True, "address": 15, "word": 0xFF},
                     {"kind": "search_write", "write": True, "address": 0, "word": 0x00}]
    cycles = search_writes + reads[:search_count] + [None] + tests
    done_cycle = 2 + search_count

    def is_read(op):
        return op is not None and not op.get("write")

    clock = [(0.0, 0.0)]
    for cycle in range(len(cycles) + 2):
        ramp(clock, rise(cycle), 0.0, VDD)
        ramp(clock, rise(cycle) + PERIOD / 2, VDD, 0.0)
    signals = {"v(clk)": clock}

    # flags, pins, word and code change on the falling edge that launches a cycle
    def launched(value_of):
        points = [(0.0, value_of(None, 0))]
        for cycle, op in enumerate(cycles + [None]):
            value = value_of(op, cycle)
            if value != points[-1][1]:
                ramp(points, rise(cycle) - PERIOD / 2 + 0.5e-9, points[-1][1], value)
        return points

    signals["v(read)"] = launched(lambda op, cycle: VDD if is_read(op) else 0.0)
    signals["v(test_read)"] = launched(lambda op, cycle: VDD if op and op["kind"] == "test" else 0.0)
    signals["v(done)"] = launched(lambda op, cycle: VDD if cycle >= done_cycle else 0.0)
    signals["v(ce)"] = launched(lambda op, cycle: VDD if op else 0.0)
    signals["v(we)"] = launched(lambda op, cycle: VDD if op and op.get("write") else 0.0)
    held_value = {}

    def held_bit(key, bit, read_only):
        def value(op, cycle):
            if op and (is_read(op) or not read_only):
                held_value[key] = op[key]
            return VDD if held_value[key] >> bit & 1 else 0.0
        return value

    for bit in range(8):
        held_value["word"] = 0
        signals[f"v(word{bit})"] = launched(held_bit("word", bit, True))
    for bit in range(5):
        held_value["address"] = 0
        signals[f"v(a{bit})"] = launched(held_bit("address", bit, False))
    for bit in range(3):
        signals[f"v(trim{bit})"] = launched(
            lambda op, cycle, bit=bit: VDD if (op["code"] if op and op["kind"] == "search"
                                               else held if cycle >= done_cycle else 0) >> bit & 1 else 0.0)

    # Q starts at 0x00 and moves on reads only
    for bit in range(8):
        points = [(0.0, 0.0)]
        level = 0
        for cycle, read in enumerate(cycles):
            if not is_read(read) or bit in read.get("skip_q", ()):
                continue
            start = rise(cycle)
            target = read["result"] >> bit & 1
            if bit in read.get("glitch", ()):
                ramp(points, start + q_delays[bit], level * VDD, (1 - level) * VDD)
                ramp(points, start + 15e-9, (1 - level) * VDD, level * VDD)
            elif bit in read.get("bounce", ()) and target != level:
                ramp(points, start + q_delays[bit], level * VDD, target * VDD)
                ramp(points, start + q_delays[bit] + 0.2e-9, target * VDD, level * VDD)
                ramp(points, start + q_delays[bit] + 0.7e-9, level * VDD, target * VDD)
                level = target
            elif target != level:
                ramp(points, start + q_delays[bit], level * VDD, target * VDD)
                level = target
        signals[f"v(q{bit})"] = points

    # SAE at 0.5 ns after CLK; the low side of a pair falls linearly from
    # 0.2 ns, so it has dropped its drop at SAE and twice that at 0.8 ns. The
    # replica bitline falls to VDD/2 by 0.6 ns.
    sae = [(0.0, 0.0)]
    sides = {f"v({side}{bit})": [(0.0, VDD)] for bit in range(8) for side in ("sbl", "sblb")}
    sides.update({f"v({side}{column})": [(0.0, VDD)] for column in range(16) for side in ("bl", "blb")})
    replica = [(0.0, VDD)]

    def fall(node, start, drop):
        sides[node] += [(start + 0.2e-9, VDD), (start + 0.8e-9, VDD - 2 * drop),
                        (start + 10.0e-9, VDD - 2 * drop), (start + 10.5e-9, VDD)]

    wordlines = {f"v(wl{row})": [(0.0, 0.0)] for row in range(16)}
    for cycle, read in enumerate(cycles):
        if not is_read(read):
            continue
        start = rise(cycle)
        wordline = wordlines[f"v(wl{read['address'] % 16})"]
        top = read.get("wl_top", VDD)
        ramp(wordline, start + read.get("wl_up", 0.3e-9), 0.0, top)
        ramp(wordline, start + read.get("wl_down", 0.8e-9), top, 0.0)
        if not read.get("no_sae"):
            ramp(sae, start + read.get("sae_at", 0.5e-9), 0.0, VDD)
            ramp(sae, start + 10e-9, VDD, 0.0)
        replica += [(start + 0.2e-9, VDD), (start + 0.6e-9, VDD / 2), (start + 10.0e-9, VDD / 2),
                    (start + 10.5e-9, VDD)]
        select = read["address"] >> 4 & 1
        for bit in range(8):
            one = read["word"] >> bit & 1
            sense_one = 1 - one if bit in read.get("flip", ()) else one
            fall(f"v(sblb{bit})" if sense_one else f"v(sbl{bit})", start,
                 read.get("sense_drop", drops.get(bit, split_drop)))
            column = 2 * bit + select
            bitline_one = 1 - one if bit in read.get("flip_bitline", ()) else one
            fall(f"v(blb{column})" if bitline_one else f"v(bl{column})", start,
                 read.get("bitline_drop", bitline_drops.get(bit, bitline_drop)))
            other = 2 * bit + 1 - select
            fall(f"v(bl{other})" if one else f"v(blb{other})", start, other_drop)
    signals["v(sae)"] = sae
    signals.update(wordlines)
    signals["v(rbl)"] = replica
    signals.update(sides)

    late = rise(len(cycles)) - 5e-9
    high_late = [(0.0, 0.0), (late, 0.0), (late + EDGE, VDD)]
    signals["v(finished)"] = high_late if final_finished else [(0.0, 0.0)]
    signals["v(pass)"] = high_late if final_pass else [(0.0, 0.0)]
    signals["v(fail)"] = high_late if final_fail else [(0.0, 0.0)]

    supply = [(0.0, current)]
    for start, width, extra in current_pulses:
        supply += [(start, current), (start + 1e-15, current + extra),
                   (start + width, current + extra), (start + width + 1e-15, current)]
    signals["i(vmacro)"] = supply
    return signals


def first_test_rise(codes=1):
    return rise(2 + 2 * codes + 1)


def evaluate(points, when):
    """Linear interpolation of sorted points, holding the end values outside them."""
    times = [t for t, _ in points]
    index = bisect.bisect_left(times, when)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def write(path, signals, log=USAGE_LOG):
    """The table, and beside it the deck's log unless log is None."""
    if log is not None:
        (path.parent / "run.log").write_text(log)
    times = sorted({t for points in signals.values() for t, _ in points})
    times.append(times[-1] + 5e-9)
    names = whole_post.COLUMNS[1:]
    columns = [[evaluate(sorted(signals[name]), when) for when in times] for name in names]
    lines = [" ".join(whole_post.COLUMNS)]
    for row, when in enumerate(times):
        lines.append(" ".join(f"{value:.9e}" for value in [when] + [column[row] for column in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, extra_env=None, arguments=()):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(path.parent))
    env.update(extra_env or {})
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, str(path)], capture_output=True,
                            text=True, env=env, timeout=60)
    return result


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def measured(tmp_path, **options):
    result = run(write(tmp_path / "whole.dat", bench(**options)))
    assert result.returncode == 0, result.stderr
    return figures(result), result.stderr


def test_full_run_passes(tmp_path):
    found, errors = measured(tmp_path)
    assert found["pass"] == [1], errors
    assert found["test_reads"] == [16]
    assert found["search_code0"] == [1]
    assert found["first_pass_code"] == [0]
    assert found["code"] == [1]
    assert found["access_ns"] == [pytest.approx(0.8, abs=1e-3)] * 16
    assert found["split_mv"] == [pytest.approx(120.0, abs=0.5)] * 256
    # the last read has no read after it
    assert len(found["read_energy_pj"]) == 15
    assert found["energy_reads"] == [15]
    assert "write_energy_pj" not in found


def test_known_answer(tmp_path):
    delays = [0.8e-9] * 4 + [1.2e-9] * 4
    found, _ = measured(tmp_path, test_words=[0xFF, 0x00], q_delays=delays)
    assert found["access_ns"] == [pytest.approx(1.2, abs=1e-3)] * 2
    assert found["split_mv"] == [pytest.approx(120.0, abs=0.5)] * 32
    # 100 uA over one 20 ns cycle at 1.8 V
    assert found["read_energy_pj"] == [pytest.approx(3.6, abs=0.01)]
    assert found["swing_mv"] == [pytest.approx(240.0, abs=0.5)] * 2
    assert found["test_reads"] == [2]
    assert found["pass"] == [0]


@pytest.mark.parametrize("slow_bit", [0, 7])
def test_slowest_bit_sets_access(tmp_path, slow_bit):
    delays = [0.8e-9] * 8
    delays[slow_bit] = 1.7e-9
    delays[7 - slow_bit] = 1.1e-9
    found, _ = measured(tmp_path, test_words=[0xFF], q_delays=delays)
    assert found["access_ns"] == [pytest.approx(1.7, abs=1e-3)]


@pytest.mark.parametrize("deep_bit", [0, 7])
def test_deepest_sense_node_sets_swing(tmp_path, deep_bit):
    drops = {deep_bit: 0.3, 7 - deep_bit: 0.2}
    found, _ = measured(tmp_path, test_words=[0xFF], drops=drops)
    assert found["swing_mv"] == [pytest.approx(600.0, abs=0.5)]


@pytest.mark.parametrize("word, one", [(0xFF, True), (0x00, False)])
def test_split_signed_by_expected_bit(tmp_path, word, one):
    # after the search's 0x00, a read of 0x00 has no changing bit
    found, errors = measured(tmp_path, test_words=[word], drops={5: 0.09})
    assert found["split_mv"][5] == pytest.approx(90.0, abs=0.5)
    assert found["split_mv"][4] == pytest.approx(120.0, abs=0.5)
    assert ("access_ns" in found) == one
    assert "wrong way" not in errors


def test_wrong_sign_split_fails(tmp_path):
    def edit(reads):
        reads[6]["flip"] = (3,)
    found, errors = measured(tmp_path, edit=edit)
    assert found["split_mv"][4 * 16 + 3] == pytest.approx(-120.0, abs=0.5)
    assert found["split_mv"][4 * 16 + 8 + 3] == pytest.approx(120.0, abs=0.5)
    assert min(found["split_mv"]) == pytest.approx(-120.0, abs=0.5)
    assert found["pass"] == [0]
    assert "test read 5" in errors and "bit 3" in errors and "wrong way" in errors


def test_repeated_word_passes_without_access(tmp_path):
    # the fourth read repeats the third, and the rest alternate again
    words = CHECKERBOARD[:3] + [CHECKERBOARD[2]] + CHECKERBOARD[3:15]
    found, errors = measured(tmp_path, test_words=words)
    assert found["pass"] == [1], errors
    assert found["test_reads"] == [16]
    assert len(found["access_ns"]) == 15
    assert len(found["split_mv"]) == 256


def test_access_on_changing_bits_only(tmp_path):
    # 0x00 to 0x0F: the late bit 7 holds its level, so bit 3 sets access
    delays = [0.8e-9] * 8
    delays[3] = 1.3e-9
    delays[7] = 3.0e-9
    found, _ = measured(tmp_path, test_words=[0x0F], q_delays=delays)
    assert found["access_ns"] == [pytest.approx(1.3, abs=1e-3)]


@pytest.mark.parametrize("bouncing_bit", [0, 7])
def test_access_to_the_last_crossing(tmp_path, bouncing_bit):
    delays = [0.8e-9] * 8
    delays[7 - bouncing_bit] = 1.2e-9

    def edit(reads):
        reads[2]["bounce"] = (bouncing_bit,)
    found, errors = measured(tmp_path, test_words=[0xFF], q_delays=delays, edit=edit)
    assert found["access_ns"] == [pytest.approx(1.5, abs=1e-3)]


def test_wrong_q_at_end_fails_after_crossing(tmp_path):
    def edit(reads):
        reads[7]["glitch"] = (2,)
        reads[7]["result"] ^= 0x04
    found, errors = measured(tmp_path, edit=edit)
    assert found["pass"] == [0]
    assert "test read 6" in errors and "Q ends at" in errors


def test_q_bit_that_never_crosses_fails(tmp_path):
    def edit(reads):
        reads[8]["skip_q"] = (3,)
        reads[8]["result"] ^= 0x08
        for read in reads[9:]:
            read["result"] = read["word"]
    found, errors = measured(tmp_path, edit=edit)
    assert found["pass"] == [0]
    assert len(found["access_ns"]) == 15
    assert "test read 7" in errors and "Q3 does not cross" in errors


def test_q_changed_between_reads_fails(tmp_path):
    signals = bench()
    # Q5 rises in the idle cycle after the search and is still high when the first test read starts
    idle = rise(4) + 2e-9
    back = first_test_rise() + 0.3e-9
    signals["v(q5)"] = sorted(signals["v(q5)"] + [(idle, 0.0), (idle + EDGE, VDD), (back, VDD),
                                                 (back + EDGE, 0.0)])
    result = run(write(tmp_path / "whole.dat", signals))
    assert figures(result)["pass"] == [0]
    assert "not the 00 of the last read" in result.stderr


def test_missing_sense_enable_fails(tmp_path):
    def edit(reads):
        reads[6]["no_sae"] = True
    found, errors = measured(tmp_path, edit=edit)
    assert found["pass"] == [0]
    assert "SAE does not rise" in errors


@pytest.mark.parametrize("codes, first, held", [
    ({0: (True, True)}, 0, 1),
    ({0: (False, True), 1: (True, True)}, 1, 2),
    ({0: (True, False), 1: (False, False), 2: (True, True)}, 2, 3),
    ({code: (False, True) for code in range(6)} | {6: (True, True)}, 6, 7),
    ({code: (False, True) for code in range(7)} | {7: (True, True)}, 7, 7),
])
def test_search_map(tmp_path, codes, first, held):
    found, errors = measured(tmp_path, codes=codes)
    assert found["pass"] == [1], errors
    for code, (high_ok, low_ok) in codes.items():
        assert found[f"search_code{code}"] == [int(high_ok and low_ok)]
    assert f"search_code{len(codes)}" not in found
    assert found["first_pass_code"] == [first]
    assert found["code"] == [held]


def test_search_with_no_pass_fails(tmp_path):
    codes = {code: (False, False) for code in range(8)}
    found, errors = measured(tmp_path, codes=codes, final_fail=True)
    assert found["first_pass_code"] == [-1]
    assert found["code"] == [7]
    assert found["pass"] == [0]
    assert "no searched code" in errors


@pytest.mark.parametrize("held", [0, 2, 7])
def test_held_code_against_map(tmp_path, held):
    found, errors = measured(tmp_path, held=held)
    assert found["first_pass_code"] == [0]
    assert found["code"] == [held]
    assert found["pass"] == [0]
    assert f"code {held} held, but the search map gives 1" in errors


def test_late_search_flip_is_a_failed_code(tmp_path):
    # the controller held 1, but Q of the first search read flips before the next edge
    def edit(reads):
        reads[0]["glitch"] = (4,)
        reads[0]["result"] = 0xEF
        reads[1]["result"] = 0x00
    found, errors = measured(tmp_path, held=1, edit=edit)
    assert found["search_code0"] == [0]
    assert found["pass"] == [0]
    assert "held, but the search map gives 7" in errors


def test_first_passing_code_sets_the_map(tmp_path):
    # the controller went on past code 1, whose reads the circuit got right
    codes = {0: (False, True), 1: (True, True), 2: (True, True)}
    found, errors = measured(tmp_path, codes=codes, held=3)
    assert found["search_code1"] == [1] and found["search_code2"] == [1]
    assert found["first_pass_code"] == [1]
    assert found["pass"] == [0]
    assert "code 3 held, but the search map gives 2" in errors


def test_search_not_from_code_zero_fails(tmp_path):
    found, errors = measured(tmp_path, codes={1: (True, True)}, held=2)
    assert found["pass"] == [0]
    assert "not 0 upward" in errors


@pytest.mark.parametrize("options", [{"test_words": CHECKERBOARD[:15]}, {"final_pass": False},
                                     {"final_finished": False}, {"final_fail": True}],
                         ids=["15 reads", "pass low", "finished low", "fail high"])
def test_end_state_fails(tmp_path, options):
    found, _ = measured(tmp_path, **options)
    assert found["pass"] == [0]


def test_undefined_word_bit_fails(tmp_path):
    signals = bench()
    # an unknown bit from the sequencer reaches the table at mid-supply
    signals["v(word6)"] = [(0.0, 0.5 * VDD)]
    result = run(write(tmp_path / "whole.dat", signals))
    assert figures(result)["pass"] == [0]
    assert "word6" in result.stderr and "neither low nor high" in result.stderr


def test_read_past_the_record_fails(tmp_path):
    signals = bench()
    cut = rise(2 + 2 + 1 + 15) + 3e-9
    signals = {name: [(t, v) for t, v in points if t <= cut] for name, points in signals.items()}
    result = run(write(tmp_path / "whole.dat", signals))
    assert figures(result)["pass"] == [0]
    assert "test read 16" in result.stderr and "record ends" in result.stderr


@pytest.mark.parametrize("sign", [1, -1])
def test_energy_sign(tmp_path, sign):
    found, _ = measured(tmp_path, test_words=[0xFF, 0x00, 0xFF], current=sign * 100e-6)
    assert found["read_energy_pj"] == [pytest.approx(3.6, abs=0.01)] * 2


def test_energy_subtracts_return_current(tmp_path):
    # 150 uA back for 5 ns in the first read: (2.0 - 0.75) pC at 1.8 V
    pulse = (first_test_rise() + 2e-9, 5e-9, -150e-6)
    found, _ = measured(tmp_path, test_words=[0xFF, 0x00, 0xFF], current_pulses=[pulse])
    assert found["read_energy_pj"] == [pytest.approx(2.25, abs=0.01), pytest.approx(3.6, abs=0.01)]


def test_default_path_from_run_folder(tmp_path):
    write(tmp_path / "whole.dat", bench(codes={0: (False, False), 1: (True, True)}))
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=env, timeout=60)
    assert result.returncode == 0, result.stderr
    assert figures(result)["code"] == [2]


def test_missing_file(tmp_path):
    result = run(tmp_path / "whole.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def garble(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_field(header, line, name, text):
    fields = line.split()
    fields[header.split().index(name)] = text
    return " ".join(fields)


def drop_column(lines, name):
    index = lines[0].split().index(name)
    return [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]


@pytest.mark.parametrize("edit", [
    lambda lines: [lines[0].replace("v(sae)", "v(sea)")] + lines[1:],
    lambda lines: [lines[0].rsplit(" ", 1)[0]] + lines[1:],
    lambda lines: drop_column(lines, "v(word3)"),
    lambda lines: drop_column(lines, "v(read)"),
    lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "1.2.3")] + lines[6:],
    lambda lines: drop_column(lines, "v(bl7)"),
    lambda lines: drop_column(lines, "v(blb15)"),
    lambda lines: drop_column(lines, "v(rbl)"),
    lambda lines: drop_column(lines, "v(a4)"),
    lambda lines: drop_column(lines, "v(we)"),
    lambda lines: [lines[0].replace("v(bl3)", "v(bl03)")] + lines[1:],
    lambda lines: lines[:5] + [replace_field(lines[0], lines[5], "v(blb12)", "0.9x")] + lines[6:],
    lambda lines: lines[:5] + [replace_field(lines[0], lines[5], "v(ce)", "-")] + lines[6:],
    lambda lines: lines[:2],
    lambda lines: [],
], ids=["garbled header", "short header", "no word3", "no read", "truncated row", "nan", "not a number",
        "no bl7", "no blb15", "no rbl", "no a4", "no we", "garbled bitline name", "garbled bitline value",
        "garbled ce value", "one row", "empty"])
def test_bad_table_exits_nonzero(tmp_path, edit):
    path = garble(write(tmp_path / "whole.dat", bench(test_words=[0xFF])), edit)
    result = run(path)
    assert result.returncode != 0
    assert result.stderr
    assert not result.stdout


def test_vdd_must_be_set(tmp_path):
    path = write(tmp_path / "whole.dat", bench(test_words=[0xFF]))
    result = run(path, {"SIGNOFF_VDD": ""})
    assert result.returncode != 0


def test_crossing_interpolation():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert whole_post.crossings(time, values, 0.25, +1) == [pytest.approx(0.25), pytest.approx(2.25)]
    assert whole_post.crossings(time, values, 0.25, -1) == [pytest.approx(1.75)]
    assert whole_post.crossings(time, values, 0.25, 0, 0.3, 3.0) == [pytest.approx(1.75), pytest.approx(2.25)]
    assert math.isclose(whole_post.integral(time, values, 0.5, 2.5), 1.0)


def bumped(node, height):
    """A sense input lifted by height during the first write, when no read drives it."""
    signals = bench()
    when = rise(0) + 3e-9
    signals[node] = sorted(signals[node] + [(when, VDD), (when + 1e-9, VDD + height), (when + 2e-9, VDD)])
    return signals


def test_sense_over_vdd_flat(tmp_path):
    found, _ = measured(tmp_path)
    assert found["sense_over_vdd_mv"] == [pytest.approx(0.0, abs=0.1)]


@pytest.mark.parametrize("first, second", [(0.15, 0.06), (0.06, 0.15)])
def test_sense_over_vdd_takes_the_highest(tmp_path, first, second):
    signals = bumped("v(sbl3)", first)
    when = rise(1) + 3e-9
    signals["v(sblb6)"] = sorted(signals["v(sblb6)"] + [(when, VDD), (when + 1e-9, VDD + second),
                                                       (when + 2e-9, VDD)])
    result = run(write(tmp_path / "whole.dat", signals))
    assert result.returncode == 0, result.stderr
    assert figures(result)["sense_over_vdd_mv"] == [pytest.approx(150.0, abs=0.5)]


def test_dip_below_ground_is_not_over_vdd(tmp_path):
    result = run(write(tmp_path / "whole.dat", bumped("v(sbl3)", -2 * VDD)))
    assert figures(result)["sense_over_vdd_mv"] == [pytest.approx(0.0, abs=0.1)]


# bitline split, read column and zero/one means

def read_op(address, word, **options):
    return dict(address=address, word=word, **options)


@pytest.mark.parametrize("late_read", [0, 1])
def test_split_at_sense_and_bitline_at_sae(tmp_path, late_read):
    # SAE 0.15 ns late on one read: both drops are then 1.5 times as deep
    def edit(reads):
        reads[2 + late_read]["sae_at"] = 0.65e-9
    found, errors = measured(tmp_path, test_words=[0xFF, 0x00], split_drop=0.09, bitline_drop=0.2, edit=edit)
    early = [pytest.approx(90.0, abs=0.5)] * 8 + [pytest.approx(200.0, abs=0.5)] * 8
    late = [pytest.approx(135.0, abs=0.5)] * 8 + [pytest.approx(300.0, abs=0.5)] * 8
    assert found["split_mv"] == (late + early if late_read == 0 else early + late)
    assert found["sense_split_min_mv"] == [pytest.approx(90.0, abs=0.5)]
    assert found["sense_split_max_mv"] == [pytest.approx(135.0, abs=0.5)]
    assert found["bitline_split_min_mv"] == [pytest.approx(200.0, abs=0.5)]
    assert found["bitline_split_max_mv"] == [pytest.approx(300.0, abs=0.5)]
    assert "wrong way" not in errors


@pytest.mark.parametrize("select", [0, 1])
def test_read_column_follows_a4(tmp_path, select):
    # the other column of each slice splits 50 mV the wrong way, so a swapped column fails
    ops = [read_op(select << 4 | 3, 0xFF, bitline_drop=0.2), read_op((1 - select) << 4 | 3, 0x00, bitline_drop=0.15)]
    found, errors = measured(tmp_path, test_ops=ops)
    assert found["split_mv"][8:16] == [pytest.approx(200.0, abs=0.5)] * 8
    assert found["split_mv"][24:32] == [pytest.approx(150.0, abs=0.5)] * 8
    assert "wrong way" not in errors
    for bit in range(8):
        chosen, other = 2 * bit + select, 2 * bit + 1 - select
        assert found[f"bitline_one_mean_c{chosen}_mv"] == [pytest.approx(200.0, abs=0.5)]
        assert found[f"bitline_zero_mean_c{other}_mv"] == [pytest.approx(150.0, abs=0.5)]
        assert f"bitline_zero_mean_c{chosen}_mv" not in found
        assert f"bitline_one_mean_c{other}_mv" not in found


def test_wrong_sign_at_the_bitlines_fails(tmp_path):
    # test read 5 reads row 2 with A4 high, so bit 3 is on column 7
    def edit(reads):
        reads[6]["flip_bitline"] = (3,)
    found, errors = measured(tmp_path, edit=edit)
    assert found["split_mv"][4 * 16 + 3] == pytest.approx(120.0, abs=0.5)
    assert found["split_mv"][4 * 16 + 8 + 3] == pytest.approx(-120.0, abs=0.5)
    assert found["bitline_split_min_mv"] == [pytest.approx(-120.0, abs=0.5)]
    assert found["sense_split_min_mv"] == [pytest.approx(120.0, abs=0.5)]
    assert found["pass"] == [0]
    assert "test read 5" in errors and "bit 3" in errors and "column 7" in errors and "wrong way" in errors


@pytest.mark.parametrize("swap", [0, 1])
def test_zero_one_means_and_gaps(tmp_path, swap):
    # With swap 0 the sense gap is largest on the odd columns (120 against
    # 90) and the bitline gap on the even ones (300 against 220); swap
    # exchanges the columns.
    odd, even = (1 ^ swap) << 4, swap << 4
    ops = [read_op(odd | 0, 0xFF, sense_drop=0.14, bitline_drop=0.30),
           read_op(even | 0, 0x00, sense_drop=0.12, bitline_drop=0.22),
           read_op(odd | 1, 0x00, sense_drop=0.08, bitline_drop=0.25),
           read_op(even | 1, 0xFF, sense_drop=0.13, bitline_drop=0.30),
           read_op(odd | 2, 0xFF, sense_drop=0.10, bitline_drop=0.26),
           read_op(odd | 3, 0x00, sense_drop=0.10, bitline_drop=0.27)]
    found, _ = measured(tmp_path, test_ops=ops)
    for bit in range(8):
        first, second = 2 * bit + 1 - swap, 2 * bit + swap
        assert found[f"split_one_mean_c{first}_mv"] == [pytest.approx(120.0, abs=0.5)]
        assert found[f"split_zero_mean_c{first}_mv"] == [pytest.approx(90.0, abs=0.5)]
        assert found[f"bitline_one_mean_c{first}_mv"] == [pytest.approx(280.0, abs=0.5)]
        assert found[f"bitline_zero_mean_c{first}_mv"] == [pytest.approx(260.0, abs=0.5)]
        assert found[f"split_one_mean_c{second}_mv"] == [pytest.approx(130.0, abs=0.5)]
        assert found[f"split_zero_mean_c{second}_mv"] == [pytest.approx(120.0, abs=0.5)]
        assert found[f"bitline_one_mean_c{second}_mv"] == [pytest.approx(300.0, abs=0.5)]
        assert found[f"bitline_zero_mean_c{second}_mv"] == [pytest.approx(220.0, abs=0.5)]
    assert found["split_gap_mv"] == [pytest.approx(30.0, abs=0.5)]
    assert found["bitline_split_gap_mv"] == [pytest.approx(80.0, abs=0.5)]


def test_gap_leaves_out_one_sided_columns(tmp_path):
    # the even columns read only ones, 200 mV, which a zero mean of 0 would turn into the largest gap
    ops = [read_op(0, 0xFF, sense_drop=0.2, bitline_drop=0.2),
           read_op(16, 0x00, sense_drop=0.14, bitline_drop=0.25),
           read_op(17, 0xFF, sense_drop=0.10, bitline_drop=0.20)]
    found, errors = measured(tmp_path, test_ops=ops)
    assert found["split_one_mean_c0_mv"] == [pytest.approx(200.0, abs=0.5)]
    assert "split_zero_mean_c0_mv" not in found
    assert found["split_gap_mv"] == [pytest.approx(40.0, abs=0.5)]
    assert found["bitline_split_gap_mv"] == [pytest.approx(50.0, abs=0.5)]
    assert "has no value" not in errors


def test_gap_without_a_two_sided_column_fails(tmp_path):
    found, errors = measured(tmp_path, test_words=[0xFF])
    assert "split_gap_mv" not in found and "bitline_split_gap_mv" not in found
    assert "split_gap_mv has no value" in errors and "bitline_split_gap_mv has no value" in errors
    assert found["pass"] == [0]


# energy qualification

def test_energy_qualification(tmp_path):
    ops = [read_op(16, 0xFF),                        # judged
           read_op(0, 0x00),                         # a write follows
           {"write": True, "address": 3, "word": 0xAA},  # a write follows
           {"write": True, "address": 4, "word": 0x55},  # a read follows: write energy
           read_op(17, 0xFF),                        # judged
           read_op(17, 0x00),                        # same address as the read before
           read_op(1, 0x0F),                         # four Q bits hold
           read_op(2, 0xF0),                         # judged
           read_op(18, 0x0F)]                        # nothing follows
    # 10 uA more for 5 ns in the k-th test cycle, 0.09 pJ for each k
    pulses = [(first_test_rise() + cycle * PERIOD + 2e-9, 5e-9, (cycle + 1) * 10e-6) for cycle in range(len(ops))]
    found, _ = measured(tmp_path, test_ops=ops, current_pulses=pulses)
    assert found["read_energy_pj"] == [pytest.approx(value, abs=0.005) for value in (3.69, 4.05, 4.32)]
    assert found["energy_reads"] == [3]
    assert found["write_energy_pj"] == [pytest.approx(3.96, abs=0.005)]


def test_read_before_a_write_is_not_judged(tmp_path):
    ops = [read_op(16, 0xFF), {"write": True, "address": 16, "word": 0x00}, read_op(16, 0x00)]
    found, errors = measured(tmp_path, test_ops=ops)
    assert found["energy_reads"] == [0]
    assert "read_energy_pj" not in found
    assert found["write_energy_pj"] == [pytest.approx(3.6, abs=0.005)]
    assert "read_energy_pj has no value" in errors


def test_no_judged_read_still_passes(tmp_path):
    # every test read from row 0, column 0, the address of the search's last read
    ops = [read_op(0, word) for word in CHECKERBOARD]
    found, errors = measured(tmp_path, test_ops=ops)
    assert found["energy_reads"] == [0]
    assert "read_energy_pj" not in found
    assert found["test_reads"] == [16]
    assert found["pass"] == [1], errors
    assert "read_energy_pj has no value" in errors


def test_no_judged_read_keeps_other_faults(tmp_path):
    found, errors = measured(tmp_path, test_words=[0xFF])
    assert found["energy_reads"] == [0]
    assert "read_energy_pj" not in found
    assert found["pass"] == [0]
    assert "read_energy_pj has no value" in errors and "1 test reads, but the sequence has 16" in errors


@pytest.mark.parametrize("pin, level", [("v(we)", VDD), ("v(ce)", 0.0)])
def test_read_flag_against_pins(tmp_path, pin, level):
    signals = bench()
    signals[pin] = [(0.0, level)]
    result = run(write(tmp_path / "whole.dat", signals))
    assert figures(result)["pass"] == [0]
    assert "the read flag is 1, but CE and WE on the pins give 0" in result.stderr


# rails from the first clock edge on

def bumps(signals, node, heights, base=VDD):
    """Pulses of node from base to base + height, 3 ns after the rise of cycles 0, 1 and so on (None for none)."""
    for cycle, height in enumerate(heights):
        if height is None:
            continue
        when = rise(cycle) + 3e-9
        signals[node] = sorted(signals[node] + [(when, base), (when + 1e-9, base + height),
                                                (when + 2e-9, base)])
    return signals


def test_rails_of_a_plain_run(tmp_path):
    found, _ = measured(tmp_path, bitline_drop=0.15)
    expected = {"bitline_over_vdd_mv": 0.0, "sense_over_vdd_mv": 0.0, "rbl_over_vdd_mv": 0.0,
                "bitline_low_mv": 1500.0, "sense_low_mv": 1560.0, "rbl_low_mv": 900.0,
                "clk_high_mv": 0.0, "clk_low_mv": 0.0}
    for name, value in expected.items():
        assert found[name] == [pytest.approx(value, abs=0.1)], name


RAIL_NODES = {"bitline": ("v(bl2)", "v(blb13)"), "sense": ("v(sbl1)", "v(sblb6)"), "rbl": ("v(rbl)", "v(rbl)")}


@pytest.mark.parametrize("group", sorted(RAIL_NODES))
@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_over_vdd_takes_the_highest(tmp_path, group, first, second):
    one, other = RAIL_NODES[group]
    signals = bumps(bench(), one, [first])
    signals = bumps(signals, other, [None, second])
    result = run(write(tmp_path / "whole.dat", signals))
    found = figures(result)
    assert found[f"{group}_over_vdd_mv"] == [pytest.approx(80.0, abs=0.1)]


@pytest.mark.parametrize("group", sorted(RAIL_NODES))
@pytest.mark.parametrize("first, second", [(-0.07, -0.03), (-0.03, -0.07)])
def test_low_takes_the_lowest(tmp_path, group, first, second):
    one, other = RAIL_NODES[group]
    signals = bumps(bench(), one, [first - VDD])
    signals = bumps(signals, other, [None, second - VDD])
    result = run(write(tmp_path / "whole.dat", signals))
    found = figures(result)
    assert found[f"{group}_low_mv"] == [pytest.approx(-70.0, abs=0.1)]


@pytest.mark.parametrize("first, second", [(0.06, 0.02), (0.02, 0.06)])
def test_clock_overshoot_and_undershoot(tmp_path, first, second):
    # above VDD in the high phase, below ground 10 ns later in the low phase
    signals = bumps(bench(), "v(clk)", [first, second])
    for cycle, depth in enumerate([second * 2 / 3, first * 2 / 3]):
        when = rise(cycle) + 13e-9
        signals["v(clk)"] = sorted(signals["v(clk)"] + [(when, 0.0), (when + 1e-9, -depth), (when + 2e-9, 0.0)])
    found = figures(run(write(tmp_path / "whole.dat", signals)))
    assert found["clk_high_mv"] == [pytest.approx(60.0, abs=0.1)]
    assert found["clk_low_mv"] == [pytest.approx(-40.0, abs=0.1)]
    assert found["pass"] == [1]


def test_rails_before_the_first_clock_edge_are_left_out(tmp_path):
    signals = bench()
    for node, level in (("v(bl5)", VDD + 0.3), ("v(rbl)", -0.5), ("v(sblb2)", VDD + 0.3)):
        signals[node] = sorted(signals[node] + [(2e-9, VDD), (3e-9, level), (4e-9, VDD)])
    found = figures(run(write(tmp_path / "whole.dat", signals)))
    assert found["bitline_over_vdd_mv"] == [pytest.approx(0.0, abs=0.1)]
    assert found["sense_over_vdd_mv"] == [pytest.approx(0.0, abs=0.1)]
    assert found["rbl_low_mv"] == [pytest.approx(900.0, abs=0.1)]


# wordline at the far end of the addressed row

def after_sae(count, changes=None):
    """count times of 280 ps, the default wordline's fall through 0.9 VDD after SAE, with changes by position."""
    expected = [pytest.approx(280.0, abs=0.5)] * count
    for position, value in (changes or {}).items():
        expected[position] = pytest.approx(value, abs=0.5)
    return expected


def test_wordline_figures_of_a_plain_run(tmp_path):
    found, errors = measured(tmp_path, codes={0: (False, True), 1: (True, True)})
    assert found["pass"] == [1], errors
    # four search reads and 16 test reads, of which the two at code 0 give no time
    assert found["wl_peak_pct"] == [pytest.approx(100.0, abs=0.01)] * 20
    assert found["wl_after_sae_ps"] == after_sae(18)


@pytest.mark.parametrize("option, value, after", [("wl_down", 0.4e-9, -120.0), ("wl_up", 0.65e-9, -170.0)],
                         ids=["down before SAE", "not up at SAE"])
def test_wordline_below_the_level_at_sae_is_negative(tmp_path, option, value, after):
    def edit(reads):
        reads[4][option] = value
    found, errors = measured(tmp_path, edit=edit)
    assert found["pass"] == [1], errors
    assert found["wl_after_sae_ps"] == after_sae(16, {2: after})


@pytest.mark.parametrize("read", [0, 17])
def test_wordline_peak_of_each_read(tmp_path, read):
    def edit(reads):
        reads[read]["wl_top"] = 0.96 * VDD
    found, _ = measured(tmp_path, edit=edit)
    expected = [pytest.approx(100.0, abs=0.01)] * 18
    expected[read] = pytest.approx(96.0, abs=0.01)
    assert found["wl_peak_pct"] == expected


def test_test_read_wordline_short_of_the_level_fails(tmp_path):
    # test read 5 is of row 2
    def edit(reads):
        reads[6]["wl_top"] = 0.85 * VDD
    found, errors = measured(tmp_path, edit=edit)
    assert found["pass"] == [0]
    assert found["wl_peak_pct"][6] == pytest.approx(85.0, abs=0.01)
    assert found["wl_after_sae_ps"] == after_sae(15)
    assert "test read 5" in errors and "WL2 never reaches 0.9 VDD" in errors


@pytest.mark.parametrize("short, fails", [((0, 1), False), ((2,), True)], ids=["code 0", "code 1"])
def test_search_wordline_short_of_the_level(tmp_path, short, fails):
    def edit(reads):
        for read in short:
            reads[read]["wl_top"] = 0.8 * VDD
    found, errors = measured(tmp_path, codes={0: (False, True), 1: (True, True)}, edit=edit)
    assert found["pass"] == [0 if fails else 1], errors
    for read in short:
        assert found["wl_peak_pct"][read] == pytest.approx(80.0, abs=0.01)
    assert len(found["wl_after_sae_ps"]) == (17 if fails else 18)
    assert ("WL15 never reaches 0.9 VDD" in errors) == fails


@pytest.mark.parametrize("row, other", [(1, 8), (8, 1)])
def test_wordline_of_the_addressed_row(tmp_path, row, other):
    # another row rises to 60 % through the read, and A4 is high
    signals = bench(test_ops=[read_op(16 | row, 0xFF)])
    start = first_test_rise()
    signals[f"v(wl{other})"] = sorted(signals[f"v(wl{other})"] + [
        (start + 0.1e-9, 0.0), (start + 0.2e-9, 0.6 * VDD), (start + 0.9e-9, 0.6 * VDD), (start + 1.0e-9, 0.0)])
    result = run(write(tmp_path / "whole.dat", signals))
    found = figures(result)
    assert found["wl_peak_pct"][-1] == pytest.approx(100.0, abs=0.01)
    assert found["wl_after_sae_ps"] == after_sae(1)
    assert "never reaches" not in result.stderr


def test_wordline_up_to_the_next_edge_fails(tmp_path):
    def edit(reads):
        reads[17]["wl_down"] = 21e-9
    found, errors = measured(tmp_path, edit=edit)
    assert found["pass"] == [0]
    assert found["wl_after_sae_ps"] == after_sae(15)
    assert "test read 16" in errors and "WL7" in errors and "still above 0.9 VDD" in errors


def test_search_read_without_sense_enable_fails(tmp_path):
    def edit(reads):
        reads[2]["no_sae"] = True
    found, errors = measured(tmp_path, codes={0: (False, True), 1: (True, True)}, edit=edit)
    assert found["pass"] == [0]
    assert found["wl_after_sae_ps"] == after_sae(17)
    assert "SAE does not rise, so WL15 has no wl_after_sae_ps" in errors


# ngspice's rusage lines in the deck's log

def test_run_usage_figures(tmp_path):
    found, _ = measured(tmp_path)
    assert found["time_points"] == [13542]
    assert found["rejected_points"] == [420]
    assert found["cpu_s"] == [pytest.approx(2688.52)]


@pytest.mark.parametrize("log", [
    None,
    "",
    USAGE_LOG.replace("Accepted timepoints = 13542\n", ""),
    USAGE_LOG.replace("Rejected timepoints = 420", "Rejected timepoints ="),
    USAGE_LOG.replace("Total analysis time (seconds) = 2688.52", "Total analysis time (seconds) = 2688.5.2"),
    USAGE_LOG.replace("Total analysis time (seconds) = 2688.52", "Total analysis time (seconds) = nan"),
    USAGE_LOG.replace("Accepted timepoints = 13542", "Accepted timepoints = 1.3e4"),
    USAGE_LOG + "Accepted timepoints = 13542\n",
], ids=["no log", "empty", "no accepted points", "no rejected value", "garbled time", "nan time",
        "points not a count", "twice"])
def test_bad_run_log_fails(tmp_path, log):
    result = run(write(tmp_path / "whole.dat", bench(), log=log))
    assert result.returncode == 1
    assert "run.log" in result.stderr
    assert not result.stdout


# test reads counted from the sequencer's step list

def sequence(tmp_path, edit):
    path = tmp_path / "sequence.svh"
    path.write_text(edit(SEQUENCE.read_text()))
    return path


def as_writes(steps, text):
    """The listed steps turned into writes."""
    return re.sub(r"(5'd(?:%s):\s*test_step = \{1'b)0" % "|".join(map(str, steps)), r"\g<1>1", text)


def without(steps, text):
    return "\n".join(line for line in text.splitlines()
                     if not any(line.strip().startswith(f"5'd{step}:") for step in steps))


def test_project_sequence_has_16_reads():
    assert whole_post.sequence_reads(str(SEQUENCE)) == 16


@pytest.mark.parametrize("edit, reads", [
    (lambda text: as_writes(range(8, 12), text).replace("TEST_READS = 16", "TEST_READS = 12"), 12),
    (lambda text: without(range(24, 32), text).replace("TEST_STEPS = 32", "TEST_STEPS = 24")
     .replace("TEST_READS = 16", "TEST_READS = 8"), 8),
], ids=["12 of 32 steps", "8 of 24 steps"])
def test_read_count_follows_the_sequence(tmp_path, edit, reads):
    path = sequence(tmp_path, edit)
    assert whole_post.sequence_reads(str(path)) == reads
    table = tmp_path / "whole.dat"
    found = figures(run(write(table, bench(test_words=CHECKERBOARD[:reads])), arguments=["--sequence", str(path)]))
    assert found["test_reads"] == [reads]
    assert found["pass"] == [1]
    result = run(write(table, bench()), arguments=["--sequence", str(path)])
    assert figures(result)["pass"] == [0]
    assert f"16 test reads, but the sequence has {reads}" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: as_writes([30], text), "lists 15 reads, but TEST_READS is 16"),
    (lambda text: text.replace("TEST_READS = 16", "TEST_READS = 17"), "lists 16 reads, but TEST_READS is 17"),
    (lambda text: text.replace("TEST_STEPS = 32", "TEST_STEPS = 33"), "lists 32 steps, but TEST_STEPS is 33"),
    (lambda text: text.replace("localparam int TEST_READS = 16;\n", ""), "no localparam TEST_READS"),
    (lambda text: text.replace("5'd9:  test_step", "5'd8:  test_step"), "step 8 is listed twice"),
    (lambda text: without([12], text), "not numbered from 0 without gaps"),
    (lambda text: text.replace("4'd15, 8'h00}", "4'd15, 8'h0O}", 1), "cannot read the step"),
    (lambda text: text.replace("{1'b0, 1'b1, 4'd0,  8'hFF}", "{1'bx, 1'b1, 4'd0,  8'hFF}", 1), "cannot read the step"),
    (lambda text: "", "no localparam"),
], ids=["a read less", "count too high", "step count", "no count", "step twice", "gap", "garbled data",
        "unknown write bit", "empty"])
def test_bad_sequence_fails(tmp_path, edit, message):
    path = sequence(tmp_path, edit)
    result = run(write(tmp_path / "whole.dat", bench()), arguments=["--sequence", str(path)])
    assert result.returncode == 1
    assert message in result.stderr
    assert not result.stdout


def test_missing_sequence_fails(tmp_path):
    result = run(write(tmp_path / "whole.dat", bench()), arguments=["--sequence", str(tmp_path / "none.svh")])
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "none.svh" in result.stderr

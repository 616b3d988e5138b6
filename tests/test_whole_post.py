"""Tests of benches/whole_post.py on synthetic whole.dat tables."""

import math
import os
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
        reads.append({"kind": "search", "word": 0xFF, "code": code, "result": 0xFF if high_ok else 0xEF})
        reads.append({"kind": "search", "word": 0x00, "code": code, "result": 0x00 if low_ok else 0x10})
    return reads


def bench(test_words=CHECKERBOARD, codes=None, held=None, q_delays=None, current=100e-6,
          current_pulses=(), split_drop=0.12, drops=None, final_pass=True, final_finished=True,
          final_fail=False, edit=None):
    """Two writes, the search, one idle cycle, then one test read a cycle.

    edit(reads) may change any read: result (the word Q ends at), skip_q (bits
    that never move), glitch (bits that go to the word and come back 15 ns
    after CLK, after the controller has sampled Q), bounce (bits that reach
    the word, fall back and reach it again 0.7 ns later), flip (bits whose
    split has the wrong sign), no_sae.
    """
    codes = {0: (True, True)} if codes is None else codes
    if held is None:
        passing = [code for code, (high_ok, low_ok) in codes.items() if high_ok and low_ok]
        held = min(passing[0] + 1, 7) if passing else 7
    q_delays = q_delays or [0.8e-9] * 8
    drops = drops or {}

    reads = search_reads(codes) + [{"kind": "test", "word": word} for word in test_words]
    for read in reads:
        read.setdefault("result", read["word"])
    if edit:
        edit(reads)
    search_count = 2 * len(codes)
    cycles = [None, None] + reads[:search_count] + [None] + reads[search_count:]
    done_cycle = 2 + search_count

    clock = [(0.0, 0.0)]
    for cycle in range(len(cycles) + 2):
        ramp(clock, rise(cycle), 0.0, VDD)
        ramp(clock, rise(cycle) + PERIOD / 2, VDD, 0.0)
    signals = {"v(clk)": clock}

    # flags, word and code change on the falling edge that launches a cycle
    def launched(value_of):
        points = [(0.0, value_of(None, 0))]
        for cycle, read in enumerate(cycles + [None]):
            value = value_of(read, cycle)
            if value != points[-1][1]:
                ramp(points, rise(cycle) - PERIOD / 2 + 0.5e-9, points[-1][1], value)
        return points

    signals["v(read)"] = launched(lambda read, cycle: VDD if read else 0.0)
    signals["v(test_read)"] = launched(lambda read, cycle: VDD if read and read["kind"] == "test" else 0.0)
    signals["v(done)"] = launched(lambda read, cycle: VDD if cycle >= done_cycle else 0.0)
    last_word = {"word": 0}

    def word_bit(bit):
        def value(read, cycle):
            if read:
                last_word["word"] = read["word"]
            return VDD if last_word["word"] >> bit & 1 else 0.0
        return value

    for bit in range(8):
        last_word["word"] = 0
        signals[f"v(word{bit})"] = launched(word_bit(bit))
    for bit in range(3):
        signals[f"v(trim{bit})"] = launched(
            lambda read, cycle, bit=bit: VDD if (read["code"] if read and read["kind"] == "search"
                                                 else held if cycle >= done_cycle else 0) >> bit & 1 else 0.0)

    # Q starts at 0x00 and moves on reads only
    for bit in range(8):
        points = [(0.0, 0.0)]
        level = 0
        for cycle, read in enumerate(cycles):
            if not read or bit in read.get("skip_q", ()):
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

    # SAE at 0.5 ns after CLK; the low side falls linearly from 0.2 ns, so it
    # has dropped split_drop at SAE and twice that at 0.8 ns
    sae = [(0.0, 0.0)]
    sides = {f"v({side}{bit})": [(0.0, VDD)] for bit in range(8) for side in ("sbl", "sblb")}
    for cycle, read in enumerate(cycles):
        if not read:
            continue
        start = rise(cycle)
        if not read.get("no_sae"):
            ramp(sae, start + 0.5e-9, 0.0, VDD)
            ramp(sae, start + 10e-9, VDD, 0.0)
        for bit in range(8):
            one = read["word"] >> bit & 1
            if bit in read.get("flip", ()):
                one = 1 - one
            low = sides[f"v(sblb{bit})" if one else f"v(sbl{bit})"]
            drop = 2 * drops.get(bit, split_drop)
            low += [(start + 0.2e-9, VDD), (start + 0.8e-9, VDD - drop),
                    (start + 10.0e-9, VDD - drop), (start + 10.5e-9, VDD)]
    signals["v(sae)"] = sae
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
    points = sorted(points)
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def write(path, signals):
    times = sorted({t for points in signals.values() for t, _ in points})
    times.append(times[-1] + 5e-9)
    lines = [" ".join(whole_post.COLUMNS)]
    for when in times:
        row = [when] + [evaluate(signals[name], when) for name in whole_post.COLUMNS[1:]]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, extra_env=None):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(path.parent))
    env.update(extra_env or {})
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True,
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
    assert found["split_mv"] == [pytest.approx(120.0, abs=0.5)] * 128
    assert len(found["read_energy_pj"]) == 16


def test_known_answer(tmp_path):
    delays = [0.8e-9] * 4 + [1.2e-9] * 4
    found, _ = measured(tmp_path, test_words=[0xFF], q_delays=delays)
    assert found["access_ns"] == [pytest.approx(1.2, abs=1e-3)]
    assert found["split_mv"] == [pytest.approx(120.0, abs=0.5)] * 8
    # 100 uA over one 20 ns cycle at 1.8 V
    assert found["read_energy_pj"] == [pytest.approx(3.6, abs=0.01)]
    assert found["swing_mv"] == [pytest.approx(240.0, abs=0.5)]
    assert found["test_reads"] == [1]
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
    assert found["split_mv"][4 * 8 + 3] == pytest.approx(-120.0, abs=0.5)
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
    assert len(found["split_mv"]) == 128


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
    found, _ = measured(tmp_path, test_words=[0xFF, 0x00], current=sign * 100e-6)
    assert found["read_energy_pj"] == [pytest.approx(3.6, abs=0.01)] * 2


def test_energy_subtracts_return_current(tmp_path):
    # 150 uA back for 5 ns in the first read: (2.0 - 0.75) pC at 1.8 V
    pulse = (first_test_rise() + 2e-9, 5e-9, -150e-6)
    found, _ = measured(tmp_path, test_words=[0xFF, 0x00], current_pulses=[pulse])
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
    lambda lines: lines[:2],
    lambda lines: [],
], ids=["garbled header", "short header", "no word3", "no read", "truncated row", "nan", "not a number",
        "one row", "empty"])
def test_bad_table_exits_nonzero(tmp_path, edit):
    path = garble(write(tmp_path / "whole.dat", bench(test_words=[0xFF])), edit)
    result = run(path)
    assert result.returncode != 0
    assert result.stderr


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

"""Tests of the model bench's measurements and fits on synthetic tables, and of the model's equations."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import waveform  # noqa: E402
from waveform import BenchError  # noqa: E402

VDD = 1.8
EDGE = 20e-12


def add_edge(points, when, before, after):
    """A linear edge centred on when, so the VDD/2 crossing falls exactly there."""
    points.append((when - EDGE / 2, before))
    points.append((when + EDGE / 2, after))


def table(traces, end):
    """Columns sampled on one time grid from piecewise-linear traces of (time, value) points."""
    times = sorted({0.0, end} | {when for points in traces.values() for when, _ in points})
    columns = {"time": times}
    for name, points in traces.items():
        points = sorted(points)
        values = []
        for when in times:
            before = [point for point in points if point[0] <= when]
            after = [point for point in points if point[0] >= when]
            if not before:
                values.append(points[0][1])
            elif not after:
                values.append(points[-1][1])
            else:
                (t0, v0), (t1, v1) = before[-1], after[0]
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0))
        columns[name] = values
    return columns


# control deck

def control_table(rwl=0.4e-9, replica0=0.15e-9, step=0.03e-9, fire=0.3e-9, wl=0.85e-9, skip_sae=None):
    traces = {name: [(0.0, 0.0)] for name in ["clk", "xrep.rwl", "rdone", "sae_7", "wl0"]}
    for cycle in range(9):
        edge = (2 + 10 * cycle) * 1e-9
        code = max(cycle - 1, 0)
        rdone = edge + rwl + replica0 + code * step
        add_edge(traces["clk"], edge, 0.0, VDD)
        add_edge(traces["clk"], edge + 5e-9, VDD, 0.0)
        for name, when in (("xrep.rwl", edge + rwl), ("rdone", rdone), ("sae_7", rdone + fire), ("wl0", edge + wl)):
            if name == "sae_7" and skip_sae == cycle:
                continue
            add_edge(traces[name], when, 0.0, VDD)
            add_edge(traces[name], edge + 4e-9, VDD, 0.0)
    return table(traces, 92e-9)


def test_control_fit_recovers_known_delays():
    fit = model_bench.control_parameters(model_bench.control_timing(control_table(), VDD))
    assert fit["d_rwl"] == pytest.approx(0.4, abs=1e-3)
    assert fit["tau_rbl"] == pytest.approx(0.15, abs=1e-3)
    assert fit["tau_trim"] == pytest.approx(0.03, abs=1e-4)
    assert fit["d_fire"] == pytest.approx(0.3, abs=1e-3)
    assert fit["d_wl"] == pytest.approx(0.85, abs=1e-3)


def test_control_fit_doubles_with_the_step():
    fit = model_bench.control_parameters(model_bench.control_timing(control_table(step=0.06e-9), VDD))
    assert fit["tau_trim"] == pytest.approx(0.06, abs=1e-4)


def test_control_fit_rejects_a_falling_replica_delay():
    with pytest.raises(BenchError):
        model_bench.control_parameters(model_bench.control_timing(control_table(replica0=0.4e-9, step=-0.03e-9), VDD))


def test_control_fit_rejects_a_missing_sae():
    with pytest.raises(BenchError):
        model_bench.control_timing(control_table(skip_sae=4), VDD)


def test_control_fit_rejects_sae_before_rdone():
    with pytest.raises(BenchError):
        model_bench.control_timing(control_table(fire=-0.2e-9), VDD)


# slice deck

def slice_table(rate=1500.0, develop0=0.09e-9, sense=(0.55e-9, 0.5e-9), margin=0.06, delays=(0.15e-9, 0.3e-9),
                wrong_read=None):
    """rate in V/s per ns scale: split (V) = rate mV/ns * (t - wl - develop0)."""
    traces = {name: [(0.0, 0.0)] for name in ["wl0", "wl15", "sae", "q"]}
    traces["sbl"] = [(0.0, VDD)]
    traces["sblb"] = [(0.0, VDD)]
    q_level = 0.0
    for read in range(6):
        start = (5 + 10 * read) * 1e-9
        stored = read % 2
        delay = delays[0] if read < 2 else delays[1]
        wl = start + 0.2e-9
        sae = wl + delay
        split = rate * 1e-3 * (delay - develop0) * 1e9 - (margin if read >= 4 else 0.0)
        add_edge(traces["wl15" if stored else "wl0"], wl, 0.0, VDD)
        add_edge(traces["wl15" if stored else "wl0"], sae + 0.1e-9, VDD, 0.0)
        add_edge(traces["sae"], sae, 0.0, VDD)
        add_edge(traces["sae"], start + 4.5e-9, VDD, 0.0)
        low = traces["sblb" if stored else "sbl"]
        low.append((wl, VDD))
        low.append((sae, VDD - split))
        low.append((start + 4.6e-9, VDD - split))
        low.append((start + 4.8e-9, VDD))
        bit = stored if read != wrong_read else 1 - stored
        if bit != q_level:
            add_edge(traces["q"], sae + sense[0 if read < 2 else 1], q_level * VDD, bit * VDD)
            q_level = bit
    return table(traces, 62e-9)


def test_slice_fit_recovers_sense_and_margin():
    fit = model_bench.slice_parameters(model_bench.slice_reads(slice_table(), VDD))
    assert fit["margin_mv"] == pytest.approx(60.0, abs=0.5)
    assert fit["d_sense"] == pytest.approx(0.5, abs=0.002)
    short_split, long_split = 1500 * 0.06, 1500 * 0.21
    assert fit["tau_sense"] == pytest.approx(0.05 / math.log(long_split / short_split), rel=0.02)
    assert fit["split_ref"] == pytest.approx(long_split, rel=0.01)
    # the split line is the macro's now
    assert "split_rate" not in fit and "d_develop" not in fit


def test_slice_fit_doubles_with_the_rate():
    fit = model_bench.slice_parameters(model_bench.slice_reads(slice_table(rate=3000.0), VDD))
    assert fit["split_ref"] == pytest.approx(3000 * 0.21, rel=0.01)


def test_slice_fit_rejects_falling_sense_splits():
    with pytest.raises(BenchError):
        model_bench.slice_parameters(model_bench.slice_reads(slice_table(delays=(0.3e-9, 0.15e-9)), VDD))


def test_slice_fit_rejects_a_wrong_bit():
    with pytest.raises(BenchError):
        model_bench.slice_reads(slice_table(wrong_read=2), VDD)


def test_slice_fit_rejects_a_negative_margin():
    with pytest.raises(BenchError):
        model_bench.slice_parameters(model_bench.slice_reads(slice_table(margin=-0.02), VDD))


# macro reads

def read_table(reads=((4, 1, 0), (4, 0, 0)), q_delays=(0.8e-9,) * 8, late_bit=None, wrong=None, split=0.12,
               sae_delay=1.0e-9, end=None):
    """Reads of (code, word, margin) from 10 ns every 20 ns; wrong maps a read to the bits that end wrong.
    Each read's low sense input falls by split (V) at SAE, and Q toggles to the word q_delays after the clock."""
    wrong = wrong or {}
    traces = {name: [(0.0, 0.0)] for name in ["clk", "a0", "margin", "trim0", "trim1", "trim2", "sae"]}
    for bit in range(8):
        traces[f"q{bit}"] = [(0.0, 0.0)]
        traces[f"sbl{bit}"] = [(0.0, VDD)]
        traces[f"sblb{bit}"] = [(0.0, VDD)]
    levels = {bit: 0 for bit in range(8)}
    for index, (code, word, margin) in enumerate(reads):
        edge = (10 + 20 * index) * 1e-9
        sae = edge + sae_delay
        for name, level in (("a0", word), ("margin", margin), ("trim0", code & 1), ("trim1", code >> 1 & 1),
                            ("trim2", code >> 2 & 1)):
            previous = traces[name][-1][1]
            add_edge(traces[name], edge - 9e-9, previous, level * VDD)
        add_edge(traces["clk"], edge, 0.0, VDD)
        add_edge(traces["clk"], edge + 10e-9, VDD, 0.0)
        add_edge(traces["sae"], sae, 0.0, VDD)
        add_edge(traces["sae"], edge + 9.5e-9, VDD, 0.0)
        for bit in range(8):
            low = traces[f"sblb{bit}" if word else f"sbl{bit}"]
            low.append((edge + 0.8e-9, VDD))
            low.append((sae, VDD - split))
            low.append((edge + 9.6e-9, VDD))
            level = 1 - word if bit in wrong.get(index, ()) else word
            if level != levels[bit]:
                delay = q_delays[bit] + (0.5e-9 if bit == late_bit and index == 0 else 0.0)
                add_edge(traces[f"q{bit}"], edge + delay, levels[bit] * VDD, level * VDD)
                levels[bit] = level
    columns = table(traces, (20 * len(reads) + 1) * 1e-9)
    if end is not None:
        kept = sum(1 for when in columns["time"] if when <= end)
        columns = {name: values[:kept] for name, values in columns.items()}
    return columns


def test_macro_read_takes_the_last_bit():
    reads = model_bench.macro_reads(read_table(late_bit=5), VDD)
    assert reads[0]["access"] == pytest.approx(1.3, abs=1e-3)
    assert reads[1]["access"] == pytest.approx(0.8, abs=1e-3)
    assert reads[0]["splits"] == pytest.approx([120.0] * 8, abs=0.5)
    assert reads[1]["splits"] == pytest.approx([120.0] * 8, abs=0.5)
    assert [read["sae"] for read in reads] == pytest.approx([1.0, 1.0], abs=1e-3)


@pytest.mark.parametrize("late_bit", [0, 7])
def test_macro_read_latest_bit_either_end(late_bit):
    assert model_bench.macro_reads(read_table(late_bit=late_bit), VDD)[0]["access"] == pytest.approx(1.3, abs=1e-3)


def test_macro_read_splits_follow_the_split_and_its_sign():
    reads = model_bench.macro_reads(read_table(split=0.24, sae_delay=1.3e-9), VDD)
    assert reads[0]["splits"] == pytest.approx([240.0] * 8, abs=0.5)
    assert reads[1]["splits"] == pytest.approx([240.0] * 8, abs=0.5)
    assert reads[0]["sae"] == pytest.approx(1.3, abs=1e-3)
    # the other word's sense input falling reads as a split of the wrong sign
    swapped = read_table()
    for bit in range(8):
        swapped[f"sbl{bit}"], swapped[f"sblb{bit}"] = swapped[f"sblb{bit}"], swapped[f"sbl{bit}"]
    assert model_bench.macro_reads(swapped, VDD)[0]["splits"] == pytest.approx([-120.0] * 8, abs=0.5)


def test_macro_read_decodes_code_word_and_margin():
    plan = [(1, 1, 0), (6, 0, 0), (3, 1, 1), (4, 0, 1), (7, 1, 1)]
    reads = model_bench.macro_reads(read_table(plan), VDD)
    assert [(read["code"], read["word"], read["margin"]) for read in reads] == plan


def test_macro_read_counts_wrong_and_stale_bits():
    reads = model_bench.macro_reads(read_table(wrong={1: [3]}), VDD)
    assert (reads[0]["wrong"], reads[0]["stale"]) == (0, 0)
    assert (reads[1]["wrong"], reads[1]["stale"]) == (1, 0)
    assert model_bench.plain_failures(reads) == 1
    # a read of 0xFF after a wrong 0x00: bit 3 ends right but never toggled
    reads = model_bench.macro_reads(read_table([(4, 1, 0), (4, 0, 0), (5, 1, 0)], wrong={1: [3]}), VDD)
    assert (reads[2]["wrong"], reads[2]["stale"]) == (0, 1)


def test_macro_read_needs_a_clock_edge_and_a_whole_read():
    columns = read_table()
    columns["clk"] = [0.0] * len(columns["time"])
    with pytest.raises(BenchError):
        model_bench.macro_reads(columns, VDD)
    with pytest.raises(BenchError):
        model_bench.macro_reads(read_table(end=35e-9), VDD)


def test_macro_read_rejects_a_pin_between_levels():
    columns = read_table()
    columns["trim1"] = [VDD / 2] * len(columns["time"])
    with pytest.raises(BenchError):
        model_bench.macro_reads(columns, VDD)


def test_macro_read_needs_sae():
    columns = read_table()
    columns["sae"] = [0.0] * len(columns["time"])
    with pytest.raises(BenchError):
        model_bench.macro_reads(columns, VDD)


def fake_read(code, word, margin=1, wrong=0, splits=None):
    return {"code": code, "word": word, "margin": margin, "wrong": wrong, "stale": 0,
            "splits": splits or [100.0] * 8, "sae": 1.0, "access": 1.5}


def test_check_plain_takes_both_words_at_each_code():
    reads = [fake_read(code, word, margin=0) for code in (1, 4, 7) for word in (1, 0)] + [fake_read(1, 1)]
    assert len(model_bench.check_plain(reads, (1, 4, 7))) == 6
    with pytest.raises(BenchError):
        model_bench.check_plain(reads[:5], (1, 4, 7))
    swapped = [reads[1], reads[0]] + reads[2:]
    with pytest.raises(BenchError):
        model_bench.check_plain(swapped, (1, 4, 7))
    with pytest.raises(BenchError):
        model_bench.check_plain([fake_read(1, 1, margin=1)] + reads[1:], (1, 4, 7))


def search_reads(start, first_pass, skip_second=True):
    """The margin reads that the deck's search makes when codes from first_pass up pass both words."""
    reads, code, lowest, highest = [], start, 8, -1
    while True:
        passes = first_pass is not None and code >= first_pass
        reads.append(fake_read(code, 0, wrong=0 if passes else 3))
        if passes or not skip_second:
            reads.append(fake_read(code, 1, wrong=0 if passes else 2))
        if passes:
            lowest = code
            if code == 0 or highest == code - 1:
                return reads
            code -= 1
        else:
            highest = code
            if code == 7 or lowest == code + 1:
                return reads
            code += 1


@pytest.mark.parametrize("start, first_pass", [(1, 3), (1, 1), (1, 0), (5, 2), (0, 0), (1, None), (6, None), (7, 7)])
def test_margin_search_finds_the_first_passing_code(start, first_pass):
    found, results = model_bench.margin_search(search_reads(start, first_pass), start)
    assert found == first_pass
    for code, passed in results.items():
        assert passed == (first_pass is not None and code >= first_pass)


def test_margin_search_fails_the_second_word_alone():
    # 0x00 passes at code 2 but 0xFF does not, so code 2 fails and code 3 is next
    reads = [fake_read(2, 0), fake_read(2, 1, wrong=1), fake_read(3, 0), fake_read(3, 1)]
    found, results = model_bench.margin_search(reads, 2)
    assert found == 3 and results == {2: False, 3: True}


def test_margin_search_rejects_a_read_out_of_order():
    reads = search_reads(1, 3)
    with pytest.raises(BenchError):
        model_bench.margin_search(reads[:-1], 1)
    with pytest.raises(BenchError):
        model_bench.margin_search(reads + [fake_read(4, 0)], 1)
    with pytest.raises(BenchError):
        model_bench.margin_search(search_reads(1, 3, skip_second=False), 1)
    with pytest.raises(BenchError):
        model_bench.margin_search(search_reads(2, 3), 1)
    with pytest.raises(BenchError):
        model_bench.margin_search([dict(read, margin=0) for read in reads], 1)


# The read deck's own control script, on a stand-in for the macro whose margin
# reads pass both words from code first_pass up, whose plain reads all pass,
# and whose split at SAE is 20 mV a code from 20 mV at code 0.
STAND_IN = """* stand-in for the macro
.param vdd=1.8
Vclk clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vsae xsae 0 PULSE(0 {vdd} 10.8n 50p 50p 5n 20n)
Vword word_b 0 dc 0
Vt0 trim0_b 0 dc 0
Vt1 trim1_b 0 dc 0
Vt2 trim2_b 0 dc 0
Vmg margin_b 0 dc 0
Ba0 a0 0 V = v(word_b)
Bmargin margin 0 V = v(margin_b)
Btrim0 trim0 0 V = v(trim0_b)
Btrim1 trim1 0 V = v(trim1_b)
Btrim2 trim2 0 V = v(trim2_b)
Bcode code 0 V = (v(trim0_b) + 2 * v(trim1_b) + 4 * v(trim2_b)) / {vdd}
Bright right 0 V = (v(margin_b) < {vdd / 2}) || (v(code) > FIRST_PASS - 0.5)
"""


def stand_in_reads(tmp_path, codes, guess_mv, first_pass):
    deck = STAND_IN.replace("FIRST_PASS", str(first_pass if first_pass is not None else 9))
    for bit in range(8):
        deck += f"Bq{bit} q{bit} 0 V = v(right) > 0.5 ? v(word_b) : {VDD} - v(word_b)\n"
        deck += f"Bsbl{bit} xsbl{bit} 0 V = {VDD} - (v(word_b) < 0.9 ? 0.02 * (v(code) + 1) : 0)\n"
        deck += f"Bsblb{bit} xsblb{bit} 0 V = {VDD} - (v(word_b) > 0.9 ? 0.02 * (v(code) + 1) : 0)\n"
    template = (ROOT / "benches" / "model_read.sp").read_text()
    control = model_bench.fill(template[template.index(".option method=gear"):],
                               model_bench.read_fields(codes, VDD, guess_mv), "model_read.sp")
    control = re.sub(r"v\(xissar\.(sae_7|sblb?\d)\)", lambda found: "v(xsae)" if found.group(1) == "sae_7"
                     else f"v(x{found.group(1)})", control)
    (tmp_path / "stand_in.sp").write_text(deck + control)
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = (result.stdout + result.stderr).lower()
    assert result.returncode == 0 and "error" not in log and "failed" not in log, result.stdout
    return model_bench.macro_reads(waveform.load(tmp_path / "model_read.dat", model_bench.READ_COLUMNS), VDD)


# The search starts one code below the guess: 100 mV lies at code 4 (start 3), 90 mV
# at 3.5 (start 3), 45 mV at 1.25 (start 1), and the others past the ends.
@pytest.mark.parametrize("guess_mv, start, first_pass", [(100, 3, 3), (90, 3, 4), (45, 1, 1), (45, 1, 0),
                                                         (45, 1, None), (100, 3, 6), (5, 0, 2), (500, 7, 7)])
def test_read_deck_searches_as_the_bench_expects(tmp_path, guess_mv, start, first_pass):
    reads = stand_in_reads(tmp_path, (1, 4, 7), guess_mv, first_pass)
    plain = model_bench.check_plain(reads, (1, 4, 7))
    # the stand-in's Q follows the inputs as they are set, before the clock, so only levels count
    assert sum(read["wrong"] for read in plain) == 0
    assert model_bench.split_points(plain) == pytest.approx({1: 40.0, 4: 100.0, 7: 160.0}, abs=0.5)
    assert reads[len(plain)]["code"] == start
    found, results = model_bench.margin_search(reads[len(plain):], start)
    assert found == first_pass
    assert all(passed == (first_pass is not None and code >= first_pass) for code, passed in results.items())


def test_read_deck_without_search_makes_the_plain_reads_alone(tmp_path):
    reads = stand_in_reads(tmp_path, (5,), None, 3)
    assert len(reads) == 2
    assert [(read["code"], read["word"], read["margin"]) for read in reads] == [(5, 1, 0), (5, 0, 0)]


def test_split_points_average_both_words_and_bits():
    reads = [fake_read(1, 1, splits=[10.0] * 8), fake_read(1, 0, splits=[20.0] * 4 + [30.0] * 4),
             fake_read(4, 1, splits=[100.0] * 8), fake_read(4, 0, splits=[110.0] * 8)]
    assert model_bench.split_points(reads) == pytest.approx({1: 17.5, 4: 105.0})


def test_split_between_interpolates_and_stays_inside():
    points = {1: 30.0, 4: 120.0, 7: 240.0}
    assert model_bench.split_between(points, 4) == 120.0
    assert model_bench.split_between(points, 2) == pytest.approx(60.0)
    assert model_bench.split_between(points, 6) == pytest.approx(200.0)
    for code in (0, 8):
        with pytest.raises(BenchError):
            model_bench.split_between(points, code)


# fits on the macro

MACRO_PARAMS = {"d_rwl": 0.3, "d_fire": 0.2, "tau_rbl": 0.1, "tau_trim": 0.02, "d_wl": 0.5, "margin_mv": 40.0}


def line_points(rate, develop, codes=(1, 4, 7)):
    """The split (mV) at each code if it grows at rate (mV/ns) from d_wl + develop (ns)."""
    return {code: rate * (model_bench.model_sae(MACRO_PARAMS, code) - MACRO_PARAMS["d_wl"] - develop)
            for code in codes}


def test_model_sae_is_the_model_equation():
    assert model_bench.model_sae(MACRO_PARAMS, 0) == pytest.approx(0.6)
    assert model_bench.model_sae(MACRO_PARAMS, 5) == pytest.approx(0.7)


def test_split_fit_recovers_rate_and_start():
    fit, residual = model_bench.split_fit(line_points(1500.0, 0.05), MACRO_PARAMS)
    assert fit["split_rate"] == pytest.approx(1500.0, rel=1e-6)
    assert fit["d_develop"] == pytest.approx(0.05, abs=1e-6)
    assert residual == pytest.approx(0.0, abs=1e-6)
    fit, _ = model_bench.split_fit(line_points(3000.0, -0.02), MACRO_PARAMS)
    assert fit["split_rate"] == pytest.approx(3000.0, rel=1e-6)
    assert fit["d_develop"] == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("code, change, largest", [(4, -6.0, 4.0), (4, 6.0, 4.0), (7, 6.0, 2.0), (1, -6.0, 2.0)])
def test_split_fit_reports_its_largest_residual(code, change, largest):
    # 6 mV off in the middle of three points leaves 4 there and 2 at each end; 6 mV off at
    # an end leaves 1 at each end and 2 in the middle
    points = line_points(1500.0, 0.05)
    points[code] += change
    _, residual = model_bench.split_fit(points, MACRO_PARAMS)
    assert residual == pytest.approx(largest, abs=1e-6)


def test_split_fit_rejects_a_falling_split_or_too_few_codes():
    with pytest.raises(BenchError):
        model_bench.split_fit({1: 100.0, 4: 60.0, 7: 20.0}, MACRO_PARAMS)
    with pytest.raises(BenchError):
        model_bench.split_fit({1: 30.0, 7: 200.0}, MACRO_PARAMS)


def decision_params(rate=1000.0, develop=0.05):
    # SAE at 0.6 + 0.02 c ns, split from 0.55 ns at rate: 50 + 20 c mV at SAE for rate 1000
    return dict(MACRO_PARAMS, split_rate=rate, d_develop=develop, margin_mv=95.0)


def test_decision_delay_takes_the_middle_of_the_bracket():
    # the split reaches 95 mV at 0.645 ns; code 2 fires SAE at 0.64 and code 1 at 0.62
    assert model_bench.decision_delay(2, decision_params()) == pytest.approx((0.005 + 0.025) / 2, abs=1e-9)
    # at twice the rate the split reaches 95 mV at 0.5975 ns, before SAE at any code
    assert model_bench.decision_delay(1, decision_params(rate=2000.0)) == 0.0
    assert model_bench.decision_delay(0, decision_params(rate=2000.0)) == 0.0


def test_decision_delay_lower_bound_is_zero():
    # from 0.53 ns code 2 passes at SAE (110 mV) and code 1 needs 5 ps more: bracket [0, 0.005)
    assert model_bench.decision_delay(2, decision_params(develop=0.03)) == pytest.approx(0.0025, abs=1e-9)


def test_decision_delay_without_a_failing_or_passing_code():
    # first pass at code 0: the least delay that passes code 0, 0.045 ns
    assert model_bench.decision_delay(0, decision_params()) == pytest.approx(0.045, abs=1e-9)
    # nothing passes: the middle of [0, need(7)); code 7 fires SAE at 0.74 ns, past 0.645
    assert model_bench.decision_delay(None, decision_params()) == 0.0
    # from 0.75 ns the split reaches 95 mV at 0.845 ns, 105 ps after code 7's SAE
    assert model_bench.decision_delay(None, decision_params(develop=0.25)) == pytest.approx(0.105 / 2, abs=1e-9)


def test_decision_delay_holds_zero_when_the_model_passes_early():
    # at SAE the model passes code 3 (110 mV) that the macro fails
    assert model_bench.decision_delay(4, decision_params()) == 0.0


def test_held_by_search_adds_one_up_to_7():
    assert [model_bench.held_by_search(code) for code in (0, 3, 6, 7, None)] == [1, 4, 7, 7, 7]


def test_split_error_is_relative_to_the_macro():
    assert model_bench.split_error(110.0, 100.0) == pytest.approx(10.0)
    assert model_bench.split_error(80.0, 100.0) == pytest.approx(20.0)
    assert model_bench.split_error(100.0, 80.0) == pytest.approx(25.0)
    for transistor in (0.0, -5.0):
        with pytest.raises(BenchError):
            model_bench.split_error(50.0, transistor)


def test_check_model_catches_a_differing_equation():
    params = dict(decision_params(), d_wl=0.5)
    codes = {code: {"sae": model_bench.model_sae(params, code),
                    "split": model_bench.model_split(params, model_bench.model_sae(params, code))}
             for code in range(8)}
    model_bench.check_model(codes, params)
    codes[5]["split"] *= 2
    with pytest.raises(BenchError):
        model_bench.check_model(codes, params)
    codes[5]["split"] /= 2
    codes[2]["sae"] += 0.01
    with pytest.raises(BenchError):
        model_bench.check_model(codes, params)


# fits and parsing

def test_threshold_from_ratio_inverts_the_law():
    vt = 0.6
    ratio = (1.65 / 1.8) * ((1.8 - vt) / (1.65 - vt)) ** model_bench.ALPHA
    assert model_bench.threshold_from_ratio(ratio, 1.8, 1.65) == pytest.approx(vt, abs=1e-6)


def test_threshold_from_ratio_rejects_a_faster_low_supply():
    with pytest.raises(BenchError):
        model_bench.threshold_from_ratio(0.5, 1.8, 1.65)


def test_port_capacitances_read_every_port():
    text = "\n".join(f"c_{port} = {index + 2.5}" for index, port in enumerate(model_bench.PORTS))
    found = model_bench.port_capacitances("noise\n" + text)
    assert found["pre_b"] == 2.5 and found["wl0"] == 2.5 + len(model_bench.PORTS) - 1


def test_port_capacitances_fail_on_a_missing_or_garbled_port():
    lines = [f"c_{port} = 5.0" for port in model_bench.PORTS]
    with pytest.raises(BenchError):
        model_bench.port_capacitances("\n".join(lines[1:]))
    lines[2] = f"c_{model_bench.PORTS[2]} = five"
    with pytest.raises(BenchError):
        model_bench.port_capacitances("\n".join(lines))


def test_parse_search_needs_every_code():
    lines = [f"code {code} split_mv {code * 10.0} access_ns 1.5 sae_ns 1.0 decision_mv {code * 12.0}"
             for code in range(8)]
    codes, held, fail = model_bench.parse_search("\n".join(lines + ["held_code 5", "search_fail 0"]))
    assert held == 5 and fail == 0 and codes[3]["split"] == 30.0 and codes[3]["decide"] == 36.0
    with pytest.raises(BenchError):
        model_bench.parse_search("\n".join(lines[:7] + ["held_code 5", "search_fail 0"]))
    with pytest.raises(BenchError):
        model_bench.parse_search("\n".join(lines))


# the model's equations, in Icarus

PARAMS = {"v_fit": 1.8, "vt_gate": 0.5, "vt_cell": 0.6, "alpha": 1.3, "d_rwl": 0.3, "tau_rbl": 0.2,
          "tau_trim": 0.04, "d_fire": 0.25, "d_wl": 0.6, "d_develop": 0.05, "split_rate": 1000.0,
          "d_sense": 0.4, "tau_sense": 0.05, "split_ref": 200.0, "margin_mv": 60.0, "t_decide": 0.0}


def run_model_search(tmp_path, params, vdd):
    path = tmp_path / "params.txt"
    path.write_text("# test parameters\n" + "\n".join(f"{name} {value}" for name, value in params.items()) + "\n")
    image = tmp_path / "model_search"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/trim_search.sv", "model/issar_model.sv",
                    "model/model_search.sv"], cwd=ROOT, check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={path}", f"+vdd={vdd}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    return result


def test_model_equations_at_the_fit_supply(tmp_path):
    result = run_model_search(tmp_path, PARAMS, 1.8)
    codes, held, fail = model_bench.parse_search(result.stdout)
    for code in range(8):
        sae = 0.3 + 0.25 + 0.2 + 0.04 * code
        split = max(1000.0 * (sae - 0.65), 0.0)
        assert codes[code]["sae"] == pytest.approx(sae, abs=1e-4)
        assert codes[code]["split"] == pytest.approx(split, abs=0.01)
        assert codes[code]["access"] == pytest.approx(sae + 0.4 + 0.05 * math.log(200.0 / max(split, 1.0)), abs=1e-3)
        assert codes[code]["decide"] == pytest.approx(split, abs=0.01)
    # split 100 + 40 a code: code 0 already clears the 60 mV margin
    assert (held, fail) == (1, 0)


def test_model_judges_margin_reads_after_sae(tmp_path):
    # 200 mV of margin: at SAE code 3 (220 mV) passes first; 30 ps later the split is 30 mV more,
    # so code 2 (180 + 30 mV) passes, while the plain split stays the one at SAE
    params = dict(PARAMS, margin_mv=200.0, t_decide=0.03)
    codes, held, fail = model_bench.parse_search(run_model_search(tmp_path, params, 1.8).stdout)
    assert (held, fail) == (3, 0)
    assert codes[2]["split"] == pytest.approx(180.0, abs=0.01)
    assert codes[2]["decide"] == pytest.approx(210.0, abs=0.01)
    codes, held, _ = model_bench.parse_search(run_model_search(tmp_path, dict(params, t_decide=0.0), 1.8).stdout)
    assert held == 4 and codes[2]["decide"] == pytest.approx(180.0, abs=0.01)


def test_model_scales_the_decision_delay_with_the_logic(tmp_path):
    params = dict(PARAMS, t_decide=0.03)
    codes, _, _ = model_bench.parse_search(run_model_search(tmp_path, params, 1.62).stdout)
    gate = (1.62 / 1.8) * ((1.8 - 0.5) / (1.62 - 0.5)) ** 1.3
    cell = ((1.62 - 0.6) / (1.8 - 0.6)) ** 1.3
    extra = 1000.0 * cell * 0.03 * gate
    assert codes[4]["decide"] - codes[4]["split"] == pytest.approx(extra, abs=0.01)


def test_model_scales_with_supply(tmp_path):
    codes, _, _ = model_bench.parse_search(run_model_search(tmp_path, PARAMS, 1.62).stdout)
    gate = (1.62 / 1.8) * ((1.8 - 0.5) / (1.62 - 0.5)) ** 1.3
    cell = (1.62 / 1.8) * ((1.8 - 0.6) / (1.62 - 0.6)) ** 1.3
    assert codes[2]["sae"] == pytest.approx(0.55 * gate + 0.28 * cell, abs=1e-4)


def test_model_search_holds_7_and_fails_when_no_code_passes(tmp_path):
    params = dict(PARAMS, margin_mv=500.0)
    _, held, fail = model_bench.parse_search(run_model_search(tmp_path, params, 1.8).stdout)
    assert (held, fail) == (7, 1)


@pytest.mark.parametrize("name", ["tau_trim", "t_decide"])
def test_model_rejects_a_missing_parameter(tmp_path, name):
    params = dict(PARAMS)
    del params[name]
    result = run_model_search(tmp_path, params, 1.8)
    assert result.returncode != 0 or "held_code" not in result.stdout


def test_fill_leaves_no_field():
    text = ".include @HEADER@\n.param code=@CODE@\nV1 a 0 {vdd}\n"
    assert model_bench.fill(text, {"HEADER": "h.spice", "CODE": 5}, "deck") == ".include h.spice\n.param code=5\nV1 a 0 {vdd}\n"
    with pytest.raises(BenchError):
        model_bench.fill(text, {"HEADER": "h.spice"}, "deck")


# modes

@pytest.mark.parametrize("arguments, mode", [(["fit"], ("fit", None)), (["full"], ("full", None)),
                                             (["--read", "5"], ("read", 5)), (["--read", "0"], ("read", 0))])
def test_parse_mode_takes_each_mode(arguments, mode):
    assert model_bench.parse_mode(arguments) == mode


@pytest.mark.parametrize("arguments", [[], ["Fit"], ["fast"], ["fit", "full"], ["full", "5"], ["read", "5"],
                                       ["--read"], ["--read", "8"], ["--read", "12"], ["--read", "5", "6"]])
def test_main_fails_on_a_missing_or_unknown_mode(monkeypatch, tmp_path, arguments):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["model_bench.py"] + arguments)
    with pytest.raises(BenchError):
        model_bench.main()
    assert list(tmp_path.iterdir()) == []


def test_script_exits_non_zero_without_a_mode(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "mode" in result.stderr


# the model table

def test_model_table_takes_the_agreement_figures(tmp_path, monkeypatch, capsys):
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_table
    folder = tmp_path / "build" / "model-params"
    folder.mkdir(parents=True)
    figures = {name: f"{index + 1.5}" for index, name in enumerate(model_table.FIGURES)}
    line = "model tt: " + ", ".join(f"{name}={value}" for name, value in figures.items())
    (folder / "tt.log").write_text(line + "\n")
    monkeypatch.setattr(model_table, "ROOT", tmp_path)
    model_table.main(["tt"])
    rows = [row for row in capsys.readouterr().out.splitlines() if not row.startswith("#")]
    assert rows[0].split(",") == ["corner"] + model_table.FIGURES
    assert rows[1].split(",") == ["tt"] + list(figures.values())
    for name in ("split_error_pct", "t_decide_ns", "transistor_held_code"):
        (folder / "tt.log").write_text(line.replace(f"{name}=", "other=") + "\n")
        with pytest.raises(SystemExit):
            model_table.main(["tt"])

"""Tests of the model bench's measurements and fits on synthetic tables, and of the model's equations."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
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


def test_slice_fit_recovers_rate_start_and_margin():
    fit = model_bench.slice_parameters(model_bench.slice_reads(slice_table(), VDD))
    assert fit["split_rate"] == pytest.approx(1500.0, rel=0.01)
    assert fit["d_develop"] == pytest.approx(0.09, abs=0.002)
    assert fit["margin_mv"] == pytest.approx(60.0, abs=0.5)
    assert fit["d_sense"] == pytest.approx(0.5, abs=0.002)
    short_split, long_split = 1500 * 0.06, 1500 * 0.21
    assert fit["tau_sense"] == pytest.approx(0.05 / math.log(long_split / short_split), rel=0.02)


def test_slice_fit_doubles_with_the_rate():
    fit = model_bench.slice_parameters(model_bench.slice_reads(slice_table(rate=3000.0), VDD))
    assert fit["split_rate"] == pytest.approx(3000.0, rel=0.01)


def test_slice_fit_rejects_a_wrong_bit():
    with pytest.raises(BenchError):
        model_bench.slice_reads(slice_table(wrong_read=2), VDD)


def test_slice_fit_rejects_a_negative_margin():
    with pytest.raises(BenchError):
        model_bench.slice_parameters(model_bench.slice_reads(slice_table(margin=-0.02), VDD))


# macro read

def read_table(q_delays=(0.8e-9,) * 8, late_bit=None, wrong_bit=None, split=0.12):
    traces = {"clk": [(0.0, 0.0)], "sae": [(0.0, 0.0)]}
    for bit in range(8):
        traces[f"q{bit}"] = [(0.0, 0.0)]
        traces[f"sbl{bit}"] = [(0.0, VDD)]
        traces[f"sblb{bit}"] = [(0.0, VDD)]
    for read, expected in ((0, 1), (1, 0)):
        edge = (10 + 20 * read) * 1e-9
        sae = edge + 1.0e-9
        add_edge(traces["clk"], edge, 0.0, VDD)
        add_edge(traces["clk"], edge + 10e-9, VDD, 0.0)
        add_edge(traces["sae"], sae, 0.0, VDD)
        add_edge(traces["sae"], edge + 9.5e-9, VDD, 0.0)
        for bit in range(8):
            low = traces[f"sblb{bit}" if expected else f"sbl{bit}"]
            low.append((edge + 0.8e-9, VDD))
            low.append((sae, VDD - split))
            low.append((edge + 9.6e-9, VDD))
            if bit == wrong_bit and read == 1:
                continue
            delay = q_delays[bit] + (0.5e-9 if bit == late_bit and read == 0 else 0.0)
            add_edge(traces[f"q{bit}"], edge + delay, (1 - expected) * VDD, expected * VDD)
    return table(traces, 40e-9)


def test_macro_read_takes_the_last_bit():
    reads = model_bench.macro_reads(read_table(late_bit=5), VDD)
    assert reads[0]["access"] == pytest.approx(1.3, abs=1e-3)
    assert reads[1]["access"] == pytest.approx(0.8, abs=1e-3)
    assert reads[0]["splits"] == pytest.approx([120.0] * 8, abs=0.5)
    assert reads[1]["splits"] == pytest.approx([120.0] * 8, abs=0.5)


@pytest.mark.parametrize("late_bit", [0, 7])
def test_macro_read_latest_bit_either_end(late_bit):
    assert model_bench.macro_reads(read_table(late_bit=late_bit), VDD)[0]["access"] == pytest.approx(1.3, abs=1e-3)


def test_macro_read_counts_a_wrong_bit():
    reads = model_bench.macro_reads(read_table(wrong_bit=3), VDD)
    assert reads[1]["wrong"] == 1 and reads[0]["wrong"] == 0


def test_macro_read_needs_two_clock_edges():
    columns = read_table()
    columns["clk"] = [0.0] * len(columns["time"])
    with pytest.raises(BenchError):
        model_bench.macro_reads(columns, VDD)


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
    lines = [f"code {code} split_mv {code * 10.0} access_ns 1.5 sae_ns 1.0" for code in range(8)]
    codes, held, fail = model_bench.parse_search("\n".join(lines + ["held_code 5", "search_fail 0"]))
    assert held == 5 and fail == 0 and codes[3]["split"] == 30.0
    with pytest.raises(BenchError):
        model_bench.parse_search("\n".join(lines[:7] + ["held_code 5", "search_fail 0"]))
    with pytest.raises(BenchError):
        model_bench.parse_search("\n".join(lines))


# the model's equations, in Icarus

PARAMS = {"v_fit": 1.8, "vt_gate": 0.5, "vt_cell": 0.6, "alpha": 1.3, "d_rwl": 0.3, "tau_rbl": 0.2,
          "tau_trim": 0.04, "d_fire": 0.25, "d_wl": 0.6, "d_develop": 0.05, "split_rate": 1000.0,
          "d_sense": 0.4, "tau_sense": 0.05, "split_ref": 200.0, "margin_mv": 60.0}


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
    # split 100 + 40 a code: code 0 already clears the 60 mV margin
    assert (held, fail) == (1, 0)


def test_model_scales_with_supply(tmp_path):
    codes, _, _ = model_bench.parse_search(run_model_search(tmp_path, PARAMS, 1.62).stdout)
    gate = (1.62 / 1.8) * ((1.8 - 0.5) / (1.62 - 0.5)) ** 1.3
    cell = (1.62 / 1.8) * ((1.8 - 0.6) / (1.62 - 0.6)) ** 1.3
    assert codes[2]["sae"] == pytest.approx(0.55 * gate + 0.28 * cell, abs=1e-4)


def test_model_search_holds_7_and_fails_when_no_code_passes(tmp_path):
    params = dict(PARAMS, margin_mv=500.0)
    _, held, fail = model_bench.parse_search(run_model_search(tmp_path, params, 1.8).stdout)
    assert (held, fail) == (7, 1)


def test_model_rejects_a_missing_parameter(tmp_path):
    params = dict(PARAMS)
    del params["tau_trim"]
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

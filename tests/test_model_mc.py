"""Tests of the Monte Carlo script's readers and the sizing of the fixed designs, and of the model table."""

import math
import subprocess
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_mc  # noqa: E402


def write_samples(folder, corner, values, name="replica_ps"):
    for index, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"noise line\n{name}          =  {value:.6e}\nother = 1\n")


def test_spread_gives_mean_and_sample_sigma(tmp_path):
    values = [100.0 + (4.0 if index % 2 else -4.0) for index in range(30)]
    write_samples(tmp_path, "tt", values)
    mean, sigma = model_mc.spread(tmp_path, "tt", ["replica_ps"])["replica_ps"]
    assert mean == pytest.approx(100.0)
    assert sigma == pytest.approx(4.0 * math.sqrt(30 / 29))


def test_spread_fails_on_a_missing_sample_or_figure(tmp_path):
    write_samples(tmp_path / "short", "tt", [1.0] * 29)
    with pytest.raises(RuntimeError):
        model_mc.spread(tmp_path / "short", "tt", ["replica_ps"])
    write_samples(tmp_path / "other", "tt", [1.0] * 30, name="cell_read_ua")
    with pytest.raises(RuntimeError):
        model_mc.spread(tmp_path / "other", "tt", ["replica_ps"])


def test_reuse_without_earlier_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_mc, "BUILD", tmp_path)
    with pytest.raises(RuntimeError):
        model_mc.mismatch_runs(True)


def test_mismatch_runs_every_bench_and_corner_and_stop_on_a_failure(tmp_path, monkeypatch):
    lock = threading.Lock()
    seen = {"active": 0, "most": 0, "runs": []}

    def simulate(config, bench, corner):
        with lock:
            seen["active"] += 1
            seen["most"] = max(seen["most"], seen["active"])
            seen["runs"].append((bench, corner))
        with lock:
            seen["active"] -= 1
        if (bench, corner) == ("replica_mismatch", "fs"):
            raise RuntimeError("replica_mismatch at fs failed")

    monkeypatch.setattr(model_mc, "BUILD", tmp_path)
    monkeypatch.setattr(model_mc, "simulate", simulate)
    with pytest.raises(RuntimeError, match="replica_mismatch at fs"):
        model_mc.mismatch_runs(False)
    assert seen["most"] <= model_mc.SIMULTANEOUS == 3
    assert sorted(seen["runs"]) == sorted((bench, corner) for corner in model_mc.CORNERS
                                          for bench in ("sa_offset", "replica_mismatch"))


def sizing(*corners):
    """Corners of (chain unit, [(SAE need, weakest bit at codes 0 to 7), ...])."""
    return {f"corner{index}": (unit, [model_mc.Part(need, margins) for need, margins in parts])
            for index, (unit, parts) in enumerate(corners)}


FLAT = [100.0] * 8


def test_chain_is_the_largest_need_in_units_of_its_own_corner():
    # the largest need in ns is at the slow corner, the largest in units at the fast one
    fast = (1.0, [(1.5, FLAT), (0.5, FLAT)])
    slow = (2.0, [(2.5, FLAT), (2.0, FLAT)])
    assert model_mc.chain_units(sizing(fast, slow)) == (1.5, "corner0", 0)
    assert model_mc.chain_units(sizing(slow, fast)) == (1.5, "corner1", 0)
    fast_reversed = (1.0, [(0.5, FLAT), (1.5, FLAT)])
    assert model_mc.chain_units(sizing(fast_reversed, slow)) == (1.5, "corner0", 1)

    slower = (2.0, [(3.5, FLAT)])
    assert model_mc.chain_units(sizing(fast, slower)) == (1.75, "corner1", 0)
    assert model_mc.chain_units(sizing(slower, fast)) == (1.75, "corner0", 0)


def test_chain_rounds_up():
    assert model_mc.chain_units(sizing((3.0, [(1.0, FLAT)])))[0] == 0.333334


def test_code_is_the_lowest_that_every_part_reads_at():
    weak = [-10.0, 20.0, 79.99, 80.0, 95.0, 110.0, 125.0, 140.0]
    strong = [40.0, 81.0, 96.0, 111.0, 126.0, 141.0, 156.0, 171.0]
    late = [-10.0, -10.0, -10.0, 5.0, 50.0, 79.0, 90.0, 100.0]
    assert model_mc.lowest_code(sizing((1.0, [(1.0, weak), (1.0, strong)]))) == 3
    assert model_mc.lowest_code(sizing((1.0, [(1.0, strong), (1.0, weak)]))) == 3
    assert model_mc.lowest_code(sizing((1.0, [(1.0, strong)]))) == 1
    assert model_mc.lowest_code(sizing((1.0, [(1.0, weak)]), (1.0, [(1.0, late)]))) == 6
    assert model_mc.lowest_code(sizing((1.0, [(1.0, late)]), (1.0, [(1.0, weak)]))) == 6


def test_no_code_when_a_part_never_reads():
    never = [-10.0, 0.0, 20.0, 40.0, 60.0, 70.0, 75.0, 79.9]
    assert model_mc.lowest_code(sizing((1.0, [(1.0, FLAT), (1.0, never)]))) is None
    assert model_mc.lowest_code(sizing((1.0, [(1.0, never)]), (1.0, [(1.0, FLAT)]))) is None


def test_sizing_on_no_parts_fails():
    with pytest.raises(RuntimeError):
        model_mc.chain_units(sizing((1.0, [])))
    with pytest.raises(RuntimeError):
        model_mc.lowest_code(sizing((1.0, [])))


SIZING_OUTPUT = """chain_unit_ns = 1.250000000
part 0 need_sae_ns 1.500000000 margin_mv 0 10 20 30 40 50 60 70
part 1 need_sae_ns 1.600000000 margin_mv 0 11 21 31 41 51 61 71
benches/model_mc.sv:237: $finish called at 100 (1ps)
"""


def test_sizing_output_is_read(monkeypatch):
    monkeypatch.setattr(model_mc, "PARTS", 2)
    unit, parts = model_mc.parse_sizing(SIZING_OUTPUT, "tt")
    assert unit == 1.25
    assert parts[1] == (1.6, [0.0, 11.0, 21.0, 31.0, 41.0, 51.0, 61.0, 71.0])


@pytest.mark.parametrize("old, new", [
    ("part 1 need_sae_ns 1.600000000 margin_mv 0 11 21 31 41 51 61 71\n", ""),
    ("margin_mv 0 11 21", "margin_mv 0 1x 21"),
    ("margin_mv 0 11 21", "margin_mv 0 nan 21"),
    (" 61 71\n", " 61\n"),
    ("part 1 ", "part 2 "),
    ("need_sae_ns 1.600000000", "need_sae_ns 0"),
    ("chain_unit_ns = 1.250000000\n", ""),
])
def test_short_or_garbled_sizing_output_fails(monkeypatch, old, new):
    monkeypatch.setattr(model_mc, "PARTS", 2)
    with pytest.raises(RuntimeError):
        model_mc.parse_sizing(SIZING_OUTPUT.replace(old, new), "tt")


def figures_output(held_5):
    lines = [f"held {code} = {held_5 if code == 5 else 0}" for code in range(8)]
    lines += [f"{name} = 1.0" for name in model_mc.FIGURES if not name.startswith("held_")]
    return "\n".join(lines) + "\n"


def test_missing_figure_or_short_histogram_fails(monkeypatch):
    monkeypatch.setattr(model_mc, "PARTS", 2)
    assert model_mc.parse_figures(figures_output(2), "tt")["held_5"] == 2
    with pytest.raises(RuntimeError):
        model_mc.parse_figures(figures_output(1), "tt")
    with pytest.raises(RuntimeError):
        model_mc.parse_figures(figures_output(2).replace("chain_access_max_ns", "chain_access"), "tt")


# At V_fit every scale is 1: the split starts at d_wl + d_develop = 1 ns and
# grows 100 mV/ns, the chain unit d_rwl + d_fire + d_wl is 1 ns, and code c
# fires SAE at d_rwl + d_fire + tau_rbl + c tau_trim = 1 + 0.15 c ns.
SYNTHETIC = """v_fit 1.8
vt_gate 0.5
vt_cell 0.5
alpha 1.3
d_rwl 0.25
tau_rbl 0.5
tau_trim 0.15
d_fire 0.25
d_wl 0.5
d_develop 0.5
split_rate 100
d_sense 0.5
tau_sense 0.01
split_ref 100
margin_mv 50
t_decide 0
"""


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_mc")
    image = folder / "model_mc"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/trim_search.sv", "model/issar_model.sv",
                             "benches/model_mc.sv"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    params = folder / "synthetic.txt"
    params.write_text(SYNTHETIC)
    return image, params


def run(bench, *plusargs, parts=3, offset=0, cell=0, params=None):
    image, synthetic = bench
    return subprocess.run(["vvp", "-n", str(image), f"+params={params or synthetic}", f"+parts={parts}", "+seed=1",
                           f"+sigma_offset_mv={offset}", "+sigma_replica=0", f"+sigma_cell={cell}", *plusargs],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_bench_sizes_nominal_parts_exactly(bench, monkeypatch):
    monkeypatch.setattr(model_mc, "PARTS", 3)
    result = run(bench, "+read_margin_mv=80", "+sizing")
    assert result.returncode == 0, result.stdout + result.stderr
    unit, parts = model_mc.parse_sizing(result.stdout, "synthetic")
    assert unit == pytest.approx(1.0)
    for part in parts:
        assert part.need_sae_ns == pytest.approx(1.8, abs=1e-9)
        assert part.margins_mv == pytest.approx([0.0, 15.0, 30.0, 45.0, 60.0, 75.0, 90.0, 105.0])

    corners = {"synthetic": (unit, parts)}
    assert model_mc.chain_units(corners)[0] == pytest.approx(1.8, abs=2e-6)
    assert model_mc.lowest_code(corners) == 6


def test_bench_reads_nominal_parts_on_both_designs(bench, monkeypatch):
    monkeypatch.setattr(model_mc, "PARTS", 3)
    result = run(bench, "+read_margin_mv=80", "+chain_units=1.800001", "+replica_code=6")
    assert result.returncode == 0, result.stdout + result.stderr
    values = model_mc.parse_figures(result.stdout, "synthetic")

    # the search passes code 4 (60 mV against the 50 mV margin) and holds 5
    assert values["held_5"] == 3
    trimmed = 1.75 + 0.5 + 0.01 * math.log(100 / 75)
    chain = 1.800001 + 0.5 + 0.01 * math.log(100 / 80.0001)
    replica = 1.9 + 0.5 + 0.01 * math.log(100 / 90)
    assert values["access_max_ns"] == pytest.approx(trimmed, abs=1e-4)
    assert values["weakest_min_mv"] == pytest.approx(75.0)
    assert values["chain_sae_ns"] == pytest.approx(1.8, abs=1e-4)
    assert values["chain_short_parts"] == 0
    assert values["chain_weakest_min_mv"] == pytest.approx(80.0, abs=0.01)
    assert values["chain_access_max_ns"] == pytest.approx(chain, abs=1e-4)
    assert values["chain_saved_min_ns"] == pytest.approx(chain - trimmed, abs=1e-4)
    assert values["replica_short_parts"] == 0
    assert values["replica_weakest_min_mv"] == pytest.approx(90.0)
    assert values["replica_saved_mean_ns"] == pytest.approx(replica - trimmed, abs=1e-4)


def test_bench_counts_parts_short_of_the_margin(bench, monkeypatch):
    monkeypatch.setattr(model_mc, "PARTS", 3)
    result = run(bench, "+read_margin_mv=80", "+chain_units=1.79", "+replica_code=5")
    values = model_mc.parse_figures(result.stdout, "synthetic")
    assert values["chain_short_parts"] == 3
    assert values["replica_short_parts"] == 3


def test_weakest_bit_takes_the_largest_offset_of_either_sign(bench, monkeypatch):
    """With offsets alone, code c leaves 15 c mV less the largest offset magnitude on the weakest bit.
    The search passes a code when that is above its 50 mV margin and holds the next code, and it
    reads through the model's own rule, so its histogram checks the weakest bit."""
    monkeypatch.setattr(model_mc, "PARTS", 200)
    sized = run(bench, "+read_margin_mv=80", "+sizing", parts=200, offset=12)
    read = run(bench, "+read_margin_mv=80", "+chain_units=2", "+replica_code=7", parts=200, offset=12)
    assert sized.returncode == 0 and read.returncode == 0, sized.stderr + read.stderr
    unit, parts = model_mc.parse_sizing(sized.stdout, "synthetic")
    values = model_mc.parse_figures(read.stdout, "synthetic")

    expected = [0] * 8
    failures = 0
    for part in parts:
        largest = 105.0 - part.margins_mv[7]
        assert part.need_sae_ns == pytest.approx(1.0 + (80.0 + largest) / 100.0, abs=1e-6)
        passing = [code for code in range(8) if part.margins_mv[code] > 50.0]
        expected[min(passing[0] + 1, 7) if passing else 7] += 1
        failures += not passing
    assert len(set(expected)) > 2
    assert [values[f"held_{code}"] for code in range(8)] == expected
    assert values["search_failures"] == failures


def test_weakest_bit_takes_the_weakest_cell(bench, monkeypatch):
    monkeypatch.setattr(model_mc, "PARTS", 20)
    result = run(bench, "+read_margin_mv=80", "+sizing", parts=20, cell=0.05)
    assert result.returncode == 0, result.stderr
    for part in model_mc.parse_sizing(result.stdout, "synthetic")[1]:
        weakest = part.margins_mv[7] / 105.0
        assert 0.5 < weakest < 1.0
        assert part.margins_mv == pytest.approx([15.0 * code * weakest for code in range(8)])
        assert part.need_sae_ns == pytest.approx(1.0 + 80.0 / (100.0 * weakest), abs=1e-6)


def test_bench_with_a_short_parameter_file_fails(bench, tmp_path):
    params = tmp_path / "short.txt"
    params.write_text(SYNTHETIC.replace("tau_trim 0.15\n", ""))
    assert run(bench, "+read_margin_mv=80", "+sizing", params=params).returncode != 0
    assert run(bench, "+read_margin_mv=80", "+sizing", params=tmp_path / "missing.txt").returncode != 0


@pytest.mark.parametrize("plusargs", [
    ["+sizing"],
    ["+read_margin_mv=80"],
    ["+read_margin_mv=80", "+chain_units=1.8"],
    ["+read_margin_mv=80", "+chain_units=1.8", "+replica_code=8"],
])
def test_bench_without_its_inputs_fails(bench, plusargs):
    assert run(bench, *plusargs).returncode != 0


def test_model_table_fails_on_a_missing_figure(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_table
    folder = tmp_path / "build" / "model-params"
    folder.mkdir(parents=True)
    (folder / "tt.log").write_text("model tt: held_code=5, access_ns=1.5, split_mv=113\n")
    monkeypatch.setattr(model_table, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        model_table.main(["tt"])

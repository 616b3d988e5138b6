"""Icarus runs of the whole bench's sequencer and trim search."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/trim_search.sv", "benches/whole_sequencer.sv", "tests/rtl/tb_whole_sequencer.sv"]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    image = tmp_path_factory.mktemp("rtl") / "tb_whole_sequencer"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", "tests/cases", "-o", str(image)] + SOURCES,
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stderr.lower(), result.stderr
    return image


def simulate(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary and int(summary.group(2)) == 0 and int(summary.group(1)) > 0, result.stdout
    return result.stdout


@pytest.mark.parametrize("threshold, code, passed", [(0, 1, 1), (3, 4, 1), (6, 7, 1), (7, 7, 1), (8, 7, 0)])
def test_search_and_sequence(testbench, threshold, code, passed):
    output = simulate(testbench, f"+threshold={threshold}")
    assert f"code {code}, pass {passed}, fail {int(threshold > 7)}" in output


@pytest.mark.parametrize("threshold", [0, 3])
def test_wrong_word_gives_no_pass(testbench, threshold):
    output = simulate(testbench, f"+threshold={threshold}", "+stuck_word=10")
    assert f"code {threshold + 1}, pass 0, fail 0" in output


def test_sequencer_compiles_for_ngspice(tmp_path):
    image = tmp_path / "whole_sequencer"
    result = subprocess.run(["iverilog", "-g2012", "-I", "tests/cases", "-o", str(image),
                             "rtl/trim_search.sv", "benches/whole_sequencer.sv"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and image.exists(), result.stderr


def test_sequencer_runs_in_ngspice(tmp_path):
    """The sequencer under d_cosim: two writes from 60 ns, margin reads from 100 ns, code 1 from 140 ns.

    With Q held low every search read fails, so the search steps to code 1
    after the two reads of code 0. A port wider than the Icarus shim's 32
    bits made this deck hang at the first access, so a time-out fails here.
    """
    image = tmp_path / "whole_sequencer"
    result = subprocess.run(["iverilog", "-g2012", "-I", "tests/cases", "-o", str(image),
                             "rtl/trim_search.sv", "benches/whole_sequencer.sv"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    deck = tmp_path / "cosim.sp"
    deck.write_text((ROOT / "tests/cases/cosim_sequencer.sp").read_text().replace("SEQUENCER_IMAGE", str(image)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in
             re.findall(r"^(ce_rise|margin_rise|trim0_rise)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    assert set(found) == {"ce_rise", "margin_rise", "trim0_rise"}, result.stdout
    assert found["ce_rise"] == pytest.approx(60.1e-9, abs=0.1e-9)
    assert found["margin_rise"] == pytest.approx(100.1e-9, abs=0.1e-9)
    assert found["trim0_rise"] == pytest.approx(140.1e-9, abs=0.1e-9)

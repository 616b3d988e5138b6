"""Known answers for the read-SNM measurement in benches/snm.sp."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_snm(tmp_path, tq, tqb, drop=None):
    deck = (ROOT / "benches/snm.sp").read_text()
    ideal = (ROOT / "tests/cases/ideal_bitcell.spice").read_text()
    ideal = ideal.replace("tq=0.9 tqb=0.9", f"tq={tq} tqb={tqb}")
    deck = deck.replace(".include $ROOT/spice/bitcell.spice", ".param vdd=1.8\n" + ideal)
    if drop:
        deck = "\n".join(l for l in deck.splitlines() if drop not in l)
    path = tmp_path / "snm.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^read_snm_mv\s*=\s*(\S+)", out.stdout, re.M)
    return out, (float(match.group(1)) if match else None)


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")


@needs_ngspice
def test_symmetric_step_inverters_give_half_supply(tmp_path):
    _, snm = run_snm(tmp_path, 0.9, 0.9)
    assert snm == pytest.approx(900, abs=15)


@needs_ngspice
@pytest.mark.parametrize("tq,tqb", [(1.08, 0.9), (0.9, 1.08)])
def test_smaller_lobe_is_taken_in_either_order(tmp_path, tq, tqb):
    # lobes of 900 mV and 720 mV: the smaller must be reported, whichever side it is on
    _, snm = run_snm(tmp_path, tq, tqb)
    assert snm == pytest.approx(720, abs=15)


@needs_ngspice
def test_missing_curve_gives_no_figure(tmp_path):
    out, snm = run_snm(tmp_path, 0.9, 0.9, drop="Bb qbb")
    assert snm is None or out.returncode != 0

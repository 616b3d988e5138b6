"""Known answers for the replica bench's measure (benches/replica_post.py)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import replica_post  # noqa: E402
from waveform import BenchError  # noqa: E402

VDD = 1.8


def ramp(t, start, stop, low, high):
    if t <= start:
        return low
    if t >= stop:
        return high
    return low + (high - low) * (t - start) / (stop - start)


def table(bl_drop=0.2, blb_drop=0.0, sense_drop=(0.15, 0.0), q_first=0.0, q_last=VDD, sae_at=3.7e-9):
    """A read: WL0 at 3.5 ns, RWL at 3.2 ns, RBL through VDD/2 at 3.3 ns, SAE at sae_at."""
    header = " ".join(replica_post.COLUMNS)
    lines = [header]
    for step in range(1201):
        t = step * 10e-12
        clk = VDD if (3e-9 <= t < 6e-9 or t >= 9e-9) else 0.0
        wl = ramp(t, 3.45e-9, 3.55e-9, 0, VDD)
        rwl = ramp(t, 3.15e-9, 3.25e-9, 0, VDD)
        rbl = ramp(t, 3.2e-9, 3.4e-9, VDD, 0)
        sae = ramp(t, sae_at - 50e-12, sae_at + 50e-12, 0, VDD)
        bl = VDD - bl_drop * ramp(t, 3.5e-9, sae_at, 0, 1)
        blb = VDD - blb_drop * ramp(t, 3.5e-9, sae_at, 0, 1)
        sbl = VDD - sense_drop[0] * ramp(t, 3.5e-9, sae_at, 0, 1)
        sblb = VDD - sense_drop[1] * ramp(t, 3.5e-9, sae_at, 0, 1)
        q = q_first if t < 9e-9 else q_last
        lines.append(" ".join(f"{value:.6e}" for value in (t, clk, wl, rwl, rbl, sae, bl, blb, sbl, sblb, q)))
    return "\n".join(lines) + "\n"


def figures(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return replica_post.read_figures(replica_post.load(str(path), replica_post.COLUMNS), VDD)


def test_known_read(tmp_path):
    result = figures(tmp_path, table())
    assert result["delay_ps"] == pytest.approx(200, abs=2)
    assert result["split_bitline_mv"] == pytest.approx(200, abs=2)
    assert result["split_sense_mv"] == pytest.approx(150, abs=2)
    # lead 300 ps, fire 400 ps
    assert result["lead_minus_fire_ps"] == pytest.approx(-100, abs=2)
    assert result["reads_ok"] == 1


def test_split_signed_by_the_data(tmp_path):
    result = figures(tmp_path, table(bl_drop=0.0, blb_drop=0.2, sense_drop=(0.0, 0.15)))
    assert result["split_bitline_mv"] == pytest.approx(-200, abs=2)
    assert result["split_sense_mv"] == pytest.approx(-150, abs=2)


def test_sense_enable_before_the_wordline_gives_a_negative_delay(tmp_path):
    result = figures(tmp_path, table(sae_at=3.4e-9, bl_drop=0.0, sense_drop=(0.0, 0.0)))
    assert result["delay_ps"] == pytest.approx(-100, abs=2)


def test_wrong_outputs_fail_the_reads(tmp_path):
    assert figures(tmp_path, table(q_first=VDD))["reads_ok"] == 0
    assert figures(tmp_path, table(q_last=0.0))["reads_ok"] == 0


def plain(delays):
    return [{"delay_ps": delay, "rbl_over_vdd_mv": 10.0, "over_vdd_mv": 20.0} for delay in delays]


def search(oks, code0_split=-60.0):
    rows = [{"reads_ok": ok, "split_sense_mv": 0.0, "rbl_over_vdd_mv": 0.0, "over_vdd_mv": 0.0} for ok in oks]
    rows[0]["split_sense_mv"] = code0_split
    return rows


def test_spans_and_monotonic():
    summary = replica_post.summarise(plain([-10, 20, 40, 70, 100, 130, 160, 200]), search([0, 0, 0, 1, 1, 1, 1, 1]))
    assert summary["span_minus_pct"] == pytest.approx(110)
    assert summary["span_plus_pct"] == pytest.approx(100)
    assert summary["monotonic"] == 1
    assert summary["first_search_code"] == 3
    assert summary["code0_fails"] == 1
    assert summary["code0_short_mv"] == pytest.approx(60)


def test_a_step_back_in_either_place_is_not_monotonic():
    assert replica_post.summarise(plain([-10, 20, 40, 30, 100, 130, 160, 200]), search([0] * 8))["monotonic"] == 0
    assert replica_post.summarise(plain([-10, 20, 40, 70, 100, 130, 200, 160]), search([0] * 8))["monotonic"] == 0


def test_highest_node_picks_the_worst_either_way():
    low, high = plain(range(1, 9)), search([0] * 8)
    low[2]["over_vdd_mv"], high[6]["over_vdd_mv"] = 55.0, 80.0
    assert replica_post.summarise(low, high)["over_vdd_mv"] == 80.0
    low[2]["over_vdd_mv"], high[6]["over_vdd_mv"] = 80.0, 55.0
    assert replica_post.summarise(low, high)["over_vdd_mv"] == 80.0


def test_code0_passing_is_reported():
    assert replica_post.summarise(plain(range(1, 9)), search([1] * 8))["code0_fails"] == 0


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches/replica_post.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_main_prints_every_code(tmp_path):
    for margin in (0, 1):
        for code in range(8):
            (tmp_path / f"replica_m{margin}_code{code}.dat").write_text(table(sae_at=(3.6 + 0.02 * code) * 1e-9))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "monotonic = 1" in result.stdout
    assert "search_reads_ok_code7 = 1" in result.stdout


def test_missing_or_garbled_tables_fail(tmp_path):
    assert run_main(tmp_path).returncode == 1
    for margin in (0, 1):
        for code in range(8):
            (tmp_path / f"replica_m{margin}_code{code}.dat").write_text(table())
    (tmp_path / "replica_m1_code5.dat").write_text(table().replace("1.800000e+00", "1.8x", 1))
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "replica_m1_code5.dat" in result.stderr


def test_a_missing_edge_fails(tmp_path):
    text = table()
    lines = text.splitlines()
    # drop the sense enable: column 6 held low
    rows = [lines[0]] + [" ".join(f[:5] + ["0.0"] + f[6:]) for f in (line.split() for line in lines[1:])]
    with pytest.raises(BenchError):
        figures(tmp_path, "\n".join(rows) + "\n")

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


def pulse(t, up, down, top):
    """0 to top and back with 100 ps edges centred on up and down, so 0.9 VDD of a full pulse is 40 ps inside."""
    return ramp(t, up - 50e-12, up + 50e-12, 0, top) - ramp(t, down - 50e-12, down + 50e-12, 0, top)


def table(bl_drop=0.2, blb_drop=0.0, sense_drop=(0.15, 0.0), q_first=0.0, q_last=VDD, sae_at=3.7e-9,
          wl_down=4.0e-9, wl_top=VDD, wl1_top=VDD):
    """A read: WL0 at 3.5 ns, RWL at 3.2 ns, RBL through VDD/2 at 3.3 ns, SAE at sae_at; WL1 at 9.5 ns."""
    header = " ".join(replica_post.COLUMNS)
    lines = [header]
    for step in range(1201):
        t = step * 10e-12
        clk = VDD if (3e-9 <= t < 6e-9 or t >= 9e-9) else 0.0
        wl = pulse(t, 3.5e-9, wl_down, wl_top)
        wl1 = pulse(t, 9.5e-9, 10.0e-9, wl1_top)
        rwl = ramp(t, 3.15e-9, 3.25e-9, 0, VDD)
        rbl = ramp(t, 3.2e-9, 3.4e-9, VDD, 0)
        sae = ramp(t, sae_at - 50e-12, sae_at + 50e-12, 0, VDD)
        bl = VDD - bl_drop * ramp(t, 3.5e-9, sae_at, 0, 1)
        blb = VDD - blb_drop * ramp(t, 3.5e-9, sae_at, 0, 1)
        sbl = VDD - sense_drop[0] * ramp(t, 3.5e-9, sae_at, 0, 1)
        sblb = VDD - sense_drop[1] * ramp(t, 3.5e-9, sae_at, 0, 1)
        q = q_first if t < 9e-9 else q_last
        lines.append(" ".join(f"{value:.6e}" for value in (t, clk, wl, wl1, rwl, rbl, sae, bl, blb, sbl, sblb, q)))
    return "\n".join(lines) + "\n"


def figures(tmp_path, text, code=4):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return replica_post.read_figures(replica_post.load(str(path), replica_post.COLUMNS), VDD, code)


def test_known_read(tmp_path):
    result = figures(tmp_path, table())
    assert result["delay_ps"] == pytest.approx(200, abs=2)
    assert result["split_bitline_mv"] == pytest.approx(200, abs=2)
    assert result["split_sense_mv"] == pytest.approx(150, abs=2)
    # lead 300 ps, fire 400 ps
    assert result["lead_minus_fire_ps"] == pytest.approx(-100, abs=2)
    assert result["reads_ok"] == 1
    # WL0 falls through 0.9 VDD at 3.96 ns
    assert result["wl_peak_pct"] == pytest.approx(100, abs=0.1)
    assert result["second_wl_peak_pct"] == pytest.approx(100, abs=0.1)
    assert result["wl_after_sae_ps"] == pytest.approx(260, abs=2)


def test_wordline_peaks_of_both_reads(tmp_path):
    result = figures(tmp_path, table(wl_top=0.97 * VDD, wl1_top=0.93 * VDD))
    assert result["wl_peak_pct"] == pytest.approx(97, abs=0.1)
    assert result["second_wl_peak_pct"] == pytest.approx(93, abs=0.1)


def test_wordline_down_before_sense_enable_is_negative(tmp_path):
    # WL0 falls through 0.9 VDD at 3.56 ns, 140 ps before SAE
    result = figures(tmp_path, table(wl_down=3.6e-9))
    assert result["wl_after_sae_ps"] == pytest.approx(-140, abs=2)


def test_wordline_not_yet_up_is_negative(tmp_path):
    # SAE at 3.45 ns, WL0 through VDD/2 at 3.5 ns and through 0.9 VDD at 3.54 ns
    result = figures(tmp_path, table(sae_at=3.45e-9, bl_drop=0.0, sense_drop=(0.0, 0.0)))
    assert result["wl_after_sae_ps"] == pytest.approx(-90, abs=2)


def test_wordline_short_of_the_level_fails_but_at_code_0(tmp_path):
    low = table(wl_top=0.85 * VDD)
    with pytest.raises(BenchError, match="code 3"):
        figures(tmp_path, low, code=3)
    # code 0 gives minus the read's length, first to second rising clock edge
    result = figures(tmp_path, low, code=0)
    assert result["wl_after_sae_ps"] == pytest.approx(-6000, abs=2)
    assert result["wl_peak_pct"] == pytest.approx(85, abs=0.1)


def test_wordline_up_to_the_next_edge_fails(tmp_path):
    with pytest.raises(BenchError, match="still above"):
        figures(tmp_path, table(wl_down=9.5e-9), code=0)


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


WORDLINE = {"wl_peak_pct": 100.0, "second_wl_peak_pct": 100.0, "wl_after_sae_ps": 300.0}


def plain(delays):
    return [dict(WORDLINE, delay_ps=delay, rbl_over_vdd_mv=10.0, over_vdd_mv=20.0) for delay in delays]


def search(oks, code0_split=-60.0):
    rows = [dict(WORDLINE, reads_ok=ok, split_sense_mv=0.0, rbl_over_vdd_mv=0.0, over_vdd_mv=0.0) for ok in oks]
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
    assert replica_post.summarise(plain([-10, 20, 40, 30, 100, 130, 160, 200]), search([1] * 8))["monotonic"] == 0
    assert replica_post.summarise(plain([-10, 20, 40, 70, 100, 130, 200, 160]), search([1] * 8))["monotonic"] == 0


def test_highest_node_picks_the_worst_either_way():
    low, high = plain(range(1, 9)), search([1] * 8)
    low[2]["over_vdd_mv"], high[6]["over_vdd_mv"] = 55.0, 80.0
    assert replica_post.summarise(low, high)["over_vdd_mv"] == 80.0
    low[2]["over_vdd_mv"], high[6]["over_vdd_mv"] = 80.0, 55.0
    assert replica_post.summarise(low, high)["over_vdd_mv"] == 80.0


def test_code0_passing_is_reported():
    assert replica_post.summarise(plain(range(1, 9)), search([1] * 8))["code0_fails"] == 0


@pytest.mark.parametrize("first, second", [(96.0, 98.0), (98.0, 96.0)])
def test_lowest_wordline_peak_over_tables_and_reads(first, second):
    # one low peak in a plain table's first read, the other in a margin table's second read
    low, high = plain(range(1, 9)), search([1] * 8)
    low[2]["wl_peak_pct"], high[6]["second_wl_peak_pct"] = first, second
    assert replica_post.summarise(low, high)["wl_peak_pct"] == 96.0
    low[2]["wl_peak_pct"], high[6]["second_wl_peak_pct"] = 100.0, 100.0
    low[0]["second_wl_peak_pct"], high[7]["wl_peak_pct"] = first, second
    assert replica_post.summarise(low, high)["wl_peak_pct"] == 96.0


@pytest.mark.parametrize("first, second", [(40.0, 25.0), (25.0, 40.0)])
def test_lowest_wordline_time_leaves_out_code_0(first, second):
    low, high = plain(range(1, 9)), search([1] * 8)
    low[0]["wl_after_sae_ps"], high[0]["wl_after_sae_ps"] = -6000.0, -80.0
    low[3]["wl_after_sae_ps"], high[5]["wl_after_sae_ps"] = first, second
    assert replica_post.summarise(low, high)["wl_after_sae_ps"] == 25.0
    low[3]["wl_after_sae_ps"], high[5]["wl_after_sae_ps"] = -second, -first
    assert replica_post.summarise(low, high)["wl_after_sae_ps"] == -40.0


def test_margin_split_at_the_first_passing_code():
    high = search([0, 0, 1, 0, 1, 1, 1, 1])
    for code, row in enumerate(high):
        row["split_sense_mv"] = -30.0 + 10 * code
    summary = replica_post.summarise(plain(range(1, 9)), high)
    assert summary["first_search_code"] == 2
    assert summary["first_pass_margin_split_mv"] == -10.0
    high[1]["reads_ok"] = 1
    assert replica_post.summarise(plain(range(1, 9)), high)["first_pass_margin_split_mv"] == -20.0


def test_no_passing_code_fails():
    with pytest.raises(BenchError, match="first_pass_margin_split_mv"):
        replica_post.summarise(plain(range(1, 9)), search([0] * 8))


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches/replica_post.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in found, name
        found[name] = float(value)
    return found


def test_main_prints_every_code(tmp_path):
    # WL0 falls through 0.9 VDD at 3.96 ns but at 3.66 ns at code 0, so code
    # 0 has the lowest time of all, which the summary leaves out
    for margin in (0, 1):
        for code in range(8):
            text = table(sae_at=(3.6 + 0.02 * code) * 1e-9, wl_down=4.0e-9 if code else 3.7e-9,
                         wl_top=(0.99 - 0.01 * margin) * VDD)
            (tmp_path / f"replica_m{margin}_code{code}.dat").write_text(text)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert found["monotonic"] == 1
    assert found["search_reads_ok_code7"] == 1
    assert found["wl_peak_code3_pct"] == pytest.approx(99, abs=0.1)
    assert found["search_wl_peak_code3_pct"] == pytest.approx(98, abs=0.1)
    assert found["wl_after_sae_code0_ps"] == pytest.approx(60, abs=2)
    assert found["wl_after_sae_code1_ps"] == pytest.approx(340, abs=2)
    assert found["search_wl_after_sae_code7_ps"] == pytest.approx(220, abs=2)
    assert found["wl_peak_pct"] == pytest.approx(98, abs=0.1)
    assert found["wl_after_sae_ps"] == pytest.approx(220, abs=2)
    assert found["first_search_code"] == 0
    assert found["first_pass_margin_split_mv"] == pytest.approx(150, abs=2)


def test_main_fails_when_a_code_misses_the_wordline_level(tmp_path):
    for margin in (0, 1):
        for code in range(8):
            (tmp_path / f"replica_m{margin}_code{code}.dat").write_text(table())
    (tmp_path / "replica_m1_code6.dat").write_text(table(wl_top=0.8 * VDD))
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "replica_m1_code6.dat" in result.stderr and "code 6" in result.stderr
    assert not result.stdout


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
    lines = table().splitlines()
    # the sense enable held low
    column = replica_post.COLUMNS.index("sae7")
    rows = [lines[0]] + [" ".join(f[:column] + ["0.0"] + f[column + 1:]) for f in (line.split() for line in lines[1:])]
    with pytest.raises(BenchError):
        figures(tmp_path, "\n".join(rows) + "\n")


def test_a_missing_wordline_column_fails(tmp_path):
    lines = table().splitlines()
    column = replica_post.COLUMNS.index("wl1")
    rows = [" ".join(f[:column] + f[column + 1:]) for f in (line.split() for line in lines)]
    with pytest.raises(BenchError, match="header"):
        figures(tmp_path, "\n".join(rows) + "\n")

"""Known answers for the energy bench's measure (benches/energy_post.py)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import energy_post  # noqa: E402
from waveform import BenchError  # noqa: E402

VDD = 1.8
# 10 to 60 uA, a different current in every group
CURRENTS = {group: (index + 1) * 10e-6 for index, group in enumerate(energy_post.GROUPS)}


def table(end=131e-9, access=1.5e-9, stuck=None):
    lines = [" ".join(energy_post.COLUMNS)]
    for step in range(int(end / 50e-12) + 1):
        t = step * 50e-12
        clk = VDD if (t >= 10e-9 and (t - 10e-9) % 20e-9 < 10e-9) else 0.0
        # Q toggles access after each rising edge from the second read on
        cycle = int((t - 10e-9 - access) // 20e-9) if t >= 10e-9 + access else -1
        q = VDD if cycle >= 2 and cycle % 2 == 1 else 0.0
        q7 = 0.0 if stuck == "q7" else q
        lines.append(" ".join(f"{value:.6e}" for value in [t, clk, q, q7] + list(CURRENTS.values())))
    return "\n".join(lines) + "\n"


def measure(tmp_path, text):
    path = tmp_path / "energy.dat"
    path.write_text(text)
    return energy_post.measure(energy_post.load(str(path), energy_post.COLUMNS), VDD)


def test_known_energies(tmp_path):
    result = measure(tmp_path, table())
    # 10 uA for 20 ns at 1.8 V is 0.36 pJ
    for index, group in enumerate(energy_post.GROUPS):
        assert result[f"energy_{group}_pj"] == pytest.approx(0.36 * (index + 1), rel=0.02)
    assert result["read_energy_pj"] == pytest.approx(0.36 * 21, rel=0.02)
    assert result["access_ns"] == pytest.approx(1.5, abs=0.06)


def test_access_scales_with_the_edge(tmp_path):
    assert measure(tmp_path, table(access=3.0e-9))["access_ns"] == pytest.approx(3.0, abs=0.06)


def test_a_short_record_fails(tmp_path):
    with pytest.raises(BenchError):
        measure(tmp_path, table(end=125e-9))


def test_an_output_that_never_toggles_fails(tmp_path):
    with pytest.raises(BenchError):
        measure(tmp_path, table(stuck="q7"))


def test_garbled_or_missing_input_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD))
    script = str(ROOT / "benches/energy_post.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.dat")], env=env,
                             capture_output=True, text=True, timeout=60)
    assert missing.returncode == 1
    path = tmp_path / "energy.dat"
    path.write_text(table().replace("0.000000e+00", "nan", 3))
    garbled = subprocess.run([sys.executable, script, str(path)], env=env, capture_output=True, text=True, timeout=60)
    assert garbled.returncode == 1

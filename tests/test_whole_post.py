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


def ramp(points, when, before, after, width=EDGE):
    """Adds a linear edge centred on when, so the VDD/2 crossing is exact."""
    points.append((when - width / 2, before))
    points.append((when + width / 2, after))


def clock(cycles):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = 10e-9 + cycle * PERIOD
        ramp(points, rise, 0.0, VDD)
        ramp(points, rise + PERIOD / 2, VDD, 0.0)
    return points


def bench(reads=16, q_delays=None, skip_q=(), skip_sae=(), current=100e-6,
          current_pulses=(), split_drop=0.12, final_pass=True, final_fail=False, code=1):
    """One test read on each rising edge at 10 ns + k * 20 ns, k < reads, then one idle cycle."""
    q_delays = q_delays or [0.8e-9] * 8
    cycles = reads + 2
    signals = {"v(clk)": clock(cycles)}

    # test_read is set on the falling edge that launches the read
    flag = [(0.0, 0.0)]
    if reads:
        ramp(flag, 0.5e-9, 0.0, VDD)
        ramp(flag, reads * PERIOD + 0.5e-9, VDD, 0.0)
    signals["v(test_read)"] = flag

    for bit in range(8):
        points = [(0.0, 0.0)]
        level = 0.0
        for read in range(reads):
            if (read, bit) in skip_q:
                continue
            start = 10e-9 + read * PERIOD
            ramp(points, start + q_delays[bit], level, VDD - level)
            level = VDD - level
        signals[f"v(q{bit})"] = points

    # SAE at 0.5 ns after CLK, the true bitline falling linearly from 0.2 ns
    # so it has dropped split_drop at SAE and twice that at 0.8 ns
    sae = [(0.0, 0.0)]
    bitline = [(0.0, VDD)]
    for read in range(reads):
        start = 10e-9 + read * PERIOD
        if read not in skip_sae:
            ramp(sae, start + 0.5e-9, 0.0, VDD)
            ramp(sae, start + 10e-9, VDD, 0.0)
        bitline += [(start + 0.2e-9, VDD), (start + 0.8e-9, VDD - 2 * split_drop),
                    (start + 10.0e-9, VDD - 2 * split_drop), (start + 10.5e-9, VDD)]
    signals["v(sae)"] = sae
    for bit in range(8):
        signals[f"v(sbl{bit})"] = bitline
        signals[f"v(sblb{bit})"] = [(0.0, VDD)]

    late = reads * PERIOD + 5e-9
    high_late = [(0.0, 0.0), (late, 0.0), (late + EDGE, VDD)]
    signals["v(finished)"] = high_late
    signals["v(pass)"] = high_late if final_pass else [(0.0, 0.0)]
    signals["v(done)"] = [(0.0, VDD)]
    signals["v(fail)"] = [(0.0, VDD)] if final_fail else [(0.0, 0.0)]
    for bit in range(3):
        signals[f"v(trim{bit})"] = [(0.0, VDD if code >> bit & 1 else 0.0)]

    supply = [(0.0, current)]
    for start, width, extra in current_pulses:
        supply += [(start, current), (start + 1e-15, current + extra),
                   (start + width, current + extra), (start + width + 1e-15, current)]
    signals["i(vmacro)"] = supply
    return signals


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


def test_known_answer(tmp_path):
    delays = [0.8e-9] * 4 + [1.2e-9] * 4
    result = run(write(tmp_path / "whole.dat", bench(reads=1, q_delays=delays)))
    assert result.returncode == 0, result.stderr
    found = figures(result)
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
    result = run(write(tmp_path / "whole.dat", bench(reads=1, q_delays=delays)))
    assert figures(result)["access_ns"] == [pytest.approx(1.7, abs=1e-3)]


def test_falling_edge_starts_no_read(tmp_path):
    signals = bench(reads=1)
    # high across the falling edge at 20 ns only
    signals["v(test_read)"] = [(0.0, 0.0), (15e-9, 0.0), (15.05e-9, VDD), (25e-9, VDD), (25.05e-9, 0.0)]
    result = run(write(tmp_path / "whole.dat", signals))
    found = figures(result)
    assert found["test_reads"] == [0]
    assert "access_ns" not in found


@pytest.mark.parametrize("sign", [1, -1])
def test_energy_sign(tmp_path, sign):
    result = run(write(tmp_path / "whole.dat", bench(reads=2, current=sign * 100e-6)))
    assert figures(result)["read_energy_pj"] == [pytest.approx(3.6, abs=0.01)] * 2


def test_energy_subtracts_return_current(tmp_path):
    # 150 uA back for 5 ns in the first read: (2.0 - 0.75) pC at 1.8 V
    signals = bench(reads=2, current_pulses=[(12e-9, 5e-9, -150e-6)])
    result = run(write(tmp_path / "whole.dat", signals))
    energies = figures(result)["read_energy_pj"]
    assert energies == [pytest.approx(2.25, abs=0.01), pytest.approx(3.6, abs=0.01)]


def test_full_run_passes(tmp_path):
    result = run(write(tmp_path / "whole.dat", bench()))
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["pass"] == [1], result.stderr
    assert found["test_reads"] == [16]
    assert found["code"] == [1]
    assert len(found["access_ns"]) == 16
    assert len(found["split_mv"]) == 128
    assert len(found["read_energy_pj"]) == 16


def test_default_path_from_run_folder(tmp_path):
    write(tmp_path / "whole.dat", bench(code=5))
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=env, timeout=60)
    assert result.returncode == 0, result.stderr
    assert figures(result)["code"] == [5]


def test_q_bit_that_never_crosses_fails(tmp_path):
    result = run(write(tmp_path / "whole.dat", bench(skip_q=[(6, 3)])))
    assert result.returncode == 0
    found = figures(result)
    assert found["pass"] == [0]
    assert len(found["access_ns"]) == 15
    assert "test read 7" in result.stderr and "Q3" in result.stderr


def test_missing_sense_enable_fails(tmp_path):
    result = run(write(tmp_path / "whole.dat", bench(skip_sae=[4])))
    assert figures(result)["pass"] == [0]
    assert "SAE" in result.stderr


@pytest.mark.parametrize("options", [{"reads": 15}, {"final_pass": False}, {"final_fail": True}])
def test_end_state_fails(tmp_path, options):
    result = run(write(tmp_path / "whole.dat", bench(**options)))
    assert figures(result)["pass"] == [0]


def test_missing_file(tmp_path):
    result = run(tmp_path / "whole.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def garble(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [lines[0].replace("v(sae)", "v(sea)")] + lines[1:],
    lambda lines: [lines[0].rsplit(" ", 1)[0]] + lines[1:],
    lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "1.2.3")] + lines[6:],
    lambda lines: lines[:2],
    lambda lines: [],
], ids=["garbled header", "short header", "truncated row", "nan", "not a number", "one row", "empty"])
def test_bad_table_exits_nonzero(tmp_path, edit):
    path = garble(write(tmp_path / "whole.dat", bench(reads=1)), edit)
    result = run(path)
    assert result.returncode != 0
    assert result.stderr


def test_vdd_must_be_set(tmp_path):
    path = write(tmp_path / "whole.dat", bench(reads=1))
    result = run(path, {"SIGNOFF_VDD": ""})
    assert result.returncode != 0


def test_crossing_interpolation():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert whole_post.crossings(time, values, 0.25, +1) == [pytest.approx(0.25), pytest.approx(2.25)]
    assert whole_post.crossings(time, values, 0.25, -1) == [pytest.approx(1.75)]
    assert whole_post.crossings(time, values, 0.25, 0, 0.3, 3.0) == [pytest.approx(1.75), pytest.approx(2.25)]
    assert math.isclose(whole_post.integral(time, values, 0.5, 2.5), 1.0)

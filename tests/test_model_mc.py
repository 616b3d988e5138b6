"""Tests of the Monte Carlo script's spread reader and fixed-delay sizing, and of the model table."""

import math
import subprocess
import sys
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


def test_fixed_sae_grows_with_offset_and_scales_with_logic(monkeypatch):
    params = {
        "ss": {"d_wl": 1.0, "d_develop": 0.1, "split_rate": 1000.0, "d_rwl": 0.5, "d_fire": 0.5},
        "tt": {"d_wl": 0.5, "d_develop": 0.05, "split_rate": 2000.0, "d_rwl": 0.25, "d_fire": 0.25},
    }
    monkeypatch.setattr(model_mc, "CORNERS", ["ss", "tt"])
    monkeypatch.setattr(model_mc, "load_params", lambda corner: params[corner])
    sigmas = {"ss": {"offset_mv": 10.0, "cell": 0.0}, "tt": {"offset_mv": 10.0, "cell": 0.0}}
    fixed = model_mc.fixed_sae(sigmas)
    assert fixed["ss"] == pytest.approx(1.1 + 30.0 / 1000.0)
    assert fixed["tt"] == pytest.approx(fixed["ss"] / 2)
    sigmas["ss"]["offset_mv"] = 20.0
    assert model_mc.fixed_sae(sigmas)["ss"] == pytest.approx(1.1 + 60.0 / 1000.0)


def test_model_table_fails_on_a_missing_figure(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_table
    folder = tmp_path / "build" / "model-params"
    folder.mkdir(parents=True)
    (folder / "tt.log").write_text("model tt: held_code=5, access_ns=1.5, split_mv=113\n")
    monkeypatch.setattr(model_table, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        model_table.main(["tt"])

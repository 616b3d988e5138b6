"""Monte Carlo of the trim search on the model at the five corners (make model-mc).

Draws each part's sense-amplifier offsets from the sa_offset bench's sigma
and its replica and cell read currents from the replica_mismatch bench's
spread, both run here at 30 fixed-seed samples, and writes doc/model_mc.csv.
With --reuse it takes those runs from an earlier call's build/model-mc.
"""

import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
PARTS = 1000
SEED_BASE = 20261
BUILD = ROOT / "build" / "model-mc"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    found = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def spread(folder, corner, names):
    """Mean and sigma of each named figure over the samples' logs."""
    samples = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if len(samples) != 30:
        raise RuntimeError(f"{folder}: {len(samples)} samples, expected 30")
    result = {}
    for name in names:
        values = []
        for log in samples:
            value = figures(log).get(name)
            if value is None:
                raise RuntimeError(f"{log}: no {name}")
            values.append(value)
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        result[name] = (mean, sigma)
    return result


def mismatch_runs(reuse):
    """sa_offset and replica_mismatch at 30 samples, every corner at once."""
    jobs = []
    for corner in CORNERS if not reuse else []:
        for config, bench in (("signoff/issar.toml", "sa_offset"), ("benches/offline.toml", "replica_mismatch")):
            out = BUILD / f"{bench}.{corner}"
            log = open(BUILD / f"{bench}.{corner}.log", "w")
            jobs.append((subprocess.Popen(["signoff", "sim", "-j", "1", config, bench, "--corner", corner,
                                           "--samples", "30", "--out", str(out)],
                                          cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log, bench, corner))
    for process, log, bench, corner in jobs:
        process.wait()
        log.close()
        if process.returncode != 0:
            raise RuntimeError(f"{bench} at {corner} failed (build/model-mc/{bench}.{corner}.log)")

    sigmas = {}
    for corner in CORNERS:
        offset = spread(BUILD / f"sa_offset.{corner}" / "spec" / "sa_offset", corner, ["offset_mv"])
        currents = spread(BUILD / f"replica_mismatch.{corner}" / "spec" / "replica_mismatch", corner,
                          ["replica_ps", "cell_read_ua"])
        sigmas[corner] = {
            "offset_mv": offset["offset_mv"][1],
            "replica": currents["replica_ps"][1] / currents["replica_ps"][0],
            "cell": currents["cell_read_ua"][1] / currents["cell_read_ua"][0],
        }
    return sigmas


def load_params(corner):
    params = {}
    for line in (ROOT / "model" / "params" / f"{corner}.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split()
        params[name] = float(value)
    return params


def fixed_sae(sigmas):
    """A fixed sense-enable delay sized at the slow corner: the split reaches 3 sigma of offset
    on a cell 3 sigma weak. An inverter chain tracks the logic, so the other corners scale it by
    their clock-to-wordline, replica wordline and fire delays."""
    slow = load_params("ss")
    weak = 1 - 3 * sigmas["ss"]["cell"]
    at_slow = slow["d_wl"] + slow["d_develop"] + 3 * sigmas["ss"]["offset_mv"] / (slow["split_rate"] * weak)

    def logic(params):
        return params["d_rwl"] + params["d_fire"] + params["d_wl"]

    return {corner: at_slow * logic(load_params(corner)) / logic(slow) for corner in CORNERS}


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    sigmas = mismatch_runs("--reuse" in sys.argv[1:])
    fixed = fixed_sae(sigmas)
    binary = BUILD / "model_mc"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "rtl/trim_search.sv", "model/issar_model.sv",
                    "benches/model_mc.sv"], cwd=ROOT, check=True)

    rows = []
    for index, corner in enumerate(CORNERS):
        seed = SEED_BASE + index
        output = subprocess.run(["vvp", "-n", str(binary), f"+params=model/params/{corner}.txt", f"+parts={PARTS}",
                                 f"+seed={seed}", f"+sigma_offset_mv={sigmas[corner]['offset_mv']:.4f}",
                                 f"+sigma_replica={sigmas[corner]['replica']:.5f}",
                                 f"+sigma_cell={sigmas[corner]['cell']:.5f}", f"+fixed_sae_ns={fixed[corner]:.4f}"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout
        values = {}
        for line in output.splitlines():
            match = re.match(r"^held (\d) = (\d+)$", line)
            if match:
                values[f"held_{match.group(1)}"] = int(match.group(2))
                continue
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        expected = [f"held_{code}" for code in range(8)] + [
            "search_failures", "read_failures", "fixed_read_failures", "access_mean_ns", "access_max_ns",
            "fixed_access_ns", "saved_mean_ns", "saved_min_ns"]
        missing = [name for name in expected if name not in values]
        if missing:
            raise RuntimeError(f"model_mc at {corner} printed no {', '.join(missing)}")
        if sum(values[f"held_{code}"] for code in range(8)) != PARTS:
            raise RuntimeError(f"model_mc at {corner}: histogram does not sum to {PARTS}")
        rows.append(dict(values, corner=corner, seed=seed, fixed_sae_ns=fixed[corner], **{
            "sigma_offset_mv": sigmas[corner]["offset_mv"], "sigma_replica": sigmas[corner]["replica"],
            "sigma_cell": sigmas[corner]["cell"]}))

    columns = (["corner", "seed", "sigma_offset_mv", "sigma_replica", "sigma_cell"]
               + [f"held_{code}" for code in range(8)]
               + ["search_failures", "read_failures", "fixed_sae_ns", "fixed_read_failures",
                  "access_mean_ns", "access_max_ns", "fixed_access_ns", "saved_mean_ns", "saved_min_ns"])
    lines = ["# Generated by make model-mc (scripts/model_mc.py): do not edit", ",".join(columns)]
    for row in rows:
        lines.append(",".join(str(row[name]) if isinstance(row[name], (int, str)) else f"{row[name]:.5g}"
                              for name in columns))
    (ROOT / "doc" / "model_mc.csv").write_text("\n".join(lines) + "\n")
    for line in lines[1:]:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"model-mc: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Wordline driver sweep: read access and read energy against the driver's size.

Each point is a copy of the project under build/sweep with the row driver
scaled, run through the energy bench at tt and ss. The objectives are each
normalised by their best value over the sweep and summed with equal weights,
the weighted-sum formulation of multi-objective sizing; the smallest sum wins.
"""
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCALES = [0.5, 0.75, 1.0, 1.5]
CORNERS = ["tt", "ss"]
WEIGHTS = {"access_ns": 0.5, "read_energy_pj": 0.5}


def prepare(scale):
    copy = ROOT / "build" / "sweep" / f"x{scale:g}"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
    generator = copy / "scripts/gen_row_decoder.py"
    text = generator.read_text()
    match = re.search(r"DRIVER = \[\(([\d.]+), ([\d.]+)\)\]", text)
    if not match:
        raise SystemExit("sweep_driver: DRIVER not found in gen_row_decoder.py")
    nfet, pfet = (float(value) * scale for value in match.groups())
    generator.write_text(text.replace(match.group(0), f"DRIVER = [({nfet:.2f}, {pfet:.2f})]"))
    for command in (["python3", "scripts/gen_row_decoder.py"], ["make", "-s", "all", "layout"]):
        subprocess.run(command, cwd=copy, check=True, capture_output=True)
    return copy


def run(copy, corner):
    # one run folder a corner, since both corners of a copy run at once
    result = subprocess.run(["signoff", "sim", "benches/offline.toml", "energy", "--corner", corner,
                             "--out", f"build/runs/energy_{corner}"],
                            cwd=copy, capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)=([-\d.eE+]+)", result.stdout))
    missing = [name for name in WEIGHTS if name not in figures]
    if result.returncode != 0 or missing:
        raise SystemExit(f"sweep_driver: {copy.name} at {corner} gave no {missing}: {result.stdout[-500:]}")
    return {name: float(figures[name]) for name in WEIGHTS}


def main():
    copies = {scale: prepare(scale) for scale in SCALES}
    jobs = [(scale, corner) for scale in SCALES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=int(sys.argv[1]) if len(sys.argv) > 1 else 2) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(copies[job[0]], job[1]), jobs)))

    best = {(name, corner): min(results[(scale, corner)][name] for scale in SCALES)
            for name in WEIGHTS for corner in CORNERS}
    print("| driver scale | corner | access ns | read energy pJ | weighted sum |")
    print("|---|---|---|---|---|")
    totals = {}
    for scale in SCALES:
        total = 0.0
        for corner in CORNERS:
            figures = results[(scale, corner)]
            score = sum(weight * figures[name] / best[(name, corner)] for name, weight in WEIGHTS.items())
            total += score / len(CORNERS)
            print(f"| {scale:g} | {corner} | {figures['access_ns']:.3f} | {figures['read_energy_pj']:.3f} | {score:.3f} |")
        totals[scale] = total
    chosen = min(totals, key=totals.get)
    print(f"chosen scale = {chosen:g} (mean weighted sum {totals[chosen]:.3f})")
    (ROOT / "build" / "sweep" / "results.json").write_text(json.dumps(
        {f"{scale:g}/{corner}": figures for (scale, corner), figures in results.items()}, indent=1))


if __name__ == "__main__":
    main()

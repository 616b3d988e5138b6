"""Monte Carlo of the trim search on the model at the five corners (make model-mc).

Draws each part's sense-amplifier offsets from the sa_offset bench's sigma
and its replica and cell read currents from the replica_mismatch bench's
spread, both run here at 30 fixed-seed samples. The same parts are read on
the trim and on the two designs it replaces, a fixed inverter chain and the
replica at one untrimmed code, each sized so that every part at every corner
has READ_MARGIN_MV on its weakest bit. Writes doc/model_mc.csv and prints a
summary. With --reuse it takes the mismatch runs from an earlier call's
build/model-mc.
"""

import collections
import concurrent.futures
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
SIMULTANEOUS = 3
READ_MARGIN_MV = 80.0
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FIGURES = [f"held_{code}" for code in range(8)] + [
    "search_failures", "read_failures", "access_mean_ns", "access_max_ns", "weakest_min_mv",
    "chain_sae_ns", "chain_short_parts", "chain_weakest_min_mv", "chain_access_mean_ns", "chain_access_max_ns",
    "chain_saved_mean_ns", "chain_saved_min_ns",
    "replica_short_parts", "replica_weakest_min_mv", "replica_access_mean_ns", "replica_access_max_ns",
    "replica_saved_mean_ns", "replica_saved_min_ns"]
COLUMNS = (["corner", "seed", "sigma_offset_mv", "sigma_replica", "sigma_cell"]
           + [f"held_{code}" for code in range(8)]
           + ["search_failures", "read_failures", "access_mean_ns", "access_max_ns", "weakest_min_mv",
              "chain_units", "chain_units_needed", "chain_sae_ns", "chain_short_parts", "chain_weakest_min_mv",
              "chain_access_mean_ns", "chain_access_max_ns", "chain_saved_mean_ns", "chain_saved_min_ns",
              "replica_code", "replica_code_needed", "replica_short_parts", "replica_weakest_min_mv",
              "replica_access_mean_ns", "replica_access_max_ns", "replica_saved_mean_ns", "replica_saved_min_ns"])

Part = collections.namedtuple("Part", ["need_sae_ns", "margins_mv"])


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


def simulate(config, bench, corner):
    out = BUILD / f"{bench}.{corner}"
    with open(BUILD / f"{bench}.{corner}.log", "w") as log:
        process = subprocess.run(["signoff", "sim", "-j", "1", config, bench, "--corner", corner,
                                  "--samples", "30", "--out", str(out)],
                                 cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise RuntimeError(f"{bench} at {corner} failed (build/model-mc/{bench}.{corner}.log)")


def mismatch_runs(reuse):
    """sa_offset and replica_mismatch at 30 samples, at most SIMULTANEOUS at once."""
    if not reuse:
        runs = [(config, bench, corner) for corner in CORNERS
                for config, bench in (("signoff/issar.toml", "sa_offset"), ("benches/offline.toml", "replica_mismatch"))]
        with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
            jobs = [pool.submit(simulate, *run) for run in runs]
            try:
                for job in jobs:
                    job.result()
            except RuntimeError:
                for job in jobs:
                    job.cancel()
                raise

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


def run_bench(binary, corner, seed, sigmas, design):
    return subprocess.run(["vvp", "-n", str(binary), f"+params=model/params/{corner}.txt", f"+parts={PARTS}",
                           f"+seed={seed}", f"+sigma_offset_mv={sigmas['offset_mv']:.4f}",
                           f"+sigma_replica={sigmas['replica']:.5f}", f"+sigma_cell={sigmas['cell']:.5f}",
                           f"+read_margin_mv={READ_MARGIN_MV}"] + design,
                          cwd=ROOT, capture_output=True, text=True, check=True).stdout


def parse_sizing(output, corner):
    """The corner's chain unit and each part's SAE need and weakest bit at every code."""
    unit = None
    parts = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["part"]:
            try:
                if len(words) != 13 or words[2] != "need_sae_ns" or words[4] != "margin_mv":
                    raise ValueError
                if int(words[1]) != len(parts):
                    raise ValueError
                values = [float(word) for word in [words[3]] + words[5:]]
            except ValueError:
                raise RuntimeError(f"model_mc at {corner}: unreadable line: {line}") from None
            if not all(math.isfinite(value) for value in values) or values[0] <= 0.0:
                raise RuntimeError(f"model_mc at {corner}: unreadable line: {line}")
            parts.append(Part(values[0], values[1:]))
            continue
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "chain_unit_ns":
            unit = float(match.group(2))
    if unit is None or not unit > 0.0:
        raise RuntimeError(f"model_mc at {corner} printed no chain_unit_ns")
    if len(parts) != PARTS:
        raise RuntimeError(f"model_mc at {corner}: {len(parts)} parts sized, expected {PARTS}")
    return unit, parts


def parse_figures(output, corner):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^held (\d) = (\d+)$", line)
        if match:
            values[f"held_{match.group(1)}"] = int(match.group(2))
            continue
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RuntimeError(f"model_mc at {corner} printed no {', '.join(missing)}")
    if sum(values[f"held_{code}"] for code in range(8)) != PARTS:
        raise RuntimeError(f"model_mc at {corner}: histogram does not sum to {PARTS}")
    return values


def chain_units(sizing):
    """Smallest chain delay, in units of each corner's logic path, that gives every part at every
    corner READ_MARGIN_MV on its weakest bit, rounded up to a millionth of a unit, with the corner
    and part that set it."""
    worst = None
    for corner, (unit, parts) in sizing.items():
        for index, part in enumerate(parts):
            if worst is None or part.need_sae_ns / unit > worst[0]:
                worst = (part.need_sae_ns / unit, corner, index)
    if worst is None:
        raise RuntimeError("no parts to size the inverter chain on")
    return math.ceil(worst[0] * 1e6) / 1e6, worst[1], worst[2]


def lowest_code(sizing):
    """Lowest replica code that gives every part at every corner READ_MARGIN_MV on its weakest
    bit, or None if no code does."""
    margins = [part.margins_mv for unit, parts in sizing.values() for part in parts]
    if not margins:
        raise RuntimeError("no parts to size the replica code on")
    for code in range(8):
        if all(part[code] >= READ_MARGIN_MV for part in margins):
            return code
    return None


def summary(rows, chain, code):
    lines = [f"The inverter chain fires SAE {chain[0]:.6f} units of the logic path (d_rwl + d_fire + d_wl) g(V) "
             f"after the clock, set by {chain[1]} part {chain[2]}."]
    if code is None:
        lines.append(f"No code of the untrimmed replica gives every part {READ_MARGIN_MV:g} mV on its weakest bit. "
                     "Its figures below are at code 7.")
    else:
        lines.append(f"The untrimmed replica holds code {code}, set by "
                     + ", ".join(row["corner"] for row in rows if row["replica_code_needed"] == code) + ".")
    lines += ["",
              "| Corner | held 0-7 | trimmed mean, max (ns) | chain SAE (ns) | chain mean, max (ns) "
              "| replica mean, max (ns) "
              "| saved on chain mean, least (ns) | saved on replica mean, least (ns) "
              "| weakest bit trimmed, chain, replica (mV) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        held = "/".join(str(row[f"held_{code}"]) for code in range(8))
        lines.append(
            f"| {row['corner']} | {held} | {row['access_mean_ns']:.3f}, {row['access_max_ns']:.3f} "
            f"| {row['chain_sae_ns']:.3f} | {row['chain_access_mean_ns']:.3f}, {row['chain_access_max_ns']:.3f} "
            f"| {row['replica_access_mean_ns']:.3f}, {row['replica_access_max_ns']:.3f} "
            f"| {row['chain_saved_mean_ns']:.3f}, {row['chain_saved_min_ns']:.3f} "
            f"| {row['replica_saved_mean_ns']:.3f}, {row['replica_saved_min_ns']:.3f} "
            f"| {row['weakest_min_mv']:.1f}, {row['chain_weakest_min_mv']:.1f}, {row['replica_weakest_min_mv']:.1f} |")
    return "\n".join(lines)


def cell(name, value):
    if not isinstance(value, float):
        return str(value)
    return f"{value:.6f}" if name.startswith("chain_units") else f"{value:.6g}"


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    sigmas = mismatch_runs("--reuse" in sys.argv[1:])
    binary = BUILD / "model_mc"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "rtl/trim_search.sv", "model/issar_model.sv",
                    "benches/model_mc.sv"], cwd=ROOT, check=True)
    seeds = {corner: SEED_BASE + index for index, corner in enumerate(CORNERS)}

    # sizing of both fixed designs over every corner's parts
    sizing = {corner: parse_sizing(run_bench(binary, corner, seeds[corner], sigmas[corner], ["+sizing"]), corner)
              for corner in CORNERS}
    chain = chain_units(sizing)
    code = lowest_code(sizing)

    # the same parts read on the trim and on both designs
    rows = []
    for corner in CORNERS:
        design = [f"+chain_units={chain[0]:.6f}", f"+replica_code={7 if code is None else code}"]
        values = parse_figures(run_bench(binary, corner, seeds[corner], sigmas[corner], design), corner)
        if values["chain_short_parts"] != 0 or (code is not None and values["replica_short_parts"] != 0):
            raise RuntimeError(f"model_mc at {corner}: a part reads under {READ_MARGIN_MV:g} mV on a sized design")
        needed = lowest_code({corner: sizing[corner]})
        rows.append(dict(values, corner=corner, seed=seeds[corner], sigma_offset_mv=sigmas[corner]["offset_mv"],
                         sigma_replica=sigmas[corner]["replica"], sigma_cell=sigmas[corner]["cell"],
                         chain_units=chain[0], chain_units_needed=chain_units({corner: sizing[corner]})[0],
                         replica_code="none" if code is None else code,
                         replica_code_needed="none" if needed is None else needed))

    lines = ["# Generated by make model-mc (scripts/model_mc.py): do not edit", ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(cell(name, row[name]) for name in COLUMNS))
    (ROOT / "doc" / "model_mc.csv").write_text("\n".join(lines) + "\n")
    print(summary(rows, chain, code))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"model-mc: {error}", file=sys.stderr)
        sys.exit(1)

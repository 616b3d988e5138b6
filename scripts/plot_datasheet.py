"""Draws the datasheet's plots into doc/ from the committed model parameters and results."""

import csv
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.68, 1.74, 1.80, 1.86, 1.92, 1.98]
BUILD = ROOT / "build" / "plots"
SIZE = (5.0, 3.2)
DPI = 90


def rows(path):
    lines = [line for line in (ROOT / path).read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def model_run(corner, vdd):
    """Split and access at every code, and the held code, from the model in Icarus."""
    output = subprocess.run(["vvp", "-n", str(BUILD / "model_search"), f"+params=model/params/{corner}.txt",
                             f"+vdd={vdd}"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    codes, held = {}, None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["code"]:
            codes[int(words[1])] = (float(words[3]), float(words[5]))
        elif words[:1] == ["held_code"]:
            held = int(words[1])
    if len(codes) != 8 or held is None:
        sys.exit(f"plot_datasheet: the model printed no full result at {corner}, {vdd} V")
    return codes, held


def fit_supply(corner):
    for line in (ROOT / "model" / "params" / f"{corner}.txt").read_text().splitlines():
        if line.startswith("v_fit "):
            return float(line.split()[1])
    sys.exit(f"plot_datasheet: no v_fit for {corner}")


def split_against_code():
    transistor = {row["corner"]: row for row in rows("doc/model_bench.csv")}
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes, held = model_run(corner, fit_supply(corner))
        line, = axes.plot(range(8), [codes[code][0] for code in range(8)], marker=".", label=corner)
        point = transistor[corner]
        axes.plot([int(point["held_code"])], [float(point["transistor_split_mv"])], marker="x",
                  color=line.get_color(), markersize=8)
    axes.axhspan(80, 250, color="0.92", zorder=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("split at SAE (mV)")
    axes.set_title("Bitline split: model (dots), transistor read at the held code (x)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "split_vs_code.png", dpi=DPI)


def access_against_supply():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        access = []
        for vdd in SUPPLIES:
            codes, held = model_run(corner, vdd)
            access.append(codes[held][1])
        axes.plot(SUPPLIES, access, marker=".", label=corner)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("access at the held code (ns)")
    axes.set_title("Read access against supply, model, code searched at each supply", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "access_vs_supply.png", dpi=DPI)


def energy_by_block():
    blocks = rows("doc/energy_by_block.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.barh([row["block"] for row in blocks], [float(row["energy_pj"]) for row in blocks], color="tab:blue")
    axes.invert_yaxis()
    axes.set_xlabel("energy of one read (pJ)")
    axes.set_title("Read energy by block at tt, extracted slice (make energy)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "energy_by_block.png", dpi=DPI)


def held_code_histogram():
    results = rows("doc/model_mc.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.16
    for index, row in enumerate(results):
        counts = [int(row[f"held_{code}"]) for code in range(8)]
        axes.bar([code + (index - 2) * width for code in range(8)], counts, width, label=row["corner"])
    axes.set_xlabel("held trim code")
    axes.set_ylabel("parts of 1,000")
    axes.set_title("Held code over 1,000 parts a corner, model Monte Carlo", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "held_code_histogram.png", dpi=DPI)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(BUILD / "model_search"), "rtl/trim_search.sv",
                    "model/issar_model.sv", "model/model_search.sv"], cwd=ROOT, check=True)
    split_against_code()
    access_against_supply()
    energy_by_block()
    held_code_histogram()


if __name__ == "__main__":
    main()

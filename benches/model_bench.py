"""Fits the real-number model to block decks at one corner and runs the trim
search on it (mode fit), then also compares its access time with a short
transistor read of the macro at the held code (mode full)."""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waveform  # noqa: E402
from waveform import BenchError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
ALPHA = 1.3
SUPPLY_STEP = 0.15
# The slice deck fires SAE after its wordline's buffer by the control deck's
# window from WL0 to SAE at codes 5 and 7, plus these, so that its two splits
# straddle the held code's at every corner.
SENSE_LEADS = (0.02, 0.06)

CONTROL_COLUMNS = ["time", "clk", "xrep.rwl", "rdone", "sae_7", "wl0"]
SLICE_COLUMNS = ["time", "wl0", "wl15", "sae", "sbl", "sblb", "q"]
READ_COLUMNS = (["time", "clk"] + [f"q{bit}" for bit in range(8)] + ["sae"]
                + [name for bit in range(8) for name in (f"sbl{bit}", f"sblb{bit}")])
PORTS = ["pre_b", "wen", "rsel0_b", "rsel1_b", "wsel0", "wsel1", "sae", "mrg", "wl0"]
PARAMETERS = ["v_fit", "vt_gate", "vt_cell", "alpha", "d_rwl", "tau_rbl", "tau_trim", "d_fire",
              "d_wl", "d_develop", "split_rate", "d_sense", "tau_sense", "split_ref", "margin_mv"]


def rise(time, values, level, start, end, what):
    found = waveform.first_crossing(time, values, level, +1, start, end)
    if found is None:
        raise BenchError(f"{what}: no rise through {level:.3f} V between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return found


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("line fit over equal x values")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def threshold_from_ratio(ratio, v_fit, v_other, alpha=ALPHA):
    """Vt for which (V1/V0) ((V0 - Vt) / (V1 - Vt))^alpha equals the delay ratio at V1 over V0."""
    def model_ratio(vt):
        return (v_other / v_fit) * ((v_fit - vt) / (v_other - vt)) ** alpha

    low, high = -1.0, min(v_fit, v_other) - 0.02
    if not model_ratio(low) <= ratio <= model_ratio(high) and not model_ratio(high) <= ratio <= model_ratio(low):
        raise BenchError(f"delay ratio {ratio:.4f} between {v_other} and {v_fit} V has no threshold")
    for _ in range(80):
        middle = (low + high) / 2
        if (model_ratio(middle) - ratio) * (model_ratio(low) - ratio) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# block decks

def port_capacitances(log_text):
    """Each slice port's capacitance (fF) from the ports deck's echo lines."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("c_") and words[0][2:] in PORTS:
            try:
                found[words[0][2:]] = float(words[2])
            except ValueError:
                raise BenchError(f"ports deck: unreadable line {line!r}")
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise BenchError(f"ports deck printed no capacitance for {', '.join(missing)}")
    for port, value in found.items():
        if not 0.5 < value < 100:
            raise BenchError(f"ports deck: {port} at {value} fF")
    return found


def control_timing(table, vdd):
    """Clock to replica wordline, detector, SAE and row wordline for codes 0 to 7 (ns)."""
    time = table["time"]
    half = vdd / 2
    clock = waveform.crossings(time, table["clk"], half, +1)
    if len(clock) != 9:
        raise BenchError(f"control deck: {len(clock)} clock edges, expected 9")
    rows = []
    for code in range(8):
        edge = clock[code + 1]
        end = edge + 5e-9
        rwl = rise(time, table["xrep.rwl"], half, edge, end, f"code {code} replica wordline")
        rdone = rise(time, table["rdone"], half, edge, end, f"code {code} RDONE")
        sae = rise(time, table["sae_7"], half, edge, end, f"code {code} SAE")
        wl = rise(time, table["wl0"], half, edge, end, f"code {code} WL0")
        if not rwl < rdone < sae:
            raise BenchError(f"code {code}: replica wordline, RDONE and SAE out of order")
        rows.append({"rwl": (rwl - edge) * 1e9, "rdone": (rdone - edge) * 1e9,
                     "sae": (sae - edge) * 1e9, "wl": (wl - edge) * 1e9})
    return rows


def control_parameters(rows):
    replica = [row["rdone"] - row["rwl"] for row in rows]
    tau_trim, tau_rbl = line_fit(list(range(8)), replica)
    if tau_trim <= 0:
        raise BenchError(f"replica delay falls with the code ({tau_trim:.4f} ns a step)")
    return {
        "d_rwl": sum(row["rwl"] for row in rows) / 8,
        "tau_rbl": tau_rbl,
        "tau_trim": tau_trim,
        "d_fire": sum(row["sae"] - row["rdone"] for row in rows) / 8,
        "d_wl": sum(row["wl"] for row in rows) / 8,
    }


def sense_delays(control):
    """SAE delays after the slice deck's wordline buffer (ns) for its short and long reads."""
    def window(code):
        return (control["d_rwl"] + control["tau_rbl"] + code * control["tau_trim"]
                + control["d_fire"] - control["d_wl"])

    short = max(window(5) + SENSE_LEADS[0], 0.05)
    return short, max(window(7) + SENSE_LEADS[1], short + 0.05)


def slice_reads(table, vdd):
    """Each read's wordline-to-SAE time (ns), split at SAE signed by the stored bit (mV), SAE-to-Q time (ns or None)."""
    time = table["time"]
    half = vdd / 2
    reads = []
    for index in range(6):
        start = (5 + 10 * index) * 1e-9
        end = start + 5e-9
        stored = index % 2
        wordline = table["wl15" if stored else "wl0"]
        wl = rise(time, wordline, half, start, end, f"slice read {index} wordline")
        sae = rise(time, table["sae"], half, start, end, f"slice read {index} SAE")
        difference = waveform.value_at(time, table["sbl"], sae) - waveform.value_at(time, table["sblb"], sae)
        split = (difference if stored else -difference) * 1e3
        q_edge = waveform.first_crossing(time, table["q"], half, +1 if stored else -1, sae, end)
        q_final = waveform.value_at(time, table["q"], end)
        if (q_final > half) != bool(stored) and index < 4:
            raise BenchError(f"slice read {index} returned the wrong bit")
        reads.append({"develop": (sae - wl) * 1e9, "split": split,
                      "sense": None if q_edge is None else (q_edge - sae) * 1e9})
    return reads


def slice_parameters(reads):
    plain = reads[:4]
    split_rate, intercept = line_fit([read["develop"] for read in plain], [read["split"] for read in plain])
    if split_rate <= 0:
        raise BenchError(f"split falls with the time to SAE ({split_rate:.1f} mV/ns)")
    short, long = reads[1], reads[3]
    if short["sense"] is None or long["sense"] is None:
        raise BenchError("Q did not toggle on the reads of a 1")
    if not 0 < short["split"] < long["split"]:
        raise BenchError(f"sense reads' splits {short['split']:.1f} and {long['split']:.1f} mV do not rise")
    tau_sense = (short["sense"] - long["sense"]) / math.log(long["split"] / short["split"])
    margin = ((reads[2]["split"] - reads[4]["split"]) + (reads[3]["split"] - reads[5]["split"])) / 2
    if margin <= 0:
        raise BenchError(f"margin reads give {margin:.1f} mV")
    return {
        "d_develop": -intercept / split_rate,
        "split_rate": split_rate,
        "d_sense": long["sense"],
        "tau_sense": tau_sense,
        "split_ref": long["split"],
        "margin_mv": margin,
    }


def macro_reads(table, vdd):
    """Access (ns), the eight signed splits (mV) and the wrong bits of the read of 0xFF and then 0x00."""
    time = table["time"]
    half = vdd / 2
    clock = waveform.crossings(time, table["clk"], half, +1)
    if len(clock) != 2:
        raise BenchError(f"read deck: {len(clock)} clock edges, expected 2")
    results = []
    for edge, expected in ((clock[0], 1), (clock[1], 0)):
        end = min(edge + 9e-9, time[-1])
        sae = rise(time, table["sae"], half, edge, end, "macro SAE")
        last = edge
        splits = []
        wrong = 0
        for bit in range(8):
            q = table[f"q{bit}"]
            found = waveform.first_crossing(time, q, half, +1 if expected else -1, edge, end)
            if found is None or (waveform.value_at(time, q, end) > half) != bool(expected):
                wrong += 1
            else:
                last = max(last, found)
            difference = (waveform.value_at(time, table[f"sbl{bit}"], sae)
                          - waveform.value_at(time, table[f"sblb{bit}"], sae))
            splits.append((difference if expected else -difference) * 1e3)
        results.append({"access": (last - edge) * 1e9, "splits": splits, "wrong": wrong})
    return results


# running

def fill(text, replacements, template):
    """The deck's text with its @NAME@ fields filled in; one left over fails."""
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    unfilled = re.search(r"@[A-Z0-9]+@", text)
    if unfilled:
        raise BenchError(f"{template}: {unfilled.group(0)} not filled in")
    return text


def run_deck(template, name, replacements, directory):
    text = fill((ROOT / "benches" / template).read_text(), replacements, template)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    content = log.read_text(errors="replace")
    if status != 0 or "error" in content.lower():
        raise BenchError(f"{name}: ngspice failed (status {status}, see {log})")


def read_macro(base, code, directory, vdd):
    run_deck("model_read.sp", "model_read", dict(base, CODE=code), directory)
    return macro_reads(waveform.load(directory / "model_read.dat", READ_COLUMNS), vdd)


def search_on_model(params_path, vdd, directory):
    build = directory / "model_search"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "rtl/trim_search.sv"),
                    str(ROOT / "model/issar_model.sv"), str(ROOT / "model/model_search.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(build), f"+params={params_path}", f"+vdd={vdd}"],
                            capture_output=True, text=True, check=True).stdout
    return parse_search(output)


def parse_search(output):
    codes = {}
    held = fail = None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["code"] and len(words) == 8:
            codes[int(words[1])] = {"split": float(words[3]), "access": float(words[5]), "sae": float(words[7])}
        elif words[:1] == ["held_code"] and len(words) == 2:
            held = int(words[1])
        elif words[:1] == ["search_fail"] and len(words) == 2:
            fail = int(words[1])
    if sorted(codes) != list(range(8)) or held is None or fail is None:
        raise BenchError("the search on the model printed no full result")
    return codes, held, fail


def fit_and_search(base, directory, vdd):
    """The fitted parameters, the slice's port loads and the search's codes, held code and fail flag."""
    v_other = vdd - SUPPLY_STEP

    # the slice's port loads, then the control path at the corner's supply and one step below it
    run_deck("model_ports.sp", "model_ports", base, directory)
    ports = port_capacitances((directory / "model_ports.log").read_text(errors="replace"))
    base = dict(base, PORTS=".param " + " ".join(f"c_{port}={value:.4g}f" for port, value in ports.items()))
    fits = {}
    for label, supply in (("fit", vdd), ("low", v_other)):
        deck_header = directory / f"header_{label}.spice"
        header_lines = pathlib.Path(base["HEADER"]).read_text().splitlines()
        supply_lines = [index for index, line in enumerate(header_lines) if line.startswith(".param vdd=")]
        if len(supply_lines) != 1:
            raise BenchError(f"{base['HEADER']}: {len(supply_lines)} supply lines, expected 1")
        header_lines[supply_lines[0]] = f".param vdd={supply}"
        deck_header.write_text("\n".join(header_lines) + "\n")
        run_deck("model_control.sp", f"model_control_{label}", dict(base, HEADER=deck_header), directory)
        (directory / "model_control.dat").rename(directory / f"model_control_{label}.dat")
        table = waveform.load(directory / f"model_control_{label}.dat", CONTROL_COLUMNS)
        fits[label] = control_parameters(control_timing(table, supply))
    params = dict(fits["fit"])

    def logic_sum(fit):
        return fit["d_rwl"] + fit["d_fire"] + fit["d_wl"]

    def replica_mid(fit):
        return fit["tau_rbl"] + 4 * fit["tau_trim"]

    params["vt_gate"] = threshold_from_ratio(logic_sum(fits["low"]) / logic_sum(fits["fit"]), vdd, v_other)
    params["vt_cell"] = threshold_from_ratio(replica_mid(fits["low"]) / replica_mid(fits["fit"]), vdd, v_other)

    # bitline, sense amplifier and margin on the extracted slice
    delays = sense_delays(params)
    run_deck("model_slice.sp", "model_slice", dict(base, D1=f"{delays[0]:.4f}n", D2=f"{delays[1]:.4f}n"), directory)
    params.update(slice_parameters(slice_reads(waveform.load(directory / "model_slice.dat", SLICE_COLUMNS), vdd)))
    params["v_fit"] = vdd
    params["alpha"] = ALPHA

    params_path = directory / "model_params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [f"# Generated by benches/model_bench.py from the block decks at corner {corner}, {vdd} V"]
    lines += [f"{name} {params[name]:.6g}" for name in PARAMETERS]
    params_path.write_text("\n".join(lines) + "\n")

    codes, held, fail = search_on_model(params_path, vdd, directory)
    return params, ports, codes, held, fail


def parse_mode(arguments):
    """The mode and, for --read, the code; anything else fails."""
    if arguments in (["fit"], ["full"]):
        return arguments[0], None
    if arguments[:1] == ["--read"]:
        if len(arguments) != 2 or arguments[1] not in [str(code) for code in range(8)]:
            raise BenchError("--read needs one code from 0 to 7")
        return "read", int(arguments[1])
    raise BenchError(f"mode {' '.join(arguments) or '(none)'}: give fit, full or --read CODE")


def main():
    mode, code = parse_mode(sys.argv[1:])
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}")
    base = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}

    # only the macro's two reads at the given code
    if mode == "read":
        reads = read_macro(base, code, directory, vdd)
        splits = [split for read in reads for split in read["splits"]]
        print(f"read_access_ns = {max(read['access'] for read in reads):.4f}")
        print(f"read_split_min_mv = {min(splits):.2f}")
        print(f"read_split_mean_mv = {sum(splits) / len(splits):.2f}")
        print(f"read_failures = {sum(read['wrong'] for read in reads)}")
        return

    params, ports, codes, held, fail = fit_and_search(base, directory, vdd)
    model_access = codes[held]["access"]
    print(f"held_code = {held}")
    print(f"search_fail = {fail}")
    print(f"access_ns = {model_access:.4f}")
    print(f"split_mv = {codes[held]['split']:.2f}")
    print(f"margin_mv = {params['margin_mv']:.2f}")
    print(f"step_mv = {codes[4]['split'] - codes[3]['split']:.2f}")
    print(f"slice_sae_ff = {ports['sae']:.2f}")
    if mode == "fit":
        return

    # the macro on transistors at the held code
    reads = read_macro(base, held, directory, vdd)
    transistor_access = sum(read["access"] for read in reads) / len(reads)
    splits = [split for read in reads for split in read["splits"]]
    print(f"transistor_access_ns = {transistor_access:.4f}")
    print(f"transistor_split_mv = {sum(splits) / len(splits):.2f}")
    print(f"transistor_read_failures = {sum(read['wrong'] for read in reads)}")
    print(f"access_error_pct = {abs(model_access - transistor_access) / transistor_access * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

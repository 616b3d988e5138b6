"""Fits the real-number model to block decks and to reads of the macro at one
corner and runs the trim search on it (mode fit), then also compares its access
time and split with a short transistor read of the macro at the held code (mode full)."""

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

# The macro deck reads both words at these codes for the split fit. Code 7
# is among them so that a saturation at the top would show in the fit's
# residual.
FIT_CODES = (1, 4, 7)
HIGHEST_CODE = 7
# the read deck's clock: first rise and period (ns); it pauses 1 ns after each fall
CLOCK_START_NS = 10
CLOCK_PERIOD_NS = 20
# a pin counts as set within a tenth of the supply from its rail
RAIL_BAND = 0.1

CONTROL_COLUMNS = ["time", "clk", "xrep.rwl", "rdone", "sae_7", "wl0"]
SLICE_COLUMNS = ["time", "wl0", "wl15", "sae", "sbl", "sblb", "q"]
READ_COLUMNS = (["time", "clk", "a0", "margin", "trim0", "trim1", "trim2"] + [f"q{bit}" for bit in range(8)] + ["sae"]
                + [name for bit in range(8) for name in (f"sbl{bit}", f"sblb{bit}")])
PORTS = ["pre_b", "wen", "rsel0_b", "rsel1_b", "wsel0", "wsel1", "sae", "mrg", "wl0"]
PARAMETERS = ["v_fit", "vt_gate", "vt_cell", "alpha", "d_rwl", "tau_rbl", "tau_trim", "d_fire",
              "d_wl", "d_develop", "split_rate", "d_sense", "tau_sense", "split_ref", "margin_mv", "t_decide"]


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
        "d_sense": long["sense"],
        "tau_sense": tau_sense,
        "split_ref": long["split"],
        "margin_mv": margin,
    }


# macro reads

def pin_level(time, values, when, vdd, what):
    value = waveform.value_at(time, values, when)
    if value > (1 - RAIL_BAND) * vdd:
        return 1
    if value < RAIL_BAND * vdd:
        return 0
    raise BenchError(f"{what} at {value:.3f} V at the clock edge at {when * 1e9:.2f} ns")


def macro_reads(table, vdd):
    """Each read's code, word, margin, SAE (ns after the clock), eight splits signed by the word (mV),
    wrong bits, bits right but not toggled, and access to the last Q that toggled (ns, None if none did)."""
    time = table["time"]
    half = vdd / 2
    edges = waveform.crossings(time, table["clk"], half, +1)
    if not edges:
        raise BenchError("read deck: no clock edge")
    reads = []
    for index, edge in enumerate(edges):
        end = edge + 9e-9
        if end > time[-1]:
            raise BenchError(f"read deck ends {(time[-1] - edge) * 1e9:.2f} ns into read {index}")
        code = sum(pin_level(time, table[f"trim{bit}"], edge, vdd, f"read {index}: TRIM{bit}") << bit
                   for bit in range(3))
        word = pin_level(time, table["a0"], edge, vdd, f"read {index}: A0")
        margin = pin_level(time, table["margin"], edge, vdd, f"read {index}: MARGIN")
        sae = rise(time, table["sae"], half, edge, end, f"read {index}: SAE")
        splits = []
        wrong = stale = 0
        last = edge
        for bit in range(8):
            q = table[f"q{bit}"]
            toggle = waveform.first_crossing(time, q, half, +1 if word else -1, edge, end)
            if (waveform.value_at(time, q, end) > half) != bool(word):
                wrong += 1
            elif toggle is None:
                stale += 1
            if toggle is not None:
                last = max(last, toggle)
            difference = (waveform.value_at(time, table[f"sbl{bit}"], sae)
                          - waveform.value_at(time, table[f"sblb{bit}"], sae))
            splits.append((difference if word else -difference) * 1e3)
        access = (last - edge) * 1e9 if last > edge else None
        reads.append({"code": code, "word": word, "margin": margin, "sae": (sae - edge) * 1e9,
                      "splits": splits, "wrong": wrong, "stale": stale, "access": access})
    return reads


def plain_plan(codes):
    """Both words at each code, 0xFF first, so every Q toggles on every read."""
    return [(code, word) for code in codes for word in (1, 0)]


def check_plain(reads, codes):
    plan = plain_plan(codes)
    if len(reads) < len(plan):
        raise BenchError(f"read deck: {len(reads)} reads, expected at least {len(plan)} plain ones")
    for index, ((code, word), read) in enumerate(zip(plan, reads)):
        if (read["code"], read["word"], read["margin"]) != (code, word, 0):
            raise BenchError(f"read {index} at code {read['code']}, word {read['word']}, margin {read['margin']}; "
                             f"expected a plain read of word {word} at code {code}")
    return reads[:len(plan)]


def margin_search(reads, start):
    """The first code at which the margin reads pass both words (None if code 7 fails), and each tried
    code's result, after checking that the reads follow the deck's search from the start code, 0x00
    first at each code."""
    code, word = start, 0
    lowest_pass, highest_fail = HIGHEST_CODE + 1, -1
    results = {}
    for index, read in enumerate(reads):
        if (read["code"], read["word"], read["margin"]) != (code, word, 1):
            raise BenchError(f"margin read {index} at code {read['code']}, word {read['word']}, margin "
                             f"{read['margin']}; the search expects word {word} at code {code}")
        right = read["wrong"] == 0
        if right and word == 0:
            word = 1
            continue
        results[code] = right
        if right:
            lowest_pass = code
            finished = code == 0 or highest_fail == code - 1
            code -= 1
        else:
            highest_fail = code
            finished = code == HIGHEST_CODE or lowest_pass == code + 1
            code += 1
        word = 0
        if finished:
            if index != len(reads) - 1:
                raise BenchError(f"{len(reads) - index - 1} margin reads after the search finished")
            return (lowest_pass if lowest_pass <= HIGHEST_CODE else None), results
    raise BenchError(f"the margin reads stop before the search finished ({len(reads)} reads)")


def split_points(reads):
    """Mean split (mV) at each code over both words and all bits."""
    splits = {}
    for read in reads:
        splits.setdefault(read["code"], []).extend(read["splits"])
    return {code: sum(values) / len(values) for code, values in splits.items()}


def split_between(points, code):
    """The macro's split at a code, straight between the nearest read codes either side."""
    if code in points:
        return points[code]
    below = [read for read in points if read < code]
    above = [read for read in points if read > code]
    if not below or not above:
        raise BenchError(f"code {code} lies outside the read codes {sorted(points)}")
    low, high = max(below), min(above)
    return points[low] + (points[high] - points[low]) * (code - low) / (high - low)


# model fits on the macro

def model_sae(params, code):
    """The model's clock to SAE (ns) at its fit supply."""
    return params["d_rwl"] + params["d_fire"] + params["tau_rbl"] + code * params["tau_trim"]


def model_split(params, t_sae):
    """The model's split (mV) at its fit supply when SAE fires at t_sae (ns)."""
    return max(params["split_rate"] * (t_sae - params["d_wl"] - params["d_develop"]), 0.0)


def split_fit(points, params):
    """split_rate and d_develop from the macro's split at each code against the model's own SAE time,
    and the largest residual (mV)."""
    codes = sorted(points)
    if len(codes) < 3:
        raise BenchError(f"split fit over {len(codes)} codes, need 3")
    times = [model_sae(params, code) for code in codes]
    split_rate, intercept = line_fit(times, [points[code] for code in codes])
    if split_rate <= 0:
        raise BenchError(f"the macro's split falls with the code ({split_rate:.1f} mV/ns)")
    fit = {"split_rate": split_rate, "d_develop": -intercept / split_rate - params["d_wl"]}
    residual = max(abs(points[code] - (split_rate * time + intercept)) for code, time in zip(codes, times))
    return fit, residual


def decision_delay(first_pass, params):
    """t_decide (ns) that makes the model's margin reads pass from the macro's first passing code.

    A margin read on the model passes at code c once t_decide reaches need(c), the time after SAE at
    which its split reaches the margin. The macro's first pass p puts t_decide in [need(p), need(p - 1)),
    and we take the middle, since the bracket is all the margin reads tell. Without a failing code
    below (p = 0) we take need(0), and with no passing code the middle of [0, need(7)). Below zero the
    bracket cannot be met, because the model then passes a code that the macro fails even when judged
    at SAE, so we hold 0 and the model passes early.
    """
    def need(code):
        start = params["d_wl"] + params["d_develop"]
        return start + params["margin_mv"] / params["split_rate"] - model_sae(params, code)

    if first_pass is None:
        upper = need(HIGHEST_CODE)
        return max(upper / 2, 0.0)
    if first_pass == 0:
        return max(need(0), 0.0)
    lower, upper = max(need(first_pass), 0.0), need(first_pass - 1)
    if upper <= 0:
        return 0.0
    return (lower + upper) / 2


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


def read_fields(codes, vdd, guess_mv=None):
    """The read deck's fields: a pause after every read that the plan and a whole search can take, and
    bit 0's split at SAE in the first and last plain codes' reads, for the search's start at guess_mv."""
    plan = plain_plan(codes)
    count = len(plan) + (2 * (HIGHEST_CODE + 1) if guess_mv is not None else 0)
    stops = [CLOCK_START_NS + CLOCK_PERIOD_NS * index + CLOCK_PERIOD_NS / 2 + 1 for index in range(count)]
    measures = [f"        meas tran plain_split_{index} find plain_difference when v(xissar.sae_7)={vdd / 2:g} "
                f"rise={index + 1}" for index in range(len(plan))]
    last = len(plan) - 2
    measures += ["        let low_split = (plain_split_0 - plain_split_1) / 2",
                 f"        let high_split = (plain_split_{last} - plain_split_{last + 1}) / 2"]
    return {"STOPS": "\n".join(f"stop when time = {stop:g}n" for stop in stops),
            "PLAIN_CODES": " ".join(str(code) for code, _ in plan),
            "PLAIN_WORDS": " ".join(str(word) for _, word in plan),
            "SEARCH": int(guess_mv is not None), "VDD": vdd, "TSTOP": f"{stops[-1] + CLOCK_PERIOD_NS / 2:g}n",
            "PLAIN_SPLITS": "\n".join(measures), "LOW_CODE": codes[0], "CODE_SPAN": codes[-1] - codes[0],
            "GUESS": f"{(guess_mv or 0) * 1e-3:.6g}"}


def read_macro(base, directory, vdd, name, codes, guess_mv=None):
    """The macro's plain reads of both words at each code and, with guess_mv, the margin search, in one
    transient: the plain reads, the search's first passing code and each tried code's result."""
    run_deck("model_read.sp", name, dict(base, **read_fields(codes, vdd, guess_mv)), directory)
    (directory / "model_read.dat").rename(directory / f"{name}.dat")
    reads = macro_reads(waveform.load(directory / f"{name}.dat", READ_COLUMNS), vdd)
    plain = check_plain(reads, codes)
    if guess_mv is None:
        if len(reads) != len(plain):
            raise BenchError(f"{name}: {len(reads)} reads, expected {len(plain)}")
        return plain, None, None
    if len(reads) == len(plain):
        raise BenchError(f"{name}: no margin reads")
    first_pass, results = margin_search(reads[len(plain):], reads[len(plain)]["code"])
    return plain, first_pass, results


def plain_failures(reads):
    return sum(read["wrong"] + read["stale"] for read in reads)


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
        if words[:1] == ["code"] and len(words) == 10:
            codes[int(words[1])] = {"split": float(words[3]), "access": float(words[5]), "sae": float(words[7]),
                                    "decide": float(words[9])}
        elif words[:1] == ["held_code"] and len(words) == 2:
            held = int(words[1])
        elif words[:1] == ["search_fail"] and len(words) == 2:
            fail = int(words[1])
    if sorted(codes) != list(range(8)) or held is None or fail is None:
        raise BenchError("the search on the model printed no full result")
    return codes, held, fail


def fit_and_search(base, directory, vdd):
    """The fitted parameters, the slice's port loads, the search's codes, held code and fail flag, and
    the macro's split at each read code, first passing code and the split fit's largest residual."""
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

    # sense amplifier and margin on the extracted slice
    delays = sense_delays(params)
    run_deck("model_slice.sp", "model_slice", dict(base, D1=f"{delays[0]:.4f}n", D2=f"{delays[1]:.4f}n"), directory)
    params.update(slice_parameters(slice_reads(waveform.load(directory / "model_slice.dat", SLICE_COLUMNS), vdd)))
    params["v_fit"] = vdd
    params["alpha"] = ALPHA

    # split against code and the margin reads' decision on the macro
    plain, first_pass, _ = read_macro(base, directory, vdd, "model_read_fit", FIT_CODES, params["margin_mv"])
    points = split_points(plain)
    fit, residual = split_fit(points, params)
    params.update(fit)
    params["t_decide"] = decision_delay(first_pass, params)

    params_path = directory / "model_params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [f"# Generated by benches/model_bench.py from the block decks and macro reads at corner {corner}, {vdd} V"]
    lines += [f"{name} {params[name]:.6g}" for name in PARAMETERS]
    params_path.write_text("\n".join(lines) + "\n")

    codes, held, fail = search_on_model(params_path, vdd, directory)
    check_model(codes, params)
    macro = {"points": points, "first_pass": first_pass, "residual": residual, "failures": plain_failures(plain)}
    return params, ports, codes, held, fail, macro


def check_model(codes, params):
    """The model's SAE and split at each code as the fit assumed them, so the SV equations and the fit agree."""
    for code, figures in codes.items():
        sae = model_sae(params, code)
        split = model_split(params, sae)
        if abs(figures["sae"] - sae) > 1e-3 or abs(figures["split"] - split) > 0.01 + 1e-4 * split:
            raise BenchError(f"code {code}: the model gives SAE {figures['sae']:.4f} ns and {figures['split']:.3f} mV, "
                             f"the fit {sae:.4f} ns and {split:.3f} mV")


def held_by_search(first_pass):
    """The code that the trim search holds after this first passing code (None: no code passes)."""
    return HIGHEST_CODE if first_pass is None else min(first_pass + 1, HIGHEST_CODE)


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
        reads, _, _ = read_macro(base, directory, vdd, "model_read", [code])
        accesses = [read["access"] for read in reads]
        if None in accesses:
            raise BenchError(f"no Q toggled in a read at code {code}")
        splits = [split for read in reads for split in read["splits"]]
        print(f"read_access_ns = {max(accesses):.4f}")
        print(f"read_split_min_mv = {min(splits):.2f}")
        print(f"read_split_mean_mv = {sum(splits) / len(splits):.2f}")
        print(f"read_failures = {plain_failures(reads)}")
        return

    params, ports, codes, held, fail, macro = fit_and_search(base, directory, vdd)
    model_access = codes[held]["access"]
    model_split_mv = codes[held]["split"]
    print(f"held_code = {held}")
    print(f"search_fail = {fail}")
    print(f"access_ns = {model_access:.4f}")
    print(f"split_mv = {model_split_mv:.2f}")
    print(f"margin_mv = {params['margin_mv']:.2f}")
    print(f"step_mv = {codes[4]['split'] - codes[3]['split']:.2f}")
    print(f"slice_sae_ff = {ports['sae']:.2f}")
    print(f"t_decide_ns = {params['t_decide']:.4f}")
    print(f"split_fit_residual_mv = {macro['residual']:.2f}")
    print(f"transistor_held_code = {held_by_search(macro['first_pass'])}")
    print(f"transistor_search_fail = {int(macro['first_pass'] is None)}")
    print(f"fit_read_failures = {macro['failures']}")
    if mode == "fit":
        transistor_split = split_between(macro["points"], held)
        print(f"transistor_split_mv = {transistor_split:.2f}")
        print(f"split_error_pct = {split_error(model_split_mv, transistor_split):.2f}")
        return

    # the macro on transistors at the held code
    reads, _, _ = read_macro(base, directory, vdd, "model_read_held", [held])
    accesses = [read["access"] for read in reads]
    if None in accesses:
        raise BenchError("no Q toggled in a read at the held code")
    transistor_access = sum(accesses) / len(accesses)
    splits = [split for read in reads for split in read["splits"]]
    transistor_split = sum(splits) / len(splits)
    print(f"transistor_access_ns = {transistor_access:.4f}")
    print(f"transistor_split_mv = {transistor_split:.2f}")
    print(f"split_error_pct = {split_error(model_split_mv, transistor_split):.2f}")
    print(f"transistor_read_failures = {plain_failures(reads)}")
    print(f"access_error_pct = {abs(model_access - transistor_access) / transistor_access * 100:.2f}")


def split_error(model, transistor):
    if transistor <= 0:
        raise BenchError(f"the macro's split at the held code is {transistor:.2f} mV")
    return abs(model - transistor) / transistor * 100


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Figures of the replica bench from its wrdata tables, one a trim code and margin setting."""

import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import (BenchError, WORDLINE_HIGH, first_crossing, highest, load, value_at,  # noqa: E402
                      wordline_after_sense)

CODES = 8
COLUMNS = ["time", "clk", "wl0", "wl1", "xrep.rwl", "rbl", "sae7", "bl", "blb", "sbl", "sblb", "q7"]
PROBED = ["rbl", "bl", "blb", "sbl", "sblb"]
SUPPLY_SETTLED = 2e-9


def read_figures(data, vdd, code):
    """One table: the first read (row 0, a 0 on BL) is timed, both reads are judged."""
    time = data["time"]
    half = vdd / 2
    clock = first_crossing(time, data["clk"], half, +1, SUPPLY_SETTLED, math.inf)
    if clock is None:
        raise BenchError("no rising clock edge")
    second = first_crossing(time, data["clk"], half, +1, clock + 1e-9, math.inf)
    if second is None:
        raise BenchError("no second rising clock edge")
    third = first_crossing(time, data["clk"], half, +1, second + 1e-9, math.inf)
    second_end = time[-1] if third is None else third

    events = {
        "wordline": first_crossing(time, data["wl0"], half, +1, clock, second),
        "replica_wordline": first_crossing(time, data["xrep.rwl"], half, +1, clock, second),
        "replica_bitline": first_crossing(time, data["rbl"], half, -1, clock, second),
        "sense_enable": first_crossing(time, data["sae7"], half, +1, clock, second),
    }
    missing = [name for name, when in events.items() if when is None]
    if missing:
        raise BenchError(f"first read: no {', '.join(missing)} edge")

    sense = events["sense_enable"]
    # Row 0 holds a 0 on BL, so a right split has BLB above BL.
    split_bitline = value_at(time, data["blb"], sense) - value_at(time, data["bl"], sense)
    split_sense = value_at(time, data["sblb"], sense) - value_at(time, data["sbl"], sense)

    first_q = value_at(time, data["q7"], second - 0.2e-9)
    last_q = data["q7"][-1]
    reads_ok = first_q < half and last_q > half

    # Code 0 may fire SAE before its wordline is up, so there a wordline that
    # never gets up gives minus the read's length. Any other code fails.
    after = wordline_after_sense(time, data["wl0"], sense, clock, second, vdd)
    if after is None:
        if code != 0:
            raise BenchError(f"code {code}: WL0 never reaches {WORDLINE_HIGH:g} VDD in the first read")
        after = clock - second

    settled = bisect.bisect_left(time, SUPPLY_SETTLED)
    lead = events["wordline"] - events["replica_wordline"]
    fire = sense - events["replica_bitline"]
    return {
        "delay_ps": (sense - events["wordline"]) * 1e12,
        "split_bitline_mv": split_bitline * 1e3,
        "split_sense_mv": split_sense * 1e3,
        "reads_ok": 1 if reads_ok else 0,
        "lead_minus_fire_ps": (lead - fire) * 1e12,
        "rbl_over_vdd_mv": (max(data["rbl"][settled:]) - vdd) * 1e3,
        "over_vdd_mv": (max(max(data[name][settled:]) for name in PROBED) - vdd) * 1e3,
        "wl_peak_pct": highest(time, data["wl0"], clock, second) / vdd * 100,
        "wl_after_sae_ps": after * 1e12,
        "second_wl_peak_pct": highest(time, data["wl1"], second, second_end) / vdd * 100,
    }


def summarise(plain, search):
    """plain and search hold one figure set a code, without and with the margin."""
    delay = [figures["delay_ps"] for figures in plain]
    mid = delay[4]
    if mid <= 0:
        raise BenchError(f"mid-code delay {mid:.1f} ps is not positive")
    passing = [code for code, figures in enumerate(search) if figures["reads_ok"]]
    if not passing:
        raise BenchError("no code passes the margin reads, so first_pass_margin_split_mv has no value")
    both = plain + search
    return {
        "span_minus_pct": (mid - delay[0]) / mid * 100,
        "span_plus_pct": (delay[7] - mid) / mid * 100,
        "monotonic": 1 if all(b > a for a, b in zip(delay, delay[1:])) else 0,
        "first_search_code": passing[0],
        "code0_fails": 0 if search[0]["reads_ok"] else 1,
        "code0_short_mv": -search[0]["split_sense_mv"],
        "rbl_over_vdd_mv": max(figures["rbl_over_vdd_mv"] for figures in both),
        "over_vdd_mv": max(figures["over_vdd_mv"] for figures in both),
        "wl_peak_pct": min(min(figures["wl_peak_pct"], figures["second_wl_peak_pct"]) for figures in both),
        "wl_after_sae_ps": min(figures["wl_after_sae_ps"] for figures in plain[1:] + search[1:]),
        "first_pass_margin_split_mv": search[passing[0]]["split_sense_mv"],
    }


def code_lines(prefix, per_code, names):
    lines = []
    for code, figures in enumerate(per_code):
        for name in names:
            stem, _, unit = name.rpartition("_")
            value = figures[name]
            if unit == "pct":
                lines.append(f"{prefix}{stem}_code{code}_{unit} = {value:.2f}")
            elif unit in ("ps", "mv"):
                lines.append(f"{prefix}{stem}_code{code}_{unit} = {value:.1f}")
            else:
                lines.append(f"{prefix}{name}_code{code} = {value}")
    return lines


def main(argv):
    if len(argv) > 1:
        print("usage: replica_post.py", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("replica_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1

    try:
        runs = {}
        for margin in (0, 1):
            runs[margin] = []
            for code in range(CODES):
                name = f"replica_m{margin}_code{code}.dat"
                try:
                    runs[margin].append(read_figures(load(os.path.join(folder, name), COLUMNS), vdd, code))
                except BenchError as error:
                    raise BenchError(f"{name}: {error}")
        summary = summarise(runs[0], runs[1])
    except BenchError as error:
        print(f"replica_post: {error}", file=sys.stderr)
        return 1

    wordline = ["wl_peak_pct", "wl_after_sae_ps"]
    plain_names = ["delay_ps", "split_bitline_mv", "split_sense_mv", "lead_minus_fire_ps"]
    lines = code_lines("", runs[0], plain_names + wordline)
    lines += code_lines("search_", runs[1], ["split_sense_mv", "reads_ok"] + wordline)
    for line in lines:
        print(line)
    for name, value in summary.items():
        if name == "wl_peak_pct":
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

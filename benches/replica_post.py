#!/usr/bin/env python3
"""Figures of the replica bench from its eight wrdata tables, one a trim code."""

import bisect
import math
import os
import sys

CODES = 8
COLUMNS = ["time", "clk", "wl0", "xrep.rwl", "rbl", "sae7", "bl", "blb", "sbl", "sblb", "q7"]
PROBED = ["rbl", "bl", "blb", "sbl", "sblb"]
SUPPLY_SETTLED = 2e-9


class BenchError(Exception):
    pass


def plain(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def load(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [plain(name) for name in lines[0].split()]
    if header != COLUMNS:
        raise BenchError(f"{path}: header is {' '.join(header)}, expected {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise BenchError(f"{path} line {number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number}: NaN or infinite value")
        if rows and values[0] < rows[-1][0]:
            raise BenchError(f"{path} line {number}: time goes backwards")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} data rows, need at least 2")
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def value_at(time, values, when):
    index = bisect.bisect_left(time, when)
    if index == 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def first_crossing(time, values, level, direction, start, end):
    """First time in (start, end] at which values pass level, rising (+1) or falling (-1)."""
    for index in range(max(bisect.bisect_right(time, start), 1), len(time)):
        v0, v1 = values[index - 1], values[index]
        if (direction > 0 and v0 < level <= v1) or (direction < 0 and v0 > level >= v1):
            t0, t1 = time[index - 1], time[index]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if when > end:
                return None
            if when > start:
                return when
    return None


def read_figures(data, vdd):
    """One table: the first read (row 0, a 0 on BL) is timed, both reads are judged."""
    time = data["time"]
    half = vdd / 2
    clock = first_crossing(time, data["clk"], half, +1, SUPPLY_SETTLED, math.inf)
    if clock is None:
        raise BenchError("no rising clock edge")
    second = first_crossing(time, data["clk"], half, +1, clock + 1e-9, math.inf)
    if second is None:
        raise BenchError("no second rising clock edge")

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
    }


def summarise(plain, search):
    """plain and search hold one figure set a code, without and with the margin."""
    delay = [figures["delay_ps"] for figures in plain]
    mid = delay[4]
    if mid <= 0:
        raise BenchError(f"mid-code delay {mid:.1f} ps is not positive")
    passing = [code for code, figures in enumerate(search) if figures["reads_ok"]]
    both = plain + search
    return {
        "span_minus_pct": (mid - delay[0]) / mid * 100,
        "span_plus_pct": (delay[7] - mid) / mid * 100,
        "monotonic": 1 if all(b > a for a, b in zip(delay, delay[1:])) else 0,
        "first_search_code": passing[0] if passing else -1,
        "code0_fails": 0 if search[0]["reads_ok"] else 1,
        "code0_short_mv": -search[0]["split_sense_mv"],
        "rbl_over_vdd_mv": max(figures["rbl_over_vdd_mv"] for figures in both),
        "over_vdd_mv": max(figures["over_vdd_mv"] for figures in both),
    }


def code_lines(prefix, per_code, names):
    lines = []
    for code, figures in enumerate(per_code):
        for name in names:
            stem, _, unit = name.rpartition("_")
            value = figures[name]
            if unit in ("ps", "mv"):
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
                    runs[margin].append(read_figures(load(os.path.join(folder, name)), vdd))
                except BenchError as error:
                    raise BenchError(f"{name}: {error}")
        summary = summarise(runs[0], runs[1])
    except BenchError as error:
        print(f"replica_post: {error}", file=sys.stderr)
        return 1

    lines = code_lines("", runs[0], ["delay_ps", "split_bitline_mv", "split_sense_mv", "lead_minus_fire_ps"])
    lines += code_lines("search_", runs[1], ["split_sense_mv", "reads_ok"])
    for line in lines:
        print(line)
    for name, value in summary.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

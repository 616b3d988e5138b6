#!/usr/bin/env python3
"""Read energy by block group and read access from the energy bench's wrdata table."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import BenchError, crossings, integral, load  # noqa: E402

GROUPS = ["latch", "control", "decoder", "replica", "slice", "array"]
COLUMNS = ["time", "clk", "q0", "q7"] + [f"v{group}" for group in GROUPS]
CYCLES = 6
READS = 3
SUPPLY_SETTLED = 2e-9


def measure(data, vdd):
    """Averages over cycles 3 to 5, the reads after the first, whose word toggles every Q."""
    time = data["time"]
    half = vdd / 2
    rises = crossings(time, data["clk"], half, +1, SUPPLY_SETTLED)
    if len(rises) < CYCLES:
        raise BenchError(f"{len(rises)} rising clock edges, need {CYCLES}")
    period = rises[1] - rises[0]
    if time[-1] < rises[CYCLES - 1] + period - 0.1e-9:
        raise BenchError("the record ends inside the last read")
    reads = [(start, min(start + period, time[-1])) for start in rises[CYCLES - READS:CYCLES]]

    figures = {}
    total = 0.0
    for group in GROUPS:
        current = data[f"v{group}"]
        charge = [integral(time, current, start, end) for start, end in reads]
        energy = vdd * sum(charge) / READS * 1e12
        figures[f"energy_{group}_pj"] = energy
        total += energy
    figures["read_energy_pj"] = total

    access = []
    for start, end in reads:
        for bit in ("q0", "q7"):
            found = crossings(time, data[bit], half, 0, start, end)
            if not found:
                raise BenchError(f"read at {start * 1e9:.2f} ns: {bit} does not toggle")
            access.append(found[0] - start)
    figures["access_ns"] = max(access) * 1e9
    return figures


def main(argv):
    if len(argv) > 2:
        print("usage: energy_post.py [energy.dat]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "energy.dat")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("energy_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        figures = measure(load(path, COLUMNS), vdd)
    except BenchError as error:
        print(f"energy_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

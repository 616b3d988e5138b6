#!/usr/bin/env python3
"""The whole bench's figures, and how long after WL0 falls at its driver D changes at the write driver.

The back-to-back write of a word to row 0 and its complement to row 5 (R3
of the design review) is safe while bit 0's latched data (d0_l, the write
driver's D) changes only after row 0's wordline has fallen at its driver
(wld0). For every change of d0_l within one clock period after a WL0
pulse, the gap is the time from WL0's fall to that change; a change while
WL0 is still up counts as the negative time until WL0 falls. The figure is
the smallest gap.
"""

import os
import sys

import whole_post
from waveform import BenchError, crossings, load, value_at

COLUMNS = ["time", "xissar.wld0", "xissar.d0_l"]
PERIOD = 20e-9


def gaps(time, wordline, data, vdd):
    """Gap in seconds from WL0's fall to each change of D that follows a WL0 pulse."""
    half = vdd / 2
    falls = crossings(time, wordline, half, -1)
    if not falls:
        raise BenchError("WL0 never falls through VDD/2")
    found = []
    for change in crossings(time, data, half, 0):
        if value_at(time, wordline, change) > half:
            later = [fall for fall in falls if fall > change]
            if not later:
                raise BenchError(f"D changes at {change * 1e9:.3f} ns while WL0 is up to the end")
            found.append(change - later[0])
            continue
        earlier = [fall for fall in falls if fall <= change]
        if earlier and change - earlier[-1] < PERIOD:
            found.append(change - earlier[-1])
    if not found:
        raise BenchError("D never changes within a clock period of a WL0 pulse")
    return found


def main(argv):
    if len(argv) > 1:
        print("usage: r3_post.py", file=sys.stderr)
        return 2
    status = whole_post.main(["whole_post.py"])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("r3_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        table = load(os.path.join(folder, "r3.dat"), COLUMNS)
        found = gaps(*(table[name] for name in COLUMNS), vdd)
    except BenchError as error:
        print(f"r3_post: {error}", file=sys.stderr)
        return 1
    print(f"wl0_d_gap_ns = {min(found) * 1e9:.4f}")
    print(f"wl0_d_changes = {len(found)}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

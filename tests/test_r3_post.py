"""Tests of the WL0-to-D gap in benches/r3_post.py on synthetic r3.dat tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import r3_post  # noqa: E402
from waveform import BenchError  # noqa: E402

VDD = 1.8
EDGE = 20e-12


def table(pulses, changes, end=60e-9):
    """Rows of time, WL0 and D: WL0 pulses as (rise, fall), D toggling at each change."""
    events = [(when, "wl", 1) for when, _ in pulses] + [(when, "wl", 0) for _, when in pulses]
    events += [(when, "d", None) for when in changes]
    events.sort()
    wl, d = 0.0, 0.0
    rows = [(0.0, wl, d)]
    for when, which, level in events:
        rows.append((when - EDGE / 2, wl, d))
        if which == "wl":
            wl = VDD * level
        else:
            d = VDD - d
        rows.append((when + EDGE / 2, wl, d))
    rows.append((end, wl, d))
    return rows


def write(path, rows, header="time v(xissar.wld0) v(xissar.d0_l)"):
    path.write_text(header + "\n" + "".join(f"{t:.6e} {w:.6e} {d:.6e}\n" for t, w, d in rows))
    return path


def load(path):
    table = r3_post.load(path, r3_post.COLUMNS)
    return [table[name] for name in r3_post.COLUMNS]


def gap_ns(tmp_path, pulses, changes):
    time, wordline, data = load(write(tmp_path / "r3.dat", table(pulses, changes)))
    return min(r3_post.gaps(time, wordline, data, VDD)) * 1e9


def test_known_gap(tmp_path):
    assert gap_ns(tmp_path, [(11e-9, 13e-9)], [13.3e-9]) == pytest.approx(0.3, abs=1e-6)


def test_change_while_wordline_up_is_negative(tmp_path):
    # D changing 0.2 ns before WL0 falls must read as -0.2, not +0.2
    assert gap_ns(tmp_path, [(11e-9, 13e-9)], [12.8e-9]) == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("first,second", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_smallest_gap_in_either_order(tmp_path, first, second):
    pulses = [(11e-9, 13e-9), (31e-9, 33e-9)]
    assert gap_ns(tmp_path, pulses, [13e-9 + first, 33e-9 + second]) == pytest.approx(0.3, abs=1e-6)


def test_change_long_after_the_pulse_is_not_counted(tmp_path):
    assert gap_ns(tmp_path, [(11e-9, 13e-9)], [13.4e-9, 45e-9]) == pytest.approx(0.4, abs=1e-6)


def test_no_wordline_pulse_fails(tmp_path):
    time, wordline, data = load(write(tmp_path / "r3.dat", table([], [13e-9])))
    with pytest.raises(BenchError):
        r3_post.gaps(time, wordline, data, VDD)


def test_no_change_after_a_pulse_fails(tmp_path):
    time, wordline, data = load(write(tmp_path / "r3.dat", table([(11e-9, 13e-9)], [5e-9])))
    with pytest.raises(BenchError):
        r3_post.gaps(time, wordline, data, VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        load(tmp_path / "r3.dat")


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path / "r3.dat", table([(11e-9, 13e-9)], [13.3e-9]), header="time v(wl0) v(d0)")
    with pytest.raises(BenchError):
        load(path)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "r3.dat", table([(11e-9, 13e-9)], [13.3e-9]))
    path.write_text(path.read_text() + "1e-7 x 0\n")
    with pytest.raises(BenchError):
        load(path)

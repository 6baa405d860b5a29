"""Break-before-make gaps of the switch drivers"""

import os
import sys
from pathlib import Path

import numpy as np

import waveform

CHOP = "v(chop)"
PH = "v(ph)"
STRAIGHT = "v(xtds.xcore.xtransconductor.straight)"
CROSSED = "v(xtds.xcore.xtransconductor.crossed)"
DIRECT = "v(xtds.xcore.xdemodulator.direct)"
DEMODULATOR_CROSSED = "v(xtds.xcore.xdemodulator.crossed)"
COLUMNS = [CHOP, PH, STRAIGHT, CROSSED, DIRECT, DEMODULATOR_CROSSED]
REACH_S = 5e-9


def first_after(times, start, what):
    """First time in times within REACH_S after start."""
    later = times[(times > start) & (times <= start + REACH_S)]
    if len(later) == 0:
        raise ValueError(f"{what} does not switch within {REACH_S * 1e9:g} ns of its input edge")
    return float(later[0])


def edge_gaps(time, table, threshold, source, opening, closing, rising):
    """(gaps, delays) at every edge of source in one direction: the time from the opening gate falling
    through threshold to the closing gate rising through it, and from the input edge to the later of the two."""
    edges = waveform.crossings(time, table[source], threshold, rising)
    if len(edges) == 0:
        raise ValueError(f"{source} has no {'rising' if rising else 'falling'} edge")
    falls = waveform.crossings(time, table[opening], threshold, rising=False)
    rises = waveform.crossings(time, table[closing], threshold, rising=True)
    gaps, delays = [], []
    for edge in edges:
        off = first_after(falls, edge, opening)
        on = first_after(rises, edge, closing)
        gaps.append(on - off)
        delays.append(max(on, off) - edge)
    return gaps, delays


def figures(table, threshold):
    """Smallest gap of each driver and edge direction in ps, the smallest of all, and the longest delay."""
    time = table["time"]
    cases = {
        "chopper_rise_ps": (CHOP, STRAIGHT, CROSSED, True),
        "chopper_fall_ps": (CHOP, CROSSED, STRAIGHT, False),
        "demodulator_rise_ps": (PH, DEMODULATOR_CROSSED, DIRECT, True),
        "demodulator_fall_ps": (PH, DIRECT, DEMODULATOR_CROSSED, False),
    }
    found, delays = {}, []
    for name, (source, opening, closing, rising) in cases.items():
        gaps, late = edge_gaps(time, table, threshold, source, opening, closing, rising)
        found[name] = min(gaps) * 1e12
        delays += late
    found["gap_min_ps"] = min(found.values())
    found["delay_max_ps"] = max(delays) * 1e12
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'gaps.txt'} at {vdd:g} V", file=sys.stderr)
    table = waveform.read_table(folder / "gaps.txt", COLUMNS)
    for name, value in figures(table, vdd / 2).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

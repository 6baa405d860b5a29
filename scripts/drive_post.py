"""Edges of the control drive against the kit buffer"""

import os
import sys
from pathlib import Path

import waveform

LOADS = ("light", "heavy")
COLUMNS = [f"v({kind}_{load})" for load in LOADS for kind in ("buffer", "drive")]


def edge_s(time, value, vdd, rising):
    """10-90% time of the one edge of value that goes the given way."""
    low, high = waveform.crossings(time, value, 0.1 * vdd, rising), waveform.crossings(time, value, 0.9 * vdd, rising)
    if len(low) != 1 or len(high) != 1:
        raise ValueError(f"{'rising' if rising else 'falling'} edge crosses 10% {len(low)} and 90% {len(high)} times")
    edge = high[0] - low[0] if rising else low[0] - high[0]
    if not edge > 0:
        raise ValueError("an edge ends before it starts")
    return float(edge)


def figures(table, vdd):
    """Each edge in ps, and the largest relative difference of the stand-in's edges from the buffer's."""
    time = table["time"]
    found, worst = {}, 0.0
    for load in LOADS:
        for rising, way in ((True, "rise"), (False, "fall")):
            buffer = edge_s(time, table[f"v(buffer_{load})"], vdd, rising)
            drive = edge_s(time, table[f"v(drive_{load})"], vdd, rising)
            found[f"buffer_{load}_{way}_ps"] = buffer * 1e12
            found[f"drive_{load}_{way}_ps"] = drive * 1e12
            worst = max(worst, abs(drive / buffer - 1))
    found["edge_error"] = worst
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(waveform.read_table(folder / "drive.txt", COLUMNS), vdd)
    except (KeyError, ValueError) as error:
        print(f"drive_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

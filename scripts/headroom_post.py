"""Figures of the headroom bench"""

import os
import sys
from pathlib import Path


def read_operating_point(path):
    """Named values of a one-row wrdata file written with wr_singlescale and wr_vecnames, as {name: value}."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) < 3:
        raise ValueError(f"{path} holds no header and single row of equal length")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    return dict(zip(lines[0][1:], values[1:]))


def margins(values):
    """vds beyond vdsat of each device, in mV, from its vds_NAME and vdsat_NAME; either sign of vds."""
    names = [key[len("vds_"):] for key in values if key.startswith("vds_")]
    if not names:
        raise ValueError("no vds_ values")
    found = {}
    for name in names:
        if f"vdsat_{name}" not in values:
            raise ValueError(f"{name} has vds but no vdsat")
        found[name] = 1000 * (abs(values[f"vds_{name}"]) - abs(values[f"vdsat_{name}"]))
    extra = [key for key in values if key.startswith("vdsat_") and key[len("vdsat_"):] not in found]
    if extra:
        raise ValueError(f"vdsat without vds: {', '.join(extra)}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'headroom.txt'}", file=sys.stderr)
    found = margins(read_operating_point(folder / "headroom.txt"))
    for name, value in found.items():
        print(f"{name}_mv = {value:.4g}")
    print(f"least_margin_mv = {min(found.values()):.4g}")


if __name__ == "__main__":
    main()

"""Heater power of the heater bench"""

import os
import sys
from pathlib import Path

import numpy as np

import waveform
from timing import HEATER_PERIOD_S

COLUMNS = ["heater_v"]
PERIOD_TOLERANCE = 0.01
HEATER_OHM = 288


def power_share(table, vddh):
    """Mean heater power over whole periods after the first, in percent of vddh^2 / (2 R).

    The heater voltage v gives a power v^2 / R, so the share is 200 mean(v^2) / vddh^2 whatever R is."""
    if not vddh > 0:
        raise ValueError(f"vddh of {vddh!r} V")
    time, voltage = table["time"], table["heater_v"]

    # find the rising edges across the heater
    rises = waveform.crossings(time, voltage, vddh / 2, rising=True)
    if len(rises) < 3:
        raise ValueError(f"the heater voltage rises {len(rises)} times, not at least 3")
    spacing = np.diff(rises)
    if np.any(np.abs(spacing - HEATER_PERIOD_S) > PERIOD_TOLERANCE * HEATER_PERIOD_S):
        worst = spacing[np.argmax(np.abs(spacing - HEATER_PERIOD_S))]
        raise ValueError(f"two rising heater edges lie {worst * 1e6:.3f} us apart, not one heater period")

    # Average from the second rising edge to the last one. The first period holds the driver's
    # start-up, and a window of whole periods keeps the share independent of the duty cycle's phase.
    start, stop = rises[1], rises[-1]
    print(f"heater_post: {len(rises) - 2} periods from {start * 1e6:.3f} to {stop * 1e6:.3f} us at vddh = {vddh:g} V",
          file=sys.stderr)
    squared = waveform.average(time, voltage ** 2, start, stop)
    return waveform.finite(200 * squared / vddh ** 2, "heater power")


def on_current_ma(table, vddh):
    """Mean heater current in mA while the heater is on, over the on halves of the periods after the first."""
    time, voltage = table["time"], table["heater_v"]
    rises = waveform.crossings(time, voltage, vddh / 2, rising=True)
    falls = waveform.crossings(time, voltage, vddh / 2, rising=False)
    windows = [(rise, falls[falls > rise][0]) for rise in rises[1:] if np.any(falls > rise)]
    if not windows:
        raise ValueError("the heater is never on for a whole half period after the first")
    charge = sum(waveform.average(time, voltage, start, stop) * (stop - start) for start, stop in windows)
    return waveform.finite(1e3 * charge / sum(stop - start for start, stop in windows) / HEATER_OHM, "heater current")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDDH" not in os.environ:
        print("heater_post: SIGNOFF_VDDH is not set", file=sys.stderr)
        return 1
    try:
        vddh = float(os.environ["SIGNOFF_VDDH"])
        table = waveform.read_table(folder / "heater.txt", COLUMNS)
        share = power_share(table, vddh)
        current = on_current_ma(table, vddh)
    except ValueError as error:
        print(f"heater_post: {error}", file=sys.stderr)
        return 1
    print(f"power_pct = {share:.4f}")
    print(f"on_current_ma = {current:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

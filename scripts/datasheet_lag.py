"""Extra phase lag over frequency"""

import os
import sys
from pathlib import Path

import numpy as np

import waveform
from lag_post import held_output
from timing import HEATER_HZ

NODES = ["v(etfp)", "v(etfn)", "v(reference_p)", "v(reference_n)"]
MIN_POINTS = 10


def extra_lag(response):
    """(frequencies in Hz, extra lag in mdeg): phase of the unloaded copy minus that of the loaded thermopile."""
    frequency = response["frequency"]
    if len(frequency) < MIN_POINTS:
        raise ValueError(f"the sweep holds {len(frequency)} points, not at least {MIN_POINTS}")
    loaded = response["v(etfp)"] - response["v(etfn)"]
    unloaded = response["v(reference_p)"] - response["v(reference_n)"]
    if np.any(loaded == 0) or np.any(unloaded == 0):
        raise ValueError("a thermopile has no signal at some frequency")
    return frequency, np.degrees(np.angle(unloaded / loaded)) * 1e3


def at_heater(frequency, lag_mdeg):
    """The lag at the sweep's point at 115 kHz; the sweep must hold that point."""
    index = int(np.argmin(np.abs(frequency - HEATER_HZ)))
    if abs(frequency[index] - HEATER_HZ) > 1e-6 * HEATER_HZ:
        raise ValueError(f"the sweep has no point at {HEATER_HZ:g} Hz")
    return float(lag_mdeg[index])


def read_sweep(folder):
    """(frequencies, extra lag in mdeg) of a run folder of the lag_sweep bench, after checking its operating point."""
    folder = Path(folder)
    held_output(waveform.read_point(folder / "lag_sweep_op.raw", ["v(xtds.outp)", "v(xtds.outn)"]))
    return extra_lag(waveform.read_ac(folder / "lag_sweep_ac.raw", NODES))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"datasheet_lag: reading {folder / 'lag_sweep_ac.raw'}", file=sys.stderr)
    try:
        frequency, lag = read_sweep(folder)
        heater_lag = at_heater(frequency, lag)
    except ValueError as error:
        print(f"datasheet_lag: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_lag: {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz", file=sys.stderr)
    print(f"extra_mdeg = {abs(heater_lag):.4f}")
    print(f"extra_top_mdeg = {abs(lag[-1]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

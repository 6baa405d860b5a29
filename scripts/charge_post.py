"""Figures of the charge bench"""

import os
import sys
from pathlib import Path

import numpy as np

import waveform
from timing import HEATER_PERIOD_S

COLUMNS = ["v(cmp_clk)", "v(int_rst)", "v(int_chop)", "v(xdut.outp)", "v(xdut.outn)"]

# Periods after int_rst falls, counted from 1; period k ends at the k-th strobe. The first holds the
# recovery from reset and is not used. Each reference runs for one period, and the heater-off periods
# hold one of each int_chop state.
OFFSET_PERIODS = (2, 3)
PHI0_PERIODS = (5,)
PHI1_PERIODS = (6,)


def period_steps(table, threshold):
    """Step of the differential integrator output over each period after the first, keyed by period, and int_chop in it."""
    time = table["time"]
    released = waveform.crossings(time, table["v(int_rst)"], threshold, rising=False)
    if len(released) != 1:
        raise ValueError(f"int_rst fell {len(released)} times, not once")

    # sample where the comparator does, on the rising strobe; period k ends at the k-th one
    strobes = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=True)
    strobes = strobes[strobes > released[0]]
    needed = max(OFFSET_PERIODS + PHI0_PERIODS + PHI1_PERIODS)
    if len(strobes) < needed:
        raise ValueError(f"the run holds {len(strobes)} strobes after the release, not {needed}")
    if np.any(np.abs(np.diff(strobes) - HEATER_PERIOD_S) > 1e-9):
        raise ValueError("two strobes are not one heater period apart")
    differential = table["v(xdut.outp)"] - table["v(xdut.outn)"]
    level = waveform.sample(time, differential, strobes)

    # int_chop in the middle of each period
    middles = strobes[1:] - HEATER_PERIOD_S / 2
    chopped = waveform.sample(time, table["v(int_chop)"], middles) > threshold
    steps = {k: level[k - 1] - level[k - 2] for k in range(2, len(strobes) + 1)}
    states = {k: chopped[k - 2] for k in range(2, len(strobes) + 1)}
    return steps, states


def figures(table, threshold):
    """Charge per period for each reference and with the heater off, the mean that they give, and the offset's share."""
    steps, chopped = period_steps(table, threshold)

    # offset step of each int_chop state, from the heater-off periods
    offset_states = [chopped[k] for k in OFFSET_PERIODS]
    if sorted(offset_states) != [False, True]:
        raise ValueError("the heater-off periods do not hold one period of each int_chop state")
    offset_of = {chopped[k]: steps[k] for k in OFFSET_PERIODS}

    # take the offset of its own int_chop state out of each reference's step
    def reference_step(periods):
        return float(np.mean([steps[k] - offset_of[chopped[k]] for k in periods]))

    step0 = reference_step(PHI0_PERIODS)
    step1 = reference_step(PHI1_PERIODS)
    per_count = step0 - step1
    if not abs(per_count) > 0.01 * (abs(step0) + abs(step1)):
        raise ValueError("the two references give the same step")

    # the loop settles where mu step1 + (1 - mu) step0 + offset = 0, and the offset cancels over an
    # even number of periods to its mean over the two states
    offset = (offset_of[False] + offset_of[True]) / 2
    swing = (offset_of[True] - offset_of[False]) / 2
    mu = step0 / per_count
    return {
        "step0_mv": 1000 * step0,
        "step1_mv": 1000 * step1,
        "offset_step_mv": 1000 * offset,
        "charge_mu": waveform.finite(mu, "mu"),
        "offset_shift": abs(offset / per_count),
        "chopped_offset": abs(swing / per_count),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'charge.txt'} at {vdd:g} V", file=sys.stderr)
    table = waveform.read_table(folder / "charge.txt", COLUMNS)
    for name, value in figures(table, vdd / 2).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

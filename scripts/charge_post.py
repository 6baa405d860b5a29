"""Figures of the charge bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

import analytic
import waveform
from timing import HEATER_PERIOD_S

COLUMNS = ["v(cmp_clk)", "v(int_rst)", "v(int_chop)", "v(xdut.outp)", "v(xdut.outn)"]
LAW = Path(__file__).resolve().with_name("readout_law.txt")
LAW_NAMES = ("c0", "c1", "c2")

# Periods after int_rst falls, counted from 1; period k ends at the k-th strobe. The first holds the
# recovery from reset and is not used. Each offset pair holds one period of each int_chop state, the
# first with the heater off and the second with the heater switching and the sensor's heat held off.
# The references are taken once the sensor's heat has reached its steady state (see the bench).
OFFSET_OFF_PERIODS = (2, 3)
OFFSET_PERIODS = (5, 6)
PHI0_PERIODS = (10,)
PHI1_PERIODS = (11,)


def period_steps(table, threshold):
    """Step of the differential integrator output over each period after the first, keyed by period, and int_chop in it."""
    time = table["time"]
    released = waveform.crossings(time, table["v(int_rst)"], threshold, rising=False)
    if len(released) != 1:
        raise ValueError(f"int_rst fell {len(released)} times, not once")

    # sample where the comparator does, on the rising strobe; period k ends at the k-th one
    strobes = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=True)
    strobes = strobes[strobes > released[0]]
    needed = max(OFFSET_OFF_PERIODS + OFFSET_PERIODS + PHI0_PERIODS + PHI1_PERIODS)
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


def charges(table, threshold):
    """Steps per period in V: each reference's with the offset of its own int_chop state taken out, and the offset
    step of each int_chop state with the heater running ("offset") and off ("offset_off"), keyed by the state."""
    steps, chopped = period_steps(table, threshold)

    def offsets(periods, what):
        if sorted(chopped[k] for k in periods) != [False, True]:
            raise ValueError(f"the {what} offset periods do not hold one period of each int_chop state")
        return {chopped[k]: steps[k] for k in periods}

    running = offsets(OFFSET_PERIODS, "heater-running")
    off = offsets(OFFSET_OFF_PERIODS, "heater-off")

    # take the offset of its own int_chop state, heater running, out of each reference's step
    def reference(periods):
        return float(np.mean([steps[k] - running[chopped[k]] for k in periods]))

    return {"step0": reference(PHI0_PERIODS), "step1": reference(PHI1_PERIODS), "offset": running,
            "offset_off": off}


def readout_phase_mdeg(mean, temp_c):
    """Extra lag of the readout, positive for a lag, from a mean against the analytic one through its local slope."""
    slope = analytic.mean_slope_per_deg(temp_c)
    return waveform.finite(1000 * (mean - analytic.bitstream_mean(temp_c)) / slope, "readout phase")


def read_law(path=None):
    """Coefficients (c0, c1, c2) of the readout's phase law P(T) = c0 + c1 T + c2 T^2, mdeg and C."""
    path = path or LAW
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read the readout's phase law: {error}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in LAW_NAMES or fields[0] in found:
            raise ValueError(f"{path} line {number} is not `name value` with a new name of {LAW_NAMES}: {line!r}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise ValueError(f"{path} line {number} has no number: {line!r}") from None
        if not math.isfinite(found[fields[0]]):
            raise ValueError(f"{path} line {number} is not finite")
    if set(found) != set(LAW_NAMES):
        raise ValueError(f"{path} lacks {', '.join(sorted(set(LAW_NAMES) - set(found)))}")
    return tuple(found[name] for name in LAW_NAMES)


def law_mdeg(law, temp_c):
    c0, c1, c2 = law
    return c0 + c1 * temp_c + c2 * temp_c ** 2


def figures(table, threshold, temp_c, law):
    """Charge per period for each reference, the offsets with the heater running and off, the mean that the
    references give, its shifts by the offsets, and the readout's phase against the law."""
    found = charges(table, threshold)
    step0, step1 = found["step0"], found["step1"]
    per_count = step0 - step1
    if not abs(per_count) > 0.01 * (abs(step0) + abs(step1)):
        raise ValueError("the two references give the same step")

    # the loop settles where mu step1 + (1 - mu) step0 + offset = 0, and the offset cancels over an
    # even number of periods to its mean over the two states
    def offset_of(states):
        return (states[False] + states[True]) / 2

    running, off = found["offset"], found["offset_off"]
    mu = waveform.finite(step0 / per_count, "mu")
    phase = readout_phase_mdeg(mu, temp_c)
    return {
        "step0_mv": 1000 * step0,
        "step1_mv": 1000 * step1,
        "offset_step_mv": 1000 * offset_of(running),
        "offset_step_off_mv": 1000 * offset_of(off),
        "charge_mu": mu,
        "offset_shift": abs(offset_of(running) / per_count),
        "offset_shift_off": abs(offset_of(off) / per_count),
        "chopped_offset": abs((running[True] - running[False]) / 2 / per_count),
        "readout_phase_mdeg": phase,
        "readout_phase_deviation_mdeg": abs(phase - law_mdeg(law, temp_c)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    print(f"reading {folder / 'charge.txt'} at {vdd:g} V and {temp:g} C, and the law in {LAW}", file=sys.stderr)
    law = read_law()
    table = waveform.read_table(folder / "charge.txt", COLUMNS)
    for name, value in figures(table, vdd / 2, temp, law).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

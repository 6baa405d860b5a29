"""Figures of the edge timing bench"""

import os
import sys
from pathlib import Path

import numpy as np

import waveform

COLUMNS = ["v(heat)", "v(chop)", "v(ph)", "heater_v", "chop_straight", "chop_crossed", "ph_direct", "ph_crossed",
           "v(int_chop)", "swap_late", "swap_b"]
HEATER_OHM = 288

# The heater's power settles within the window after its pin edge, and the gates within the reach
WINDOW_S = 40e-9
PLATEAU_S = 100e-9
REACH_S = 10e-9


def power_edge(time, power, edge, rising):
    """Time of a heater power edge, the step of equal area: the edge of a square wave with the same fundamental."""
    earlier = waveform.average(time, power, edge - PLATEAU_S, edge)
    later = waveform.average(time, power, edge + WINDOW_S, edge + WINDOW_S + PLATEAU_S)
    high, low = (later, earlier) if rising else (earlier, later)
    if not high > 10 * abs(low):
        raise ValueError(f"the heater power at {edge * 1e6:.3f} us does not switch ({low:.3g} to {high:.3g} W)")

    # integrate the share still missing after a rise, or still left after a fall
    share = (power - low) / (high - low)
    missing = 1 - share if rising else share
    return edge + WINDOW_S * waveform.average(time, missing, edge, edge + WINDOW_S)


def gate_edge(time, first, second, edge, level):
    """Mean of the threshold crossings of a switch pair's two gates after a pin edge, one rising and one falling."""
    found = []
    for gate in (first, second):
        times = np.concatenate([waveform.crossings(time, gate, level, rising) for rising in (True, False)])
        times = times[(times > edge) & (times < edge + REACH_S)]
        if len(times) != 1:
            raise ValueError(f"a gate crosses {level:g} V {len(times)} times within {REACH_S * 1e9:g} ns of the "
                             f"edge at {edge * 1e6:.3f} us, not once")
        found.append(times[0])
    return float(np.mean(found))


def switch_delays(time, pin, first, second, level):
    """Mean delays in ns from a pin's falling and rising edges to the crossings of a switch pair's gates."""
    delays = {}
    for rising in (False, True):
        edges = waveform.crossings(time, pin, level, rising)
        edges = edges[edges <= time[-1] - REACH_S]
        if not len(edges):
            raise ValueError(f"the pin never {'rises' if rising else 'falls'}")
        delays[rising] = 1e9 * float(np.mean([gate_edge(time, first, second, edge, level) - edge for edge in edges]))
    return delays[False], delays[True]


def figures(table, vdd):
    """Delays from the pins' edges to the heater power and to the switch gates, and their differences, in ns.

    Every reference edge falls on a slot boundary where chop falls and ph holds, so the chopper's falling edge,
    not ph, times the demodulation against the heater."""
    if not vdd > 0:
        raise ValueError(f"vdd of {vdd!r} V")
    time = table["time"]
    level = vdd / 2
    power = table["heater_v"] ** 2 / HEATER_OHM

    # find the heat pin's edges
    rises = waveform.crossings(time, table["v(heat)"], level, rising=True)
    falls = waveform.crossings(time, table["v(heat)"], level, rising=False)
    if len(rises) < 1 or len(falls) < 1:
        raise ValueError(f"heat rises {len(rises)} times and falls {len(falls)} times, not at least once each")
    edges = [(edge, True) for edge in rises] + [(edge, False) for edge in falls]
    edges = [(edge, rising) for edge, rising in edges
             if time[0] + PLATEAU_S <= edge <= time[-1] - WINDOW_S - PLATEAU_S]
    if not any(rising for _, rising in edges) or all(rising for _, rising in edges):
        raise ValueError("the run holds no whole rising and falling heater edge")

    # chop must fall with every heat edge, from the same drive
    chop_falls = waveform.crossings(time, table["v(chop)"], level, rising=False)
    for edge, _ in edges:
        if not np.any(np.abs(chop_falls - edge) < 0.1e-9):
            raise ValueError(f"chop does not fall within 0.1 ns of the heat edge at {edge * 1e6:.3f} us")

    # delay the heater power from the heat pin
    heater = {True: [], False: []}
    for edge, rising in edges:
        heater[rising].append(power_edge(time, power, edge, rising) - edge)
    rise, fall = (1e9 * float(np.mean(heater[rising])) for rising in (True, False))

    # delay the switch gates from their own pins, in both directions
    chopper_fall, chopper_rise = switch_delays(time, table["v(chop)"], table["chop_straight"], table["chop_crossed"],
                                               level)
    demodulator_fall, demodulator_rise = switch_delays(time, table["v(ph)"], table["ph_direct"], table["ph_crossed"],
                                                       level)

    # A square wave's fundamental moves by the mean of its two edges' delays. ph may switch either way where chop
    # switches, so the two drivers are compared in every pairing of directions.
    heater_mean = (rise + fall) / 2
    demodulator = (demodulator_fall + demodulator_rise) / 2
    pairings = [abs(chopper - ph) for chopper in (chopper_fall, chopper_rise) for ph in (demodulator_fall, demodulator_rise)]

    # The output swap flips where ph holds, so it must wait for the chopped current to turn at the swap
    swap = float(np.mean(switch_delays(time, table["v(int_chop)"], table["swap_late"], table["swap_b"], level)))
    return {
        "heater_rise_ns": rise,
        "heater_fall_ns": fall,
        "heater_ns": heater_mean,
        "chopper_ns": chopper_fall,
        "chopper_rise_ns": chopper_rise,
        "demodulator_ns": demodulator,
        "reference_skew_ns": abs(heater_mean - chopper_fall),
        "demodulator_skew_ns": abs(heater_mean - demodulator),
        "switch_skew_ns": max(pairings),
        "swap_ns": swap,
        "swap_after_ph_ns": swap - demodulator,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"edges_post: reading {folder / 'edges.txt'} at vdd = {vdd:g} V", file=sys.stderr)
        results = figures(waveform.read_table(folder / "edges.txt", COLUMNS), vdd)
    except (KeyError, ValueError) as error:
        print(f"edges_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {waveform.finite(value, name):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

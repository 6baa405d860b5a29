"""Figures of the conversion bench"""

import os
import sys
from pathlib import Path

import numpy as np

import analytic
import waveform
from timing import CLOCK_PERIOD_S, HEATER_PERIOD_S

LEAD_IN = 1
PERIODS = 64
GRID_TOLERANCE_S = 1e-9
CLOCK = "v(clk)"
GRID_SIGNALS = ["v(chop)", "v(ph)", "v(cmp_clk)"]
COLUMNS = ["v(bs)", "v(cmp_clk)", "v(int_rst)", "v(xdut.outp)", "v(xdut.outn)", "idd", CLOCK, "v(chop)", "v(ph)",
           "v(iref)"]


def grid_offsets(table, threshold):
    """{signal: offsets in s of its edges, both ways, from the nearest rising edge of the clock}."""
    time = table["time"]
    ticks = waveform.crossings(time, table[CLOCK], threshold, rising=True)
    if len(ticks) < 2:
        raise ValueError(f"the clock rises {len(ticks)} times in the run")

    # Lay the grid on the median phase of the clock's rising edges, so that a late clock edge
    # shows as late signal edges instead of moving the grid.
    phase = ticks - ticks[0]
    phase -= np.round(phase / CLOCK_PERIOD_S) * CLOCK_PERIOD_S
    origin = ticks[0] + float(np.median(phase))

    # measure every edge against the grid
    offsets = {}
    for name in GRID_SIGNALS:
        edges = np.sort(np.concatenate([waveform.crossings(time, table[name], threshold, rising=rising)
                                        for rising in (True, False)]))
        if len(edges) == 0:
            raise ValueError(f"{name} has no edge in the run")
        offsets[name] = (edges, edges - origin - np.round((edges - origin) / CLOCK_PERIOD_S) * CLOCK_PERIOD_S)
    return offsets


def check_grid(table, threshold):
    """Largest distance of a chop, ph or cmp_clk edge from the slot grid; beyond 1 ns the run fails."""
    worst = 0.0
    for name, (edges, offsets) in grid_offsets(table, threshold).items():
        index = int(np.argmax(np.abs(offsets)))
        if abs(offsets[index]) > GRID_TOLERANCE_S:
            raise ValueError(f"{name} has an edge at {edges[index] * 1e6:.4f} us that lies "
                             f"{offsets[index] * 1e9:+.2f} ns from the clock's rising edge")
        worst = max(worst, abs(offsets[index]))
    return worst


def decision_delay(table, threshold, after):
    """Longest time from a rising strobe to the edge of bs that it makes, over the strobes after `after`."""
    time = table["time"]
    strobes = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=True)
    strobes = strobes[strobes > after]
    changes = np.sort(np.concatenate([waveform.crossings(time, table["v(bs)"], threshold, rising=rising)
                                      for rising in (True, False)]))
    delays = []
    for strobe in strobes:
        made = changes[(changes > strobe) & (changes < strobe + CLOCK_PERIOD_S)]
        if len(made) > 1:
            raise ValueError(f"bs switched {len(made)} times after the strobe at {strobe * 1e6:.4f} us")
        delays += list(made - strobe)
    if not delays:
        raise ValueError("bs never switched after a strobe")
    return float(max(delays))


def strobe_values(table, threshold, lead_in=LEAD_IN, periods=PERIODS):
    """Decisions after the skipped first strobes, and the differential integrator voltage at each strobe's rise."""
    time = table["time"]
    released = waveform.crossings(time, table["v(int_rst)"], threshold, rising=False)
    if len(released) != 1:
        raise ValueError(f"int_rst fell {len(released)} times, not once")
    rises = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=True)
    falls = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=False)
    rises, falls = rises[rises > released[0]], falls[falls > released[0]]
    if len(rises) < lead_in + periods or len(falls) < lead_in + periods:
        raise ValueError(f"the run holds {min(len(rises), len(falls))} strobes, not {lead_in + periods}")
    rises, falls = rises[lead_in:lead_in + periods], falls[lead_in:lead_in + periods]
    bits = waveform.sample(time, table["v(bs)"], falls) > threshold
    volts = waveform.sample(time, table["v(xdut.outp)"] - table["v(xdut.outn)"], rises)
    return bits, volts


def figures(table, temp_c, threshold, lead_in=LEAD_IN, periods=PERIODS):
    """Bitstream mean over the periods that follow a lead-in, its analytic value, supply current and peak swing."""
    time = table["time"]
    released = waveform.crossings(time, table["v(int_rst)"], threshold, rising=False)
    if len(released) != 1:
        raise ValueError(f"int_rst fell {len(released)} times, not once")

    # take each decision as the controller does, when the strobe ends
    strobes = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=False)
    strobes = strobes[strobes > released[0]]
    if lead_in < 1 or len(strobes) < lead_in + periods:
        raise ValueError(f"the run holds {len(strobes)} decisions, not {lead_in} of lead-in and {periods} more")

    # a decision ends the loop period that began at the strobe before it
    edges = strobes[lead_in - 1:lead_in + periods]

    # a clock edge lost between the simulators shows as a longer period
    spacing = np.diff(strobes[:lead_in + periods])
    if np.any(np.abs(spacing - HEATER_PERIOD_S) > 0.01 * HEATER_PERIOD_S):
        worst = spacing[np.argmax(np.abs(spacing - HEATER_PERIOD_S))]
        raise ValueError(f"two strobes lie {worst * 1e6:.3f} us apart, not one heater period")

    # a clock edge that came late shows as a switch edge off the slot grid
    grid_offset = check_grid(table, threshold)

    bits = waveform.sample(time, table["v(bs)"], edges[1:]) > threshold
    mean = float(np.mean(bits))
    expected = analytic.bitstream_mean(temp_c)

    # average readout current over the same whole periods
    idd = waveform.average(time, table["idd"], edges[0], edges[-1])

    # iref pin over the same periods, and the comparator's decision time
    iref = waveform.average(time, table["v(iref)"], edges[0], edges[-1])
    delay = decision_delay(table, threshold, released[0])

    # peak differential integrator swing after reset
    after = time > released[0]
    swing = float(np.max(np.abs(table["v(xdut.outp)"][after] - table["v(xdut.outn)"][after])))
    return {
        "bitstream_mean": mean,
        "analytic_mean": expected,
        "mean_error": abs(mean - expected),
        "idd_ua": waveform.finite(idd * 1e6, "idd"),
        "swing_peak_v": swing,
        "ones": int(np.sum(bits)),
        "grid_offset_ns": grid_offset * 1e9,
        "iref_v": waveform.finite(iref, "iref"),
        "bs_delay_ns": delay * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"conversion_post: no corner temperature or supply ({error})", file=sys.stderr)
        return 1
    print(f"conversion_post: reading {folder / 'conversion.txt'} at {temp_c:g} C, {vdd:g} V", file=sys.stderr)
    try:
        table = waveform.read_table(folder / "conversion.txt", COLUMNS)
        found = figures(table, temp_c, vdd / 2)
    except ValueError as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

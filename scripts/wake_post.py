"""Figures of the sleep and wake bench"""

import os
import sys
from pathlib import Path

import numpy as np

import waveform
from timing import CHOP_PERIOD_S, HEATER_PERIOD_S

COLUMNS = ["v(pd)", "v(int_rst)", "v(cmp_clk)", "v(vcm)", "v(xdut.vocm)", "v(xdut.ib_gm)", "v(xdut.ib_int)",
           "v(xdut.outp)", "v(xdut.outn)", "v(xdut.vgp)", "v(xdut.vgn)", "core_op", "core_on", "idd", "iddh",
           "cmfb_gm", "cmfb_int", "v(iref)"]
BIAS = ["v(vcm)", "v(xdut.vocm)", "v(xdut.ib_gm)", "v(xdut.ib_int)"]
CMFB = ["cmfb_gm", "cmfb_int"]
BIAS_BAND_V = 2e-3
OUTPUT_BAND_V = 5e-3
VIRTUAL_GROUND_BAND_V = 1e-3
SETTLE_BAND_V = 5e-3
COMMON_MODE_ERROR_V = 30e-3
CMFB_HEADROOM_V = 0.1
PD_SETTLE_S = 5e-6
PD_GUARD_S = 0.2e-6
PD_WINDOW_MIN_S = 5e-6
HELD_HIGH = 0.95
RUNNING_PERIODS = 2


def last_outside(time, value, reference, band, start, stop):
    """Latest time in [start, stop] at which value, averaged over a chopper period, lies more than band
    from reference; start if never. The average leaves out the kicks of each chopper and demodulator edge,
    and takes in nothing after stop."""
    kept = time <= stop
    grid, averaged = waveform.smoothed(time[kept], value[kept], CHOP_PERIOD_S)
    inside = grid >= start
    outside = inside & (np.abs(averaged - reference) > band)
    return float(grid[outside][-1]) if np.any(outside) else start


def worst_from(time, value, reference, start, stop):
    """Largest distance of value from reference in [start, stop], both averaged over a chopper period."""
    kept = (time >= start) & (time <= stop)
    _, averaged = waveform.smoothed(time[kept], value[kept] - reference[kept], CHOP_PERIOD_S)
    return float(np.max(np.abs(averaged)))


def one_edge(edges, start, stop, what):
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) != 1:
        raise ValueError(f"{what} {len(inside)} times between {start * 1e6:.2f} and {stop * 1e6:.2f} us, not once")
    return float(inside[0])


def edges(table, vdd):
    """pd and int_rst edges of a run that wakes from power-down, converts, sleeps and wakes again."""
    time = table["time"]
    threshold = vdd / 2
    falls = waveform.crossings(time, table["v(pd)"], threshold, rising=False)
    if len(falls) != 2:
        raise ValueError(f"pd fell {len(falls)} times, not twice")
    first_wake, wake = falls
    rises = waveform.crossings(time, table["v(pd)"], threshold, rising=True)
    sleep = one_edge(rises, first_wake, wake, "pd rose")
    releases = waveform.crossings(time, table["v(int_rst)"], threshold, rising=False)
    first_release = one_edge(releases, first_wake, sleep, "int_rst fell")
    release = one_edge(releases, wake, time[-1], "int_rst fell")

    # start from the power-down operating point, pd and int_rst high from the first point on
    before = time < first_wake - PD_GUARD_S
    for name in ("v(pd)", "v(int_rst)"):
        lowest = float(np.min(table[name][before])) if np.any(before) else -np.inf
        if lowest < HELD_HIGH * vdd:
            raise ValueError(f"{name} falls to {lowest:.3f} V before the first wake, so the run does not start "
                             "from power-down")

    # require a conversion after each wake
    strobes = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=True)
    converted = np.count_nonzero((strobes > first_release) & (strobes < sleep))
    if converted < RUNNING_PERIODS:
        raise ValueError(f"{converted} strobes between the first release and the sleep, not at least {RUNNING_PERIODS}")
    if not np.any(strobes > release):
        raise ValueError("no strobe after the second release, so the conversion did not restart")
    if time[-1] - release < HEATER_PERIOD_S:
        raise ValueError("the run ends less than a heater period after the second release")
    if sleep - HEATER_PERIOD_S < first_release:
        raise ValueError("the sleep begins less than a heater period after the first release")
    return first_wake, first_release, sleep, wake, release


def wake_figures(table, vdd, wake, release, stop):
    """Times and levels of one wake: pd falls at wake, int_rst at release, and the macro runs until stop."""
    time = table["time"]

    def running(value):
        return waveform.average(time, value, stop - HEATER_PERIOD_S, stop)

    def at_release(value):
        return waveform.average(time, value, release - CHOP_PERIOD_S, release)

    # find when each bias level enters its band around the last heater period
    bias = {name: last_outside(time, table[name], running(table[name]), BIAS_BAND_V, wake, stop) for name in BIAS}

    # the differences must be shorted out before int_rst falls
    differences = [
        (table["v(xdut.outp)"] - table["v(xdut.outn)"], OUTPUT_BAND_V, "outp - outn"),
        (table["v(xdut.vgp)"] - table["v(xdut.vgn)"], VIRTUAL_GROUND_BAND_V, "vgp - vgn"),
    ]
    integrator = {}
    for value, band, name in differences:
        integrator[name] = last_outside(time, value, 0.0, band, wake, release)
        if integrator[name] > release - CHOP_PERIOD_S:
            raise ValueError(f"{name} had not settled when int_rst fell")

    # find when each common mode enters its band around the running level, before or after the release
    vocm = table["v(xdut.vocm)"]
    common_out = (table["v(xdut.outp)"] + table["v(xdut.outn)"]) / 2
    common_vg = (table["v(xdut.vgp)"] + table["v(xdut.vgn)"]) / 2
    common_core = (table["core_op"] + table["core_on"]) / 2
    common_modes = [(common_out, "output common mode"), (common_vg, "virtual-ground common mode"),
                    (common_core, "core output common mode"), *[(table[name], name) for name in CMFB]]
    for value, name in common_modes:
        integrator[name] = last_outside(time, value, running(value), SETTLE_BAND_V, wake, stop)

    # take the latest of the bias, the release and the integrator
    bias_node = max(bias, key=bias.get)
    integrator_node = max(integrator, key=integrator.get)
    setters = {bias_node: bias[bias_node], "int_rst": release, integrator_node: integrator[integrator_node]}
    setter = max(setters, key=setters.get)
    awake = setters[setter]

    # hold the common modes to vocm once awake, and the CMFB outputs off the rails when int_rst falls
    output_error = worst_from(time, common_out, vocm, awake - CHOP_PERIOD_S, stop)
    vg_error = worst_from(time, common_vg, vocm, awake - CHOP_PERIOD_S, stop)
    for error, name in ((output_error, "output"), (vg_error, "virtual-ground")):
        if error > COMMON_MODE_ERROR_V:
            raise ValueError(f"the {name} common mode lies {error * 1e3:.1f} mV from vocm after the wake")
    for name in CMFB:
        level = at_release(table[name])
        if not CMFB_HEADROOM_V <= level <= vdd - CMFB_HEADROOM_V:
            raise ValueError(f"{name} sits at {level:.3f} V when int_rst falls, within {CMFB_HEADROOM_V} V of a rail")
    start_levels = {name: float(np.interp(wake, time, table[name]))
                    for name in ("v(xdut.outp)", "v(xdut.vgp)", "core_op", *CMFB)}
    return {
        "wake_us": (awake - wake) * 1e6,
        "set_by": setter,
        "bias_us": (bias[bias_node] - wake) * 1e6,
        "bias_node": bias_node,
        "integrator_us": (integrator[integrator_node] - wake) * 1e6,
        "integrator_node": integrator_node,
        "reset_us": (release - wake) * 1e6,
        "start_levels": start_levels,
        "output_cm_mv": output_error * 1e3,
        "vg_cm_mv": vg_error * 1e3,
        "cmfb_gm_v": at_release(table["cmfb_gm"]),
        "cmfb_int_v": at_release(table["cmfb_int"]),
        "cmfb_shift_mv": max(abs(at_release(table[name]) - running(table[name])) for name in CMFB) * 1e3,
    }


def describe(what, found):
    levels = ", ".join(f"{name} {value:.3f} V" for name, value in found["start_levels"].items())
    return (f"{what}: {found['wake_us']:.2f} us, set by {found['set_by']} (bias {found['bias_us']:.2f} us by "
            f"{found['bias_node']}, integrator {found['integrator_us']:.2f} us by {found['integrator_node']}, "
            f"int_rst {found['reset_us']:.2f} us); when pd fell: {levels}")


def figures(table, vdd):
    time = table["time"]
    first_wake, first_release, sleep, wake, release = edges(table, vdd)
    end = time[-1]
    print(f"awake from {first_wake * 1e6:.2f} us, asleep from {sleep * 1e6:.2f} to {wake * 1e6:.2f} us, "
          f"int_rst released at {first_release * 1e6:.2f} and {release * 1e6:.2f} us", file=sys.stderr)

    # average both supply currents inside the sleep
    start, stop = sleep + PD_SETTLE_S, wake - PD_GUARD_S
    if stop - start < PD_WINDOW_MIN_S:
        raise ValueError(f"the sleep leaves {(stop - start) * 1e6:.2f} us after settling, not {PD_WINDOW_MIN_S * 1e6:g}")
    pd_current = waveform.average(time, table["idd"] + table["iddh"], start, stop)
    awake_current = waveform.average(time, table["idd"], sleep - HEATER_PERIOD_S, sleep)

    # read the iref pin, which rises to vdd once the macro blocks it
    pin_asleep = waveform.average(time, table["v(iref)"], start, stop)
    pin_awake = waveform.average(time, table["v(iref)"], sleep - HEATER_PERIOD_S, sleep)

    # time the wake from the power-down operating point and the wake after the short sleep
    long_sleep = wake_figures(table, vdd, first_wake, first_release, sleep)
    short_sleep = wake_figures(table, vdd, wake, release, end)
    print(describe("wake from the power-down operating point", long_sleep), file=sys.stderr)
    print(describe(f"wake after {(wake - sleep) * 1e6:.1f} us of sleep", short_sleep), file=sys.stderr)
    both = (long_sleep, short_sleep)

    return {
        "pd_ua": waveform.finite(pd_current * 1e6, "sleep current"),
        "wake_us": max(found["wake_us"] for found in both),
        "wake_long_us": long_sleep["wake_us"],
        "wake_short_us": short_sleep["wake_us"],
        "bias_us": max(found["bias_us"] for found in both),
        "integrator_us": max(found["integrator_us"] for found in both),
        "reset_us": max(found["reset_us"] for found in both),
        "awake_ua": waveform.finite(awake_current * 1e6, "awake current"),
        "iref_pd_v": waveform.finite(pin_asleep, "iref pin voltage asleep"),
        "iref_v": waveform.finite(pin_awake, "iref pin voltage awake"),
        "output_cm_mv": max(found["output_cm_mv"] for found in both),
        "vg_cm_mv": max(found["vg_cm_mv"] for found in both),
        "cmfb_gm_v": short_sleep["cmfb_gm_v"],
        "cmfb_int_v": short_sleep["cmfb_int_v"],
        "cmfb_shift_mv": max(found["cmfb_shift_mv"] for found in both),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'wake.txt'} at {vdd:g} V", file=sys.stderr)
    table = waveform.read_table(folder / "wake.txt", COLUMNS)
    for name, value in figures(table, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

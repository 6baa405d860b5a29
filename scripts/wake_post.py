"""Figures of the sleep and wake bench"""

import os
import sys
from pathlib import Path

import numpy as np

import waveform
from timing import CHOP_PERIOD_S, HEATER_PERIOD_S

COLUMNS = ["v(pd)", "v(int_rst)", "v(cmp_clk)", "v(vcm)", "v(xdut.vocm)", "v(xdut.ib_gm)", "v(xdut.ib_int)",
           "v(xdut.outp)", "v(xdut.outn)", "v(xdut.vgp)", "v(xdut.vgn)", "idd", "iddh", "cmfb_gm", "cmfb_int", "v(iref)"]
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


def edges(table, threshold):
    """pd, int_rst and cmp_clk edges of a run that converts, sleeps and wakes again."""
    time = table["time"]
    falls = waveform.crossings(time, table["v(pd)"], threshold, rising=False)
    if len(falls) != 2:
        raise ValueError(f"pd fell {len(falls)} times, not twice")
    first_wake, wake = falls
    rises = waveform.crossings(time, table["v(pd)"], threshold, rising=True)
    sleep = one_edge(rises, first_wake, wake, "pd rose")
    releases = waveform.crossings(time, table["v(int_rst)"], threshold, rising=False)
    first_release = one_edge(releases, first_wake, sleep, "int_rst fell")
    release = one_edge(releases, wake, time[-1], "int_rst fell")

    # require a conversion before the sleep and after the second wake
    strobes = waveform.crossings(time, table["v(cmp_clk)"], threshold, rising=True)
    before = np.count_nonzero((strobes > first_release) & (strobes < sleep))
    if before < RUNNING_PERIODS:
        raise ValueError(f"{before} strobes between the first release and the sleep, not at least {RUNNING_PERIODS}")
    if not np.any(strobes > release):
        raise ValueError("no strobe after the second release, so the conversion did not restart")
    if time[-1] - release < HEATER_PERIOD_S:
        raise ValueError("the run ends less than a heater period after the second release")
    if sleep - HEATER_PERIOD_S < first_release:
        raise ValueError("the sleep begins less than a heater period after the first release")
    return sleep, wake, release


def figures(table, vdd):
    time = table["time"]
    sleep, wake, release = edges(table, vdd / 2)
    end = time[-1]
    print(f"asleep from {sleep * 1e6:.2f} to {wake * 1e6:.2f} us, int_rst released at {release * 1e6:.2f} us",
          file=sys.stderr)

    # average both supply currents inside the sleep
    start, stop = sleep + PD_SETTLE_S, wake - PD_GUARD_S
    if stop - start < PD_WINDOW_MIN_S:
        raise ValueError(f"the sleep leaves {(stop - start) * 1e6:.2f} us after settling, not {PD_WINDOW_MIN_S * 1e6:g}")
    pd_current = waveform.average(time, table["idd"] + table["iddh"], start, stop)
    awake_current = waveform.average(time, table["idd"], sleep - HEATER_PERIOD_S, sleep)

    # read the iref pin, which rises to vdd once the macro blocks it
    pin_asleep = waveform.average(time, table["v(iref)"], start, stop)
    pin_awake = waveform.average(time, table["v(iref)"], sleep - HEATER_PERIOD_S, sleep)

    # find when the bias enters its band around the last heater period
    bias_settled = max(
        last_outside(time, table[name], waveform.average(time, table[name], end - HEATER_PERIOD_S, end),
                     BIAS_BAND_V, wake, end)
        for name in BIAS)

    # check that the integrator settles before int_rst falls
    def at_release(value):
        return waveform.average(time, value, release - CHOP_PERIOD_S, release)

    vocm = table["v(xdut.vocm)"]
    common_out = (table["v(xdut.outp)"] + table["v(xdut.outn)"]) / 2
    common_vg = (table["v(xdut.vgp)"] + table["v(xdut.vgn)"]) / 2
    levels = [
        (table["v(xdut.outp)"] - table["v(xdut.outn)"], 0.0, OUTPUT_BAND_V, "outp - outn"),
        (table["v(xdut.vgp)"] - table["v(xdut.vgn)"], 0.0, VIRTUAL_GROUND_BAND_V, "vgp - vgn"),
        (common_out, at_release(common_out), SETTLE_BAND_V, "output common mode"),
        (common_vg, at_release(common_vg), SETTLE_BAND_V, "virtual-ground common mode"),
        *[(table[name], at_release(table[name]), SETTLE_BAND_V, name) for name in CMFB],
    ]
    integrator_settled = wake
    for value, reference, band, name in levels:
        settled = last_outside(time, value, reference, band, wake, release)
        if settled > release - CHOP_PERIOD_S:
            raise ValueError(f"{name} had not settled when int_rst fell")
        integrator_settled = max(integrator_settled, settled)

    # hold the common modes to vocm and the CMFB outputs off the rails after the release
    output_error = worst_from(time, common_out, vocm, release - CHOP_PERIOD_S, end)
    vg_error = worst_from(time, common_vg, vocm, release - CHOP_PERIOD_S, end)
    for error, name in ((output_error, "output"), (vg_error, "virtual-ground")):
        if error > COMMON_MODE_ERROR_V:
            raise ValueError(f"the {name} common mode lies {error * 1e3:.1f} mV from vocm after int_rst falls")
    for name in CMFB:
        level = at_release(table[name])
        if not CMFB_HEADROOM_V <= level <= vdd - CMFB_HEADROOM_V:
            raise ValueError(f"{name} sits at {level:.3f} V when int_rst falls, within {CMFB_HEADROOM_V} V of a rail")

    # compare each CMFB output at the release with its last heater period
    shifts = [abs(at_release(table[name]) - waveform.average(time, table[name], end - HEATER_PERIOD_S, end))
              for name in CMFB]

    return {
        "pd_ua": waveform.finite(pd_current * 1e6, "sleep current"),
        "wake_us": (max(bias_settled, release) - wake) * 1e6,
        "bias_us": (bias_settled - wake) * 1e6,
        "integrator_us": (integrator_settled - wake) * 1e6,
        "reset_us": (release - wake) * 1e6,
        "awake_ua": waveform.finite(awake_current * 1e6, "awake current"),
        "iref_pd_v": waveform.finite(pin_asleep, "iref pin voltage asleep"),
        "iref_v": waveform.finite(pin_awake, "iref pin voltage awake"),
        "output_cm_mv": output_error * 1e3,
        "vg_cm_mv": vg_error * 1e3,
        "cmfb_gm_v": at_release(table["cmfb_gm"]),
        "cmfb_int_v": at_release(table["cmfb_int"]),
        "cmfb_shift_mv": max(shifts) * 1e3,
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

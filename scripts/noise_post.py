#!/usr/bin/env python3
"""Chopped noise estimate of the noise bench"""

import argparse
import math
import os
import sys
from pathlib import Path

import waveform
from timing import CHOPPER_HZ, HEATER_HZ

THERMOPILE_OHM = 7100.0
BOLTZMANN = 1.380649e-23
CHOPPED = ("xtds.xcore.", "xtds.xbias.")
READOUT = "xtds."


class InputError(ValueError):
    pass


def response(path, nodes=("v(xtds.outp)", "v(xtds.outn)")):
    """{frequency: v(outp) - v(outn)} from an .ac raw file."""
    names, rows = waveform.read_raw(path)[0]
    try:
        where = [names.index(name) for name in ("frequency", *nodes)]
    except ValueError:
        raise InputError(f"{path} lacks one of frequency, {', '.join(nodes)}") from None
    return {abs(row[where[0]]): row[where[1]] - row[where[2]] for row in rows}


def lookup(table, frequency, what):
    for key, value in table.items():
        if abs(key - frequency) <= 1e-6 * frequency:
            return value
    raise InputError(f"{what} has no point at {frequency:.6g} Hz")


def device_totals(names):
    """Indices of the per-device totals among the onoise vectors, with each device's instance path."""
    contributions = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(contributions)
    totals = {}
    for name in contributions:
        parts = name.split("_")
        if any("_".join(parts[:n]) in known for n in range(2, len(parts))):
            continue
        body = name[len("onoise_"):]
        totals[names.index(name)] = body.split(".", 1)[1] if "." in body else body
    return totals


def spectra(path, chopped, readout):
    """{frequency: (chopped V^2/Hz, readout rest V^2/Hz, left out V^2/Hz)} at the integrator output."""
    table = {}
    for names, rows in waveform.read_raw(path):
        if "frequency" not in names or "onoise_spectrum" not in names:
            raise InputError(f"{path}: a plot is not a noise spectrum")
        totals = device_totals(names)
        if not any(place.startswith(chopped) for place in totals.values()):
            raise InputError(f"{path}: no device under {', '.join(chopped)}")
        where = names.index("frequency")
        total = names.index("onoise_spectrum")
        for row in rows:
            parts = [0.0, 0.0, 0.0]
            for index, place in totals.items():
                group = 0 if place.startswith(chopped) else 1 if place.startswith(readout) else 2
                parts[group] += row[index] ** 2
            if abs(sum(parts) - row[total] ** 2) > 0.01 * row[total] ** 2:
                raise InputError(f"{path}: the devices do not add up to onoise_spectrum at {row[where]:.6g} Hz")
            table[row[where]] = tuple(parts)
    return table


def fold(level, harmonics, lower=None):
    """Sum over odd k up to harmonics of (2 / (pi k))^2 [lower(k fch - f) + level(k fch + f)].

    A +-1 square wave at fch has a line pair of power (2 / (pi k))^2 at each odd harmonic, and the
    weights of all pairs add up to 1. The weight beyond the last harmonic goes on the level there,
    which is white by then."""
    lower = lower or level
    weight_left, total = 1.0, 0.0
    for k in range(1, harmonics + 1, 2):
        weight = (2 / (math.pi * k)) ** 2
        below, above = lower(k * CHOPPER_HZ - HEATER_HZ), level(k * CHOPPER_HZ + HEATER_HZ)
        total += weight * (below + above)
        weight_left -= 2 * weight
    return total + weight_left * (below + above) / 2


def last_harmonic(frequencies):
    """The highest odd k such that every odd harmonic up to it has both of its sidebands."""
    def present(frequency):
        return any(abs(frequency - other) <= 1e-6 * frequency for other in frequencies)

    k = 1
    while present((k + 2) * CHOPPER_HZ - HEATER_HZ) and present((k + 2) * CHOPPER_HZ + HEATER_HZ):
        k += 2
    if not (present(CHOPPER_HZ - HEATER_HZ) and present(CHOPPER_HZ + HEATER_HZ)):
        raise InputError("the spectra lack the sidebands of the chopper frequency")
    return k


def temperature(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    fields = path.read_text().split()
    try:
        return float(fields[-1])
    except (IndexError, ValueError):
        raise InputError(f"{path} holds no temperature") from None


def estimate(folder, chopped=CHOPPED, readout=READOUT):
    """(vn_nv, etf_nv, harmonics) from the files that the noise bench wrote in folder."""
    folder = Path(folder)

    # read what the deck wrote
    celsius = temperature(folder / "noise_temperature.txt")
    gain = response(folder / "noise_gain.raw")
    transimpedance = response(folder / "noise_transimpedance.raw")
    noise = spectra(folder / "noise_spectra.raw", tuple(chopped), readout)
    harmonics = last_harmonic(list(noise))
    print(f"noise_post: {len(noise)} noise points at {celsius:g} C, folded up to harmonic {harmonics}")

    # split each gain into the core's transconductance and the integrator's transimpedance
    def ohms(frequency):
        value = lookup(transimpedance, frequency, "noise_transimpedance.raw")
        if value == 0:
            raise InputError(f"zero transimpedance at {frequency:.6g} Hz")
        return value

    def transconductance(frequency):
        return lookup(gain, frequency, "noise_gain.raw") / ohms(frequency)

    # fold the chopped noise current at the core outputs down to the heater frequency
    def current(frequency):
        return lookup(noise, frequency, "noise_spectra.raw")[0] / abs(ohms(frequency)) ** 2

    chopped_current = fold(current, harmonics)

    # The input chopper moves the signal to k fch +- f and the demodulator brings it back, so the
    # signal sees the transconductance folded with the same weights. The lower sideband comes back
    # with its phase reversed, hence the conjugate.
    folded = fold(transconductance, harmonics, lambda frequency: transconductance(frequency).conjugate())
    if folded == 0:
        raise InputError("the folded transconductance is zero")
    signal = folded * ohms(HEATER_HZ)
    print(f"noise_post: transconductance {abs(transconductance(HEATER_HZ)) * 1e3:.4f} mS at 115 kHz, "
          f"{abs(folded) * 1e3:.4f} mS folded")

    # refer both parts to the probe
    chopped_part = chopped_current / abs(folded) ** 2
    _, rest, left_out = lookup(noise, HEATER_HZ, "noise_spectra.raw")
    rest_part = rest / abs(signal) ** 2
    print(f"noise_post: chopped core and bias {math.sqrt(chopped_part) * 1e9:.3f} nV/rtHz, "
          f"rest of the readout {math.sqrt(rest_part) * 1e9:.3f} nV/rtHz, "
          f"left out {math.sqrt(left_out) / abs(signal) * 1e9:.3f} nV/rtHz")

    vn = math.sqrt(chopped_part + rest_part) * 1e9
    etf = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * THERMOPILE_OHM) * 1e9
    return vn, etf, harmonics


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder with the bench's files")
    parser.add_argument("--chopped", nargs="+", default=list(CHOPPED), help="instance paths folded as chopped")
    arguments = parser.parse_args(argv)
    try:
        vn, etf, harmonics = estimate(arguments.dir, arguments.chopped)
    except ValueError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print(f"vn_nv = {vn:.4f}")
    print(f"etf_nv = {etf:.4f}")
    print(f"vn_nv is an estimate from .noise with the chopper static, folded over odd harmonics 1 to {harmonics} of 1.84 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Analytic bitstream mean of the phase-domain modulator"""

import math

import numpy as np

from timing import HEATER_HZ

DISTANCE_M = 12e-6
DIFFUSIVITY_300K = 0.88e-4
DIFFUSIVITY_EXPONENT = -1.8
PHI0_DEG = 112.5
PHI1_DEG = 157.5
HARMONICS = 99


def diffusivity(temp_c):
    """Thermal diffusivity of silicon in m2/s at temp_c."""
    kelvin = _kelvin(temp_c)
    return DIFFUSIVITY_300K * (kelvin / 300.0) ** DIFFUSIVITY_EXPONENT


def lag_rad(temp_c, frequency=HEATER_HZ, distance=DISTANCE_M):
    """Phase lag r sqrt(pi f / D) of the heat wave at the thermopile."""
    if not (frequency > 0 and distance > 0):
        raise ValueError(f"frequency and distance must be positive, not {frequency} and {distance}")
    return distance * math.sqrt(math.pi * frequency / diffusivity(temp_c))


def demodulated_charge(phi_rad, lag, harmonics=HARMONICS, extra_lag_rad=0.0):
    """Sum over odd n of exp(-sqrt(n) a) / n^2 cos(n phi - sqrt(n) a - n extra), extra being a delay of the signal."""
    if not (isinstance(harmonics, int) and harmonics >= 1 and harmonics % 2 == 1):
        raise ValueError(f"harmonics must be a positive odd integer, not {harmonics!r}")
    if not (math.isfinite(phi_rad) and math.isfinite(lag) and lag >= 0 and math.isfinite(extra_lag_rad)):
        raise ValueError(f"bad phase {phi_rad!r}, lag {lag!r} or extra lag {extra_lag_rad!r}")
    n = np.arange(1, harmonics + 1, 2, dtype=float)
    root = np.sqrt(n)
    return float(np.sum(np.exp(-root * lag) / n**2 * np.cos(n * (phi_rad - extra_lag_rad) - root * lag)))


def bitstream_mean(temp_c, phi0_deg=PHI0_DEG, phi1_deg=PHI1_DEG, harmonics=HARMONICS, extra_lag_deg=0.0):
    """Mean mu = D0 / (D0 - D1) at which the two demodulated charges balance."""
    if phi0_deg == phi1_deg:
        raise ValueError("the two reference phases must differ")
    lag = lag_rad(temp_c)
    extra = math.radians(extra_lag_deg)
    d0 = demodulated_charge(math.radians(phi0_deg), lag, harmonics, extra)
    d1 = demodulated_charge(math.radians(phi1_deg), lag, harmonics, extra)
    return d0 / (d0 - d1)


def mean_slope_per_deg(temp_c, step_deg=0.01):
    """d(mean)/d(phase) per degree at temp_c, the phase being an extra lag of n times it on harmonic n."""
    return (bitstream_mean(temp_c, extra_lag_deg=step_deg) - bitstream_mean(temp_c, extra_lag_deg=-step_deg)) \
        / (2 * step_deg)


def _kelvin(temp_c):
    try:
        kelvin = float(temp_c) + 273.15
    except (TypeError, ValueError):
        raise ValueError(f"temperature {temp_c!r} is not a number") from None
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c!r} C is not physical")
    return kelvin


if __name__ == "__main__":
    for temp in (-40, 25, 125):
        print(f"{temp:5d} C  lag {math.degrees(lag_rad(temp)):6.2f} deg  mean {bitstream_mean(temp):.4f}")

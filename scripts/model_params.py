"""Parameters of the real-number model from the block runs"""

import math

import numpy as np
from scipy.optimize import brentq

import analytic
import charge_post
import waveform
from timing import CHOPPER_HZ, HEATER_HZ, HEATER_PERIOD_S

GM_HARMONICS = (1, 3, 5, 7)
CHOPPER_HARMONICS = 31
HEATER_OHM = 288.0
HEATER_SHARE = 0.971
SENSITIVITY_V_PER_W = 0.405
LINE_DC_SHARE = 0.96
PLAN_FUNDAMENTAL_VPP = 1.2e-3
PLAN_POWER_W = 2.5e-3
SLOTS = 32
PHI0_SLOTS = (10, 25)
PHI1_SLOTS = (14, 29)

# Starting values from the plan, which the block runs replace where they measure. The model's own
# defaults are the tt results instead.
DEFAULTS = {
    "distance_m": analytic.DISTANCE_M,
    "diffusivity_m2s": analytic.DIFFUSIVITY_300K,
    "diffusivity_exponent": analytic.DIFFUSIVITY_EXPONENT,
    "harmonics": analytic.HARMONICS,
    "heater_ohm": HEATER_OHM,
    "heater_share": HEATER_SHARE,
    "sensitivity_v_per_w": SENSITIVITY_V_PER_W,
    "line_dc_share": LINE_DC_SHARE,
    "extra_lag_deg": 0.0,
    "thermopile_ohm": 7100.0,
    "gm1_s": 1.2e-4, "gm3_s": 1.2e-4, "gm5_s": 1.2e-4, "gm7_s": 1.2e-4,
    "gm1_lag_deg": 0.0, "gm3_lag_deg": 0.0, "gm5_lag_deg": 0.0, "gm7_lag_deg": 0.0,
    "gm_offset_v": 0.0,
    "iref_nominal_a": 9.94e-6,
    "c_int_f": 20e-12,
    "int_gain_db": 90.0,
    "vg_conductance_s": 1e-7,
    "int_swing_v": 0.55,
    "int_offset_a": 0.0,
    "int_error_a": 0.0,
    "cmp_offset_v": 0.0,
    "vn_nv": 7.2,
    "noise_readout": 1.0,
    "noise_thermopile": 1.0,
    "vcm_v": 0.45,
    "table_steps": 16.0,
}


class ParameterError(ValueError):
    pass


def read_params(path):
    """{name: value} of a parameter file, with the rules the model applies: `name value`, # comments."""
    values = {}
    for number, line in enumerate(open(path).read().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in DEFAULTS:
            raise ParameterError(f"{path} line {number} is not `name value` with a known name: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ParameterError(f"{path} line {number} has no number: {line!r}") from None
    return values


def write_params(path, values, title, notes=()):
    """Write a parameter file that the model reads, every value finite."""
    lines = [f"# {title}", *[f"# {note}" for note in notes]]
    for name, value in values.items():
        if name not in DEFAULTS:
            raise ParameterError(f"{name} is no parameter of the model")
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    open(path, "w").write("\n".join(lines) + "\n")


# Transconductor

def core_current(path):
    """{frequency: differential current into the integrator per volt at the thermopile} from the AC run."""
    table = waveform.read_ac(path, ["i(vcore_p)", "i(vcore_n)"])
    current = (table["i(vcore_p)"] - table["i(vcore_n)"]) / 2
    return dict(zip(table["frequency"], current))


def at(table, frequency, what):
    for key, value in table.items():
        if abs(key - frequency) <= 1e-6 * frequency:
            return value
    raise ParameterError(f"{what} has no point at {frequency:.6g} Hz")


def folded(table, frequency, harmonics=CHOPPER_HARMONICS):
    """Transconductance that the chopper and the demodulator give at frequency, from the static one.

    Each odd chopper harmonic k carries the signal at k fch - f and k fch + f with a weight of
    (2 / (pi k))^2, the lower sideband with its phase reversed; the weight beyond the last harmonic goes
    on the last pair."""
    if harmonics < 1 or harmonics % 2 == 0:
        raise ParameterError(f"chopper harmonics must be odd, not {harmonics}")
    left, total = 1.0, 0.0
    for k in range(1, harmonics + 1, 2):
        weight = (2 / (math.pi * k)) ** 2
        pair = at(table, k * CHOPPER_HZ - frequency, "the AC run").conjugate() + at(table, k * CHOPPER_HZ + frequency, "the AC run")
        total += weight * pair
        left -= 2 * weight
    return total + left * pair / 2


def gm_terms(table):
    """{n: (static gm, folded gm)} as complex siemens at the first odd heater harmonics."""
    terms = {n: (at(table, n * HEATER_HZ, "the AC run"), folded(table, n * HEATER_HZ)) for n in GM_HARMONICS}
    for n, (_, value) in terms.items():
        if not (abs(value) > 0 and math.isfinite(abs(value))):
            raise ParameterError(f"no transconductance at harmonic {n}")
    return terms


def load_conductance(path):
    """Conductance of the core at the virtual ground, each side, from 1 V differential in series with its outputs."""
    table = waveform.read_ac(path, ["i(vcore_p)", "i(vcore_n)"])
    current = (table["i(vcore_p)"][0] - table["i(vcore_n)"][0]) / 2
    conductance = -current.real / 0.5
    if not conductance > 0:
        raise ParameterError(f"the core's conductance at the virtual ground is {conductance:g} S, not positive")
    return conductance


# Integrator

def integrator_gain(path):
    """Gain from the virtual ground to the output at the lowest frequency of the run."""
    table = waveform.read_ac(path, ["v(outp)", "v(outn)", "v(vgp)", "v(vgn)"])
    ground = table["v(vgp)"][0] - table["v(vgn)"][0]
    if ground == 0:
        raise ParameterError("the virtual ground does not move")
    return abs((table["v(outp)"][0] - table["v(outn)"][0]) / ground)


def capacitance(path):
    """Integrating capacitor of each side from the transimpedance of a differential current at 115 kHz."""
    table = waveform.read_ac(path, ["v(outp)", "v(outn)"])
    frequency = table["frequency"][0]
    impedance = table["v(outp)"][0] - table["v(outn)"][0]
    if not (abs(frequency - HEATER_HZ) <= 1e-6 * HEATER_HZ and impedance.imag > 0):
        raise ParameterError(f"no capacitive transimpedance at 115 kHz ({impedance} at {frequency:g} Hz)")
    return 2 / (2 * math.pi * frequency * abs(impedance))


def swing_limit(current, differential):
    """Smaller differential output, of either sign, at which the DC transfer's slope falls to half its slope at zero."""
    current = np.asarray(current, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if len(current) < 5 or np.any(np.diff(current) <= 0) or not (current[0] < 0 < current[-1]):
        raise ParameterError("the swing sweep does not rise through zero")
    slope = np.gradient(differential, current)
    middle = slope[np.argmin(np.abs(current))]
    limits = []
    for side in (current > 0, current < 0):
        flat = side & (np.abs(slope) < 0.5 * abs(middle))
        if not np.any(flat):
            raise ParameterError("the sweep does not reach the integrator's swing limit on both sides")
        index = np.nonzero(flat)[0]
        limits.append(abs(differential[index[0] if side[-1] else index[-1]]))
    return min(limits)


def read_swing(path):
    names, rows = waveform.read_raw(path)[0]
    data = np.array(rows, dtype=float)
    try:
        sweep = data[:, 0]
        differential = data[:, names.index("v(outp)")] - data[:, names.index("v(outn)")]
    except ValueError:
        raise ParameterError(f"{path} lacks v(outp) or v(outn)") from None
    return swing_limit(sweep, differential)


# Comparator

def comparator_offset(table, threshold):
    """Input inp - inn midway between the last strobe that gave a zero and the first that gave a one."""
    time = table["time"]
    rising = waveform.crossings(time, table["v(clk)"], threshold, rising=True)
    falling = waveform.crossings(time, table["v(clk)"], threshold, rising=False)
    falling = falling[falling > rising[0]] if len(rising) else falling
    count = min(len(rising), len(falling))
    if count < 4:
        raise ParameterError(f"the comparator run holds {count} strobes")
    decisions = waveform.sample(time, table["v(q)"], falling[:count]) > threshold
    inputs = waveform.sample(time, table["v(inp)"] - table["v(inn)"], rising[:count])
    if np.any(np.diff(inputs) <= 0):
        raise ParameterError("the comparator's input does not rise from strobe to strobe")
    change = np.nonzero(decisions)[0]
    if len(change) == 0 or change[0] == 0 or not np.all(decisions[change[0]:]):
        raise ParameterError("the comparator's decisions do not go from zeros to ones exactly once")
    return float((inputs[change[0] - 1] + inputs[change[0]]) / 2)


# Charge per period

def charge_steps(table, threshold):
    """(step0, step1, offset of int_chop low, offset of int_chop high), V per period, from the charge run.

    The references are the steady-state steps with the offset of their own int_chop state taken out,
    and the offsets are those with the heater running, as the charge bench's figures take them."""
    found = charge_post.charges(table, threshold)
    return found["step0"], found["step1"], found["offset"][False], found["offset"][True]


def demodulated(time, value, period, reference, period_s=HEATER_PERIOD_S):
    """Thermopile charge of one period, from slot 4 of heater period `period` on, demodulated by reference 0 or 1."""
    first, last = (PHI0_SLOTS, PHI1_SLOTS)[reference]
    start = period * period_s + 4 * period_s / SLOTS
    if not (time[0] <= start and start + period_s <= time[-1]):
        raise ParameterError(f"the sensor run does not cover period {period}")
    inside = (time > start) & (time < start + period_s)
    grid = np.concatenate(([start], time[inside], [start + period_s]))
    values = np.interp(grid, time, value)
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(grid) / 2)))

    # +1 inside the reference's slots and -1 outside, integrated to the exact slot edges
    edges = period * period_s + np.array([first, last + 1]) * period_s / SLOTS
    window = np.diff(np.interp(edges, grid, integral))[0]
    return float(2 * window - integral[-1])


def window_charge(values, reference, temp_c, vddh, period_s=HEATER_PERIOD_S):
    """Signal charge in C that the model demodulates over one heater period with reference 0 or 1.

    The demodulator gives +1 inside the reference's slots and -1 outside, and the signal's mean over a
    period is zero, so the charge is twice the integral over the window."""
    first, last = (PHI0_SLOTS, PHI1_SLOTS)[reference]
    omega = 2 * math.pi / period_s
    start, stop = first / SLOTS * period_s, (last + 1) / SLOTS * period_s
    a = values["distance_m"] * math.sqrt(
        math.pi / (period_s * values["diffusivity_m2s"] * ((temp_c + 273.15) / 300) ** values["diffusivity_exponent"]))
    power = values["heater_share"] * vddh ** 2 / values["heater_ohm"]
    total = 0.0
    for n in range(1, int(values["harmonics"]) + 1, 2):
        term = min(n, GM_HARMONICS[-1])
        gm = values[f"gm{term}_s"]
        lag = math.sqrt(n) * a + math.radians(values[f"gm{term}_lag_deg"] + n * values["extra_lag_deg"])
        amplitude = values["sensitivity_v_per_w"] * 2 * power / (math.pi * n) * math.exp(-math.sqrt(n) * a) * gm
        total += amplitude / (n * omega) * (math.cos(n * omega * start - lag) - math.cos(n * omega * stop - lag))
    return 2 * total


def model_steps(values, temp_c, vddh):
    """Differential output step per period of the model for phi0 and phi1, V."""
    return tuple(-2 * window_charge(values, k, temp_c, vddh) / values["c_int_f"] for k in (0, 1))


def fit_sensor(values, step0, step1, temp_c, vddh, span_deg=20.0):
    """Sensitivity and extra lag at which the model's steps equal the measured ones; (sensitivity, lag_deg)."""
    if not (step0 * step1 < 0):
        raise ParameterError(f"the charge run's steps {step0:g} and {step1:g} V do not have opposite signs")
    target = step0 / (step0 - step1)
    trial = dict(values)

    def mismatch(lag_deg):
        trial["extra_lag_deg"] = lag_deg
        model0, model1 = model_steps(trial, temp_c, vddh)
        return model0 / (model0 - model1) - target

    if mismatch(-span_deg) * mismatch(span_deg) > 0:
        raise ParameterError(f"no extra lag within +-{span_deg} deg gives the charge run's mean {target:.5f}")
    lag = brentq(mismatch, -span_deg, span_deg, xtol=1e-9)
    trial["extra_lag_deg"] = lag
    model0, _ = model_steps(trial, temp_c, vddh)
    if not model0 * step0 > 0:
        raise ParameterError("the model's step for phi0 has the opposite sign to the charge run's")
    return values["sensitivity_v_per_w"] * step0 / model0, lag


def fundamental_vpp(values, temp_c=25.0, power_w=PLAN_POWER_W):
    """Peak-to-peak fundamental at the thermopile for a mean heater power, from the model's sensitivity."""
    a = analytic.lag_rad(temp_c)
    return 2 * values["sensitivity_v_per_w"] * 2 * (2 * power_w) / math.pi * math.exp(-a)


# Phase read-back

def read_lag(mean, harmonics=analytic.HARMONICS):
    """Lag a in rad at which the law's analytic mean equals mean."""
    if not (0 < mean < 1):
        raise ParameterError(f"a mean of {mean} has no phase")
    phi0, phi1 = math.radians(analytic.PHI0_DEG), math.radians(analytic.PHI1_DEG)

    def mismatch(lag):
        d0 = analytic.demodulated_charge(phi0, lag, harmonics)
        d1 = analytic.demodulated_charge(phi1, lag, harmonics)
        return d0 / (d0 - d1) - mean

    low, high = 0.2, 1.5
    if mismatch(low) * mismatch(high) > 0:
        raise ParameterError(f"no lag between {low} and {high} rad gives a mean of {mean}")
    return brentq(mismatch, low, high, xtol=1e-12)


def phase_resolution_mdeg(means):
    """Rms of the phases read from the means, about their own mean, in mdeg."""
    if len(means) < 2:
        raise ParameterError("the resolution needs at least two conversions")
    phases = np.degrees([read_lag(mean) for mean in means]) * 1000
    return float(np.sqrt(np.mean((phases - np.mean(phases)) ** 2)))


def agreement(model_mean, transistor_mean):
    for value in (model_mean, transistor_mean):
        if not (0 <= value <= 1):
            raise ParameterError(f"a bitstream mean of {value} is not between 0 and 1")
    return abs(model_mean - transistor_mean)

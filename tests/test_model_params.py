"""Parameters of the model from block runs, its fit and the phase read-back"""

import cmath
import math

import numpy as np
import pytest

import analytic
import model_params
from model_params import ParameterError
from test_charge_post import VDD, made_up_run
from timing import CHOPPER_HZ, HEATER_HZ



def write_raw(path, plotname, names, points):
    """An ngspice ASCII raw file of one plot; points are rows of values, complex for an AC plot."""
    complex_values = any(isinstance(value, complex) for row in points for value in row)
    lines = ["Title: * made-up run", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'frequency' if name == 'frequency' else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(points):
        for column, value in enumerate(row):
            text = f"{complex(value).real:.15e},{complex(value).imag:.15e}" if complex_values else f"{value:.15e}"
            lines.append((f" {index}\t" if column == 0 else "\t") + text)
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def flat_table(function, points=512):
    return {k * HEATER_HZ: function(k * HEATER_HZ) for k in range(1, points + 1)}


def test_folding_keeps_a_flat_transconductance():
    print("a flat 700 uS folds to 700 uS")
    table = flat_table(lambda f: 700e-6 + 0j)
    assert model_params.folded(table, HEATER_HZ) == pytest.approx(700e-6)


def test_folding_keeps_the_sign_of_a_delay():
    print("a 10 ns delay keeps its lag at 115 kHz and 345 kHz after folding")
    delay = 10e-9
    table = flat_table(lambda f: 700e-6 * cmath.exp(-2j * math.pi * f * delay))
    for n in (1, 3):
        value = model_params.folded(table, n * HEATER_HZ)
        assert -cmath.phase(value) == pytest.approx(2 * math.pi * n * HEATER_HZ * delay, rel=1e-6)
        assert abs(value) < 700e-6


def test_folding_needs_every_sideband():
    print("a table cut at 20 MHz cannot be folded to the 31st harmonic")
    table = {f: g for f, g in flat_table(lambda f: 1e-4 + 0j).items() if f < 20e6}
    with pytest.raises(ParameterError):
        model_params.folded(table, HEATER_HZ)


def test_gm_terms_read_from_a_run(tmp_path):
    print("a flat 700 uS in the AC run's two source currents folds to 700 uS with no lag")
    table = flat_table(lambda f: 700e-6 + 0j)
    path = write_raw(tmp_path / "gm.raw", "AC Analysis", ["frequency", "i(vcore_p)", "i(vcore_n)"],
                     [(complex(f), 700e-6 + 0j, -700e-6 + 0j) for f in sorted(table)])
    terms = model_params.gm_terms(model_params.core_current(path))
    static, folded = terms[1]
    assert abs(static) == pytest.approx(700e-6, rel=1e-6)
    assert abs(folded) == pytest.approx(700e-6, rel=1e-6)
    assert cmath.phase(folded) == pytest.approx(0, abs=1e-9)


def test_integrator_read_from_runs(tmp_path):
    print("20 pF a side, 90 dB, 4.9 uS at the virtual ground and 0.84 V of swing, each from a made-up run")
    impedance = 2 / (2 * math.pi * HEATER_HZ * 20e-12)
    capacitance = write_raw(tmp_path / "capacitance.raw", "AC Analysis", ["frequency", "v(outp)", "v(outn)"],
                            [(complex(HEATER_HZ), 0.5j * impedance, -0.5j * impedance)])
    assert model_params.capacitance(capacitance) == pytest.approx(20e-12, rel=1e-6)
    gain = write_raw(tmp_path / "gain.raw", "AC Analysis", ["frequency", "v(outp)", "v(outn)", "v(vgp)", "v(vgn)"],
                     [(10 + 0j, 31622.8 + 0j, -31622.8 + 0j, 1 + 0j, -1 + 0j)])
    assert 20 * math.log10(model_params.integrator_gain(gain)) == pytest.approx(90, abs=0.01)
    load = write_raw(tmp_path / "load.raw", "AC Analysis", ["frequency", "i(vcore_p)", "i(vcore_n)"],
                     [(10 + 0j, -2.45e-6 + 0j, 2.45e-6 + 0j)])
    assert model_params.load_conductance(load) == pytest.approx(4.9e-6, rel=1e-6)
    sweep = np.linspace(-1e-9, 1e-9, 201)
    differential = np.clip(sweep * 2e9, -0.84, 0.84)
    swing = write_raw(tmp_path / "swing.raw", "DC transfer characteristic", ["i(i-sweep)", "v(outp)", "v(outn)"],
                      [(i, 0.6 + d / 2, 0.6 - d / 2) for i, d in zip(sweep, differential)])
    assert model_params.read_swing(swing) == pytest.approx(0.84, abs=0.02)


def test_wrong_or_missing_runs_fail(tmp_path):
    print("a missing file, a garbled file and the wrong analysis fail")
    with pytest.raises(ValueError):
        model_params.capacitance(tmp_path / "none.raw")
    impedance = 2 / (2 * math.pi * HEATER_HZ * 20e-12)
    good = write_raw(tmp_path / "capacitance.raw", "AC Analysis", ["frequency", "v(outp)", "v(outn)"],
                     [(complex(HEATER_HZ), 0.5j * impedance, -0.5j * impedance)])
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(good.read_text().replace(f"{0.5 * impedance:.15e}", "garbled", 1))
    assert garbled.read_text() != good.read_text()
    with pytest.raises(ValueError):
        model_params.capacitance(garbled)
    gain = write_raw(tmp_path / "gain.raw", "AC Analysis", ["frequency", "v(outp)", "v(outn)", "v(vgp)", "v(vgn)"],
                     [(10 + 0j, 1 + 0j, -1 + 0j, 1 + 0j, -1 + 0j)])
    with pytest.raises(ValueError):
        model_params.capacitance(gain)


@pytest.mark.parametrize("low, high", [(0.6, 0.9), (0.9, 0.6)])
def test_swing_takes_the_smaller_side(low, high):
    print(f"a transfer that saturates at {low} V below and {high} V above")
    current = np.linspace(-1e-9, 1e-9, 2001)
    scale = 50e-12
    differential = np.where(current < 0, low * np.tanh(current / scale / low), high * np.tanh(current / scale / high))
    expected = min(low, high) * math.sqrt(0.5)
    assert model_params.swing_limit(current, differential) == pytest.approx(expected, rel=0.02)


def test_swing_that_never_saturates_fails():
    print("a straight line has no swing limit")
    current = np.linspace(-1e-10, 1e-10, 201)
    with pytest.raises(ParameterError):
        model_params.swing_limit(current, current * 1e10)


def comparator_run(offset, strobes=40, step=0.1e-3):
    """Strobes on a rising ramp, q one once inp - inn passes offset."""
    slot = 1 / 3.68e6
    time = np.linspace(0, 2 * strobes * slot, 2 * strobes * 40 + 1)
    clk = np.where((np.floor(time / slot + 1e-9).astype(int) % 2) == 1, 1.2, 0.0)
    vin = -strobes / 2 * step + time / (2 * slot) * step
    at_strobe = -strobes / 2 * step + (np.floor((time - slot) / (2 * slot) + 1e-9)) * step + step / 2
    q = np.where((time > slot) & (at_strobe > offset), 1.2, 0.0)
    return {"time": time, "v(clk)": clk, "v(inp)": 0.6 + vin / 2, "v(inn)": 0.6 - vin / 2, "v(q)": q}


@pytest.mark.parametrize("offset", [-0.7e-3, 0.4e-3])
def test_comparator_offset(offset):
    print(f"a comparator with {offset * 1e3:+.1f} mV of offset")
    assert model_params.comparator_offset(comparator_run(offset), 0.6) == pytest.approx(offset, abs=0.1e-3)


def test_comparator_that_never_decides_fails():
    print("a comparator that stays at zero gives no offset")
    run = comparator_run(0.0)
    run["v(q)"] = np.zeros_like(run["time"])
    with pytest.raises(ParameterError):
        model_params.comparator_offset(run, 0.6)


def test_charge_steps_with_offset_states():
    print("steps of -40 and +60 mV with a 2 mV offset and a 1 mV chopped swing")
    step0, step1, low, high = model_params.charge_steps(made_up_run(-0.040, 0.060, 0.002, 0.001), VDD / 2)
    assert step0 == pytest.approx(-0.040, abs=5e-4)
    assert step1 == pytest.approx(0.060, abs=5e-4)
    assert (low + high) / 2 == pytest.approx(0.002, abs=1e-4)
    assert abs(high - low) == pytest.approx(0.002, abs=2e-4)


def test_model_steps_follow_the_law():
    print("with flat gm and no extra lag the model's mean is the analytic mean")
    values = dict(model_params.DEFAULTS)
    for temp in (-40, 25, 125):
        step0, step1 = model_params.model_steps(values, temp, 1.2)
        assert step0 < 0 < step1
        assert step0 / (step0 - step1) == pytest.approx(analytic.bitstream_mean(temp), abs=1e-9)


def test_fit_recovers_sensitivity_and_lag():
    print("the fit finds 0.3 V/W and 60 mdeg from the steps they give")
    truth = dict(model_params.DEFAULTS, sensitivity_v_per_w=0.3, extra_lag_deg=0.060, gm1_lag_deg=0.09)
    step0, step1 = model_params.model_steps(truth, 25, 1.2)
    start = dict(truth, sensitivity_v_per_w=0.405, extra_lag_deg=0.0)
    sensitivity, lag = model_params.fit_sensor(start, step0, step1, 25, 1.2)
    assert sensitivity == pytest.approx(0.3, rel=1e-6)
    assert lag == pytest.approx(0.060, abs=1e-6)


def test_fit_refuses_steps_of_one_sign():
    print("two steps of the same sign cannot balance")
    with pytest.raises(ParameterError):
        model_params.fit_sensor(dict(model_params.DEFAULTS), -0.04, -0.01, 25, 1.2)


def test_fit_refuses_steps_of_the_wrong_sign():
    print("steps that balance with the wrong sign cannot be fitted with a positive sensitivity")
    step0, step1 = model_params.model_steps(dict(model_params.DEFAULTS), 25, 1.2)
    with pytest.raises(ParameterError):
        model_params.fit_sensor(dict(model_params.DEFAULTS), -step0, -step1, 25, 1.2)


def test_plan_fundamental():
    print("0.405 V/W gives 1.2 mVpp at 25 C and 2.5 mW")
    assert model_params.fundamental_vpp(model_params.DEFAULTS) == pytest.approx(1.2e-3, rel=0.01)


@pytest.mark.parametrize("temp", [-40, 25, 125])
def test_read_lag_inverts_the_law(temp):
    print(f"the mean at {temp} C reads back the lag at {temp} C")
    assert model_params.read_lag(analytic.bitstream_mean(temp)) == pytest.approx(analytic.lag_rad(temp), abs=1e-9)


def test_read_lag_refuses_a_full_bitstream():
    with pytest.raises(ParameterError):
        model_params.read_lag(1.0)


def test_phase_resolution_of_known_spread():
    print("lags 2 mdeg either side of 25 C give 2 mdeg rms")
    lag = analytic.lag_rad(25)
    delta = math.radians(0.002)
    phi0, phi1 = math.radians(analytic.PHI0_DEG), math.radians(analytic.PHI1_DEG)

    def mean(a):
        d0 = analytic.demodulated_charge(phi0, a)
        d1 = analytic.demodulated_charge(phi1, a)
        return d0 / (d0 - d1)

    assert model_params.phase_resolution_mdeg([mean(lag - delta), mean(lag + delta)]) == pytest.approx(2.0, rel=1e-4)
    with pytest.raises(ParameterError):
        model_params.phase_resolution_mdeg([mean(lag)])


@pytest.mark.parametrize("first, second", [(0.5, 0.515625), (0.515625, 0.5)])
def test_agreement_either_order(first, second):
    print(f"agreement of {first} and {second}")
    assert model_params.agreement(first, second) == pytest.approx(0.015625)


def test_agreement_refuses_a_mean_out_of_range():
    with pytest.raises(ParameterError):
        model_params.agreement(0.5, 1.5)


def test_parameter_file_round_trip(tmp_path):
    print("a written file reads back, and unknown names or bad lines fail")
    path = tmp_path / "model.params"
    model_params.write_params(path, {"c_int_f": 2.0e-11, "vn_nv": 7.2}, "test")
    assert model_params.read_params(path) == {"c_int_f": 2.0e-11, "vn_nv": 7.2}
    with pytest.raises(ParameterError):
        model_params.write_params(path, {"nokit": 1.0}, "test")
    with pytest.raises(ParameterError):
        model_params.write_params(path, {"c_int_f": float("nan")}, "test")
    for text in ("c_int_f\n", "c_int_f 1 2\n", "c_int_f one\n", "nokit 1\n"):
        path.write_text(text)
        with pytest.raises(ParameterError):
            model_params.read_params(path)


def sensor_run(periods=62, points_per_period=2048):
    """A fundamental with the law's lag at 25 C."""
    period = 1 / HEATER_HZ
    time = np.linspace(0, periods * period, periods * points_per_period + 1)
    lag = analytic.lag_rad(25)
    return {"time": time, "thermopile": np.sin(2 * np.pi * HEATER_HZ * time - lag)}


def test_demodulated_fundamental_follows_the_law():
    print("phi0 and phi1 of a pure fundamental balance at the law's first-harmonic mean")
    run = sensor_run()
    q0 = model_params.demodulated(run["time"], run["thermopile"], 40, 0)
    q1 = model_params.demodulated(run["time"], run["thermopile"], 41, 1)
    expected = analytic.demodulated_charge(math.radians(112.5), analytic.lag_rad(25), 1)
    other = analytic.demodulated_charge(math.radians(157.5), analytic.lag_rad(25), 1)
    assert q0 / (q0 - q1) == pytest.approx(expected / (expected - other), abs=1e-5)


def test_period_outside_the_sensor_run_fails():
    run = sensor_run(periods=40)
    with pytest.raises(ParameterError):
        model_params.demodulated(run["time"], run["thermopile"], 40, 0)

#!/usr/bin/env python3
"""The real-number model against the transistors at one corner"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import analytic
import charge_post
import conversion_post
import model_decks
import model_params
import noise_post
import waveform
from model_decks import ROOT, RunError
from model_params import ParameterError
from timing import HEATER_PERIOD_S

LEAD_IN = 1
PERIODS = 64
LONG_PERIODS = 6900
SEEDS = range(1, 17)
SOURCES = [ROOT / "logic/tdsense_ctrl.sv", ROOT / "model/tdsense_model.sv", ROOT / "benches/model_tb.sv"]


def report(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def figure(name, value, digits=6):
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def corner():
    try:
        values = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "corner")}
        for key in ("temp", "vdd", "vddh"):
            values[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
    except (KeyError, ValueError) as error:
        raise ParameterError(f"the corner's environment is incomplete ({error})") from None
    return values


def block_parameters(setting, folder, cpu):
    """Run the block decks, print their figures, and return the model's parameters for this corner."""
    header, netlist = setting["header"], setting["netlist"]
    threshold = setting["vdd"] / 2

    # Small signal of the core and the integrator
    deck = model_decks.write_deck("model_ac.spice", ROOT / "benches/model_ac.spice", folder, header, netlist)
    model_decks.run_ngspice(deck, cpu=cpu)
    terms = model_params.gm_terms(model_params.core_current(folder / "model_ac_gm.raw"))
    load = model_params.load_conductance(folder / "model_ac_load.raw")
    gain = model_params.integrator_gain(folder / "model_ac_gain.raw")
    c_int = model_params.capacitance(folder / "model_ac_capacitance.raw")
    swing = model_params.read_swing(folder / "model_ac_swing.raw")
    vcm = waveform.read_point(folder / "model_ac_op.raw", ["v(vcm)"])["v(vcm)"]

    # Comparator offset
    deck = model_decks.write_deck("model_comparator.spice", ROOT / "benches/model_comparator.spice", folder,
                                  header, netlist)
    model_decks.run_ngspice(deck, cpu=cpu)
    table = waveform.read_table(folder / "model_comparator.txt", ["v(clk)", "v(inp)", "v(inn)", "v(q)"])
    cmp_low, cmp_high = model_params.comparator_bracket(table, threshold)
    cmp_offset = (cmp_low + cmp_high) / 2

    # Noise estimate, as the noise bench makes it
    deck = model_decks.write_deck("model_noise.spice", ROOT / "benches/noise.spice", folder, header, netlist)
    model_decks.run_ngspice(deck, cpu=cpu)
    vn, etf, _ = noise_post.estimate(folder)

    # Charge per period with each reference held, as the charge bench makes it, in the sensor's steady state
    deck = model_decks.write_deck("model_charge.spice", ROOT / "benches/charge.spice", folder, header, netlist,
                                  buffers=True)
    model_decks.run_ngspice(deck, cpu=cpu)
    table = waveform.read_table(folder / "charge.txt", charge_post.COLUMNS)
    step0, step1, offset_low, offset_high = model_params.charge_steps(table, threshold)

    values = dict(model_params.DEFAULTS)
    for n, (_, folded) in terms.items():
        values[f"gm{n}_s"] = abs(folded)
        values[f"gm{n}_lag_deg"] = -math.degrees(math.atan2(folded.imag, folded.real))
    values.update({
        "iref_nominal_a": 10e-6 * (setting["temp"] + 273.15) / 300,
        "c_int_f": c_int,
        "int_gain_db": 20 * math.log10(gain),
        "vg_conductance_s": load,
        "int_swing_v": swing,
        "cmp_offset_v": cmp_offset,
        "vn_nv": vn,
        "vcm_v": vcm,
    })

    # Each offset period holds one slot of the other int_chop state before the swap at slot 5, so the
    # measured difference is 30/32 of the true one
    scale = -c_int / (2 * HEATER_PERIOD_S)
    values["int_error_a"] = scale * (offset_high + offset_low) / 2
    values["int_offset_a"] = scale * (offset_high - offset_low) / 2 * 32 / 30

    # Fit the sensor's sensitivity and an extra lag to the charge run's two steady-state steps
    sensitivity, extra_lag = model_params.fit_sensor(values, step0, step1, setting["temp"], setting["vddh"])
    values["sensitivity_v_per_w"] = sensitivity
    values["extra_lag_deg"] = extra_lag

    static_lag = -math.degrees(math.atan2(terms[1][0].imag, terms[1][0].real))
    figure("gm_us", values["gm1_s"] * 1e6)
    figure("gm_static_us", abs(terms[1][0]) * 1e6)
    figure("gm_lag_mdeg", values["gm1_lag_deg"] * 1000)
    figure("gm_static_lag_mdeg", static_lag * 1000)
    figure("c_int_pf", c_int * 1e12)
    figure("int_gain_db", values["int_gain_db"])
    figure("vg_conductance_us", load * 1e6)
    figure("int_swing_v", swing)
    figure("int_offset_pa", values["int_offset_a"] * 1e12)
    figure("int_error_pa", values["int_error_a"] * 1e12)
    for line in comparator_lines(cmp_low, cmp_high):
        print(line, flush=True)
    figure("vn_nv", vn)
    figure("etf_nv", etf)
    figure("vcm_v", vcm)
    figure("charge_step0_mv", step0 * 1e3)
    figure("charge_step1_mv", step1 * 1e3)
    figure("charge_mu", step0 / (step0 - step1))
    figure("fitted_sensitivity_v_per_w", sensitivity)
    figure("fitted_fundamental_mvpp", model_params.fundamental_vpp(values) * 1e3)
    figure("fitted_extra_lag_mdeg", extra_lag * 1000)
    figure("fitted_lag_mdeg", (values["gm1_lag_deg"] + extra_lag) * 1000)
    print(f"fitted_sensitivity_v_per_w and fitted_extra_lag_mdeg are fitted so that the model's steps equal the "
          f"charge run's steady-state ones; the sensor's own 0.405 V/W gives {model_params.PLAN_FUNDAMENTAL_VPP * 1e3:g} mVpp at 25 C "
          f"and 2.5 mW, and fitted_lag_mdeg (gm term and extra lag) stands beside the AC's "
          f"{values['gm1_lag_deg'] * 1000:.1f} mdeg folded and {static_lag * 1000:.1f} mdeg static at 115 kHz",
          flush=True)
    return values


def comparator_lines(low, high):
    """The comparator sweep's figures: the step that holds the offset, and the offset with its resolution,
    or a bound on its size when the step holds zero."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ParameterError(f"the comparator's step from {low} to {high} V is not a step")
    low_mv, high_mv = low * 1e3, high * 1e3
    lines = [f"comparator_offset_low_mv = {low_mv:.3f}", f"comparator_offset_high_mv = {high_mv:.3f}"]
    if low_mv <= 0 <= high_mv:
        bound = max(-low_mv, high_mv)
        lines += [f"comparator_offset_bound_mv = {bound:.3f}",
                  f"the comparator's offset lies inside one {high_mv - low_mv:.3f} mV step of its sweep, from "
                  f"{low_mv:.3f} to {high_mv:.3f} mV, so its size is at most {bound:.3f} mV"]
    else:
        middle, resolution = (low_mv + high_mv) / 2, (high_mv - low_mv) / 2
        lines += [f"comparator_offset_mv = {middle:.3f}", f"comparator_offset_resolution_mv = {resolution:.3f}",
                  f"the comparator's offset is {middle:.3f} +- {resolution:.3f} mV, the middle of the sweep's step "
                  f"from {low_mv:.3f} to {high_mv:.3f} mV"]
    return lines


def read_strobe_volts(path, periods):
    """outp - outn at each counted strobe of a model run, one value a line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read the model's strobe voltages: {error}") from None
    try:
        volts = np.array([float(line) for line in text.split()])
    except ValueError:
        raise RunError(f"{path} holds a line that is not a number") from None
    if len(volts) != periods or not np.all(np.isfinite(volts)):
        raise RunError(f"{path} holds {len(volts)} finite strobe voltages, not {periods}")
    return volts


def strobe_difference(model_volts, transistor_volts):
    """Largest difference of the two runs' strobe voltages, and the strobe (from 1) where it lies."""
    if len(model_volts) != len(transistor_volts):
        raise RunError(f"{len(model_volts)} model strobes against {len(transistor_volts)} transistor strobes")
    differences = np.abs(np.asarray(model_volts) - np.asarray(transistor_volts))
    worst = int(np.argmax(differences))
    return float(differences[worst]), worst + 1


def decisions_note(model_bits, transistor_bits, model_volts, transistor_volts):
    """Where the two runs' decisions part, and how far their strobe voltages lie apart before that."""
    differing = np.nonzero(np.asarray(model_bits) != np.asarray(transistor_bits))[0]
    if len(differing) == 0:
        return "the decisions agree at every strobe"
    first = int(differing[0])
    count = f"{len(differing)} strobe" + ("s" if len(differing) > 1 else "")
    if first == 0:
        return f"the decisions differ at {count}, the first among them"
    before, _ = strobe_difference(model_volts[:first], transistor_volts[:first])
    return (f"the decisions differ at {count}, and before the first of them (strobe {first + 1}) the "
            f"strobe voltages differ by at most {before * 1e3:.2f} mV")


def compile_model(folder, cpu):
    vvp = folder / "model_tb.vvp"
    model_decks.run(["iverilog", "-g2012", "-o", vvp, *SOURCES], folder, "model_compile.log", cpu)
    return vvp


def run_model(vvp, arguments, log_name, cpu):
    """(ones, periods) of one model conversion."""
    text, _ = model_decks.run(["vvp", "-n", vvp, *arguments], vvp.parent, log_name, cpu)
    return parse_model_log(text)


def parse_model_log(text):
    found = dict(re.findall(r"^(ones|periods) = (\d+)$", text, re.MULTILINE))
    if set(found) != {"ones", "periods"} or re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        raise RunError(f"the model run printed no result:\n{text[-800:]}")
    ones, periods = int(found["ones"]), int(found["periods"])
    if not 0 <= ones <= periods:
        raise RunError(f"the model run gave {ones} ones in {periods} periods")
    return ones, periods


def read_model_bits(path, periods):
    """The decisions that a model run wrote, as booleans."""
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise RunError(f"cannot read the model's bits: {error}") from None
    if len(text) != periods or set(text) - {"0", "1"}:
        raise RunError(f"{path} holds no bitstream of {periods} decisions")
    return np.array([bit == "1" for bit in text])


def model_arguments(setting, params, periods, seed=None, bits=None, volts=None):
    words = [f"+model_params={params}", f"+periods={periods}", f"+lead_in={LEAD_IN}",
             f"+temperature={setting['temp']}", f"+vdd={setting['vdd']}", f"+vddh={setting['vddh']}"]
    if seed is not None:
        words.append(f"+noise_seed={seed}")
    if bits is not None:
        words.append(f"+bits={bits}")
    if volts is not None:
        words.append(f"+strobe_volts={volts}")
    return words


def transistor_mean(setting, folder, cpu):
    deck = model_decks.write_deck("model_conversion.spice", ROOT / "benches/conversion.spice", folder,
                                  setting["header"], setting["netlist"], buffers=True)
    model_decks.run_ngspice(deck, cpu=cpu)
    table = waveform.read_table(folder / "conversion.txt", conversion_post.COLUMNS)
    found = conversion_post.figures(table, setting["temp"], setting["vdd"] / 2)
    bits, volts = conversion_post.strobe_values(table, setting["vdd"] / 2, lead_in=LEAD_IN, periods=PERIODS)
    if int(np.sum(bits)) != found["ones"]:
        raise RunError(f"{int(np.sum(bits))} ones at the strobes against {found['ones']} in the conversion's count")
    return found["bitstream_mean"], found["ones"], bits, volts


def main():
    try:
        setting = corner()
        folder = Path(setting["dir"])
        report(f"corner {setting['corner']}, {setting['temp']:g} C, {setting['vdd']:g} V, in {folder}")
        blocks_cpu, model_cpu, long_cpu, transistor_cpu = [], [], [], []

        # 1. Parameters from the block runs
        values = block_parameters(setting, folder, blocks_cpu)
        params = folder / "model.params"
        model_params.write_params(params, values, f"tdsense model parameters at {setting['corner']}",
                                  ["generated by scripts/model_bench.py from the block runs in this folder"])
        quiet = folder / "model_quiet.params"
        model_params.write_params(quiet, {**values, "noise_readout": 0, "noise_thermopile": 0},
                                  f"tdsense model parameters at {setting['corner']}, noise off",
                                  ["generated by scripts/model_bench.py"])
        report(f"wrote {params} and {quiet}")

        # 2. The model over the transistors' 64 periods, noiseless
        vvp = compile_model(folder, model_cpu)
        ones, periods = run_model(vvp, model_arguments(setting, quiet, PERIODS, bits=folder / "model_bits.txt",
                                                       volts=folder / "model_strobe_volts.txt"),
                                  "model_64.log", model_cpu)
        model_volts = read_strobe_volts(folder / "model_strobe_volts.txt", PERIODS)
        model_mean = ones / periods
        figure("model_mean", model_mean)
        figure("model_ones", ones)

        # 3. The transistor conversion
        transistor, transistor_ones, transistor_bits, transistor_volts = transistor_mean(setting, folder,
                                                                                         transistor_cpu)
        figure("transistor_mean", transistor)
        figure("transistor_ones", transistor_ones)
        figure("analytic_mean", analytic.bitstream_mean(setting["temp"]))
        figure("agreement", model_params.agreement(model_mean, transistor))

        # 3a. outp - outn of the model and the transistors at the same strobes
        difference, strobe = strobe_difference(model_volts, transistor_volts)
        model_bits = read_model_bits(folder / "model_bits.txt", PERIODS)
        figure("strobe_difference_mv", difference * 1e3, 4)
        print(f"strobe_difference_mv is the largest difference of outp - outn between the model and the transistors "
              f"over the {PERIODS} counted strobes, at strobe {strobe}; "
              + decisions_note(model_bits, transistor_bits, model_volts, transistor_volts), flush=True)

        # 4. Phase resolution of 60 ms conversions with noise
        means = []
        for seed in SEEDS:
            ones, periods = run_model(vvp, model_arguments(setting, params, LONG_PERIODS, seed=seed),
                                      f"model_long_{seed}.log", long_cpu)
            means.append(ones / periods)
            report(f"seed {seed}: {ones} ones in {periods} periods")
        figure("phase_res_mdeg", model_params.phase_resolution_mdeg(means))
        sources = [name for name, on in (("readout input noise (estimate from .noise)", values["noise_readout"]),
                                         ("thermopile thermal noise", values["noise_thermopile"])) if on]
        print(f"phase_res_mdeg includes {' and '.join(sources)}, {len(means)} seeds of {LONG_PERIODS} periods",
              flush=True)

        # CPU of each part
        model_seconds = sum(long_cpu) / (len(means) * LONG_PERIODS)
        transistor_seconds = sum(transistor_cpu) / PERIODS
        figure("speed_ratio", transistor_seconds / model_seconds)
        figure("model_cpu_s", sum(long_cpu))
        figure("model_64_cpu_s", sum(model_cpu))
        figure("transistor_cpu_s", sum(transistor_cpu))
        figure("blocks_cpu_s", sum(blocks_cpu))
    except (ValueError, RuntimeError, OSError) as error:
        report(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

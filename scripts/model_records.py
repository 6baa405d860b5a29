#!/usr/bin/env python3
"""Linearity and long spectrum of the real-number model"""

import argparse
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import analytic
import model_bench
import model_params
import run_record
from timing import HEATER_HZ

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "model"
DOC = ROOT / "doc" / "model_records.md"
QUIET = {"noise_readout": 0, "noise_thermopile": 0}
TEMPERATURES = range(-40, 126, 5)
LINEARITY_PERIODS = 6900
SPECTRUM_PERIODS = 2 ** 16
SEED = 1
TONE_MARGIN_DB = 20
TONES = 8
TONE_GUARD_BINS = 64


def report(message):
    print(f"model_records: {message}", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def convert(vvp, temp_c, periods, bits=None, volts=None, params=None):
    """(ones, periods) of one model conversion with the model's own tt defaults, and with noise on unless a
    parameter file turns it off."""
    arguments = ["vvp", "-n", str(vvp), f"+periods={periods}", f"+temperature={temp_c}", f"+noise_seed={SEED}"]
    if bits is not None:
        arguments.append(f"+bits={bits}")
    if volts is not None:
        arguments.append(f"+strobe_volts={volts}")
    if params is not None:
        arguments.append(f"+model_params={params}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise model_bench.RunError(f"vvp exited with {result.returncode}: {(result.stdout + result.stderr)[-400:]}")
    return model_bench.parse_model_log(result.stdout)


def balanced_mean(bits, volts):
    """Mean at which the two reference charges balance, from the decisions and outp - outn at each strobe
    of a noiseless conversion.

    The ones among the periods between the first and the last strobe are corrected by the integrator's
    change over those periods, taken in counts: one count is the mean step after a one less the mean step
    after a zero. int_chop's dither cancels over an even number of periods and leaves half a step of it
    over an odd one."""
    bits = np.asarray(bits, dtype=bool)
    volts = np.asarray(volts, dtype=float)
    if len(bits) != len(volts) or len(bits) < 3 or not np.all(np.isfinite(volts)):
        raise ValueError(f"{len(bits)} decisions and {len(volts)} strobe voltages do not make a conversion")
    steps = np.diff(volts)
    chosen = bits[:-1]
    if chosen.all() or not chosen.any():
        raise ValueError("the conversion chose one reference only")
    count_step = steps[chosen].mean() - steps[~chosen].mean()
    return float((np.count_nonzero(chosen) - (volts[-1] - volts[0]) / count_step) / len(steps))


def count_mdeg(mean, periods):
    """Phase of one count of a conversion of periods, in mdeg, through the law at mean."""
    half = 0.5 / periods
    return math.degrees(model_params.read_lag(mean + half) - model_params.read_lag(mean - half)) * 1000


def linearity_row(temp_c, ones, periods, mean=None):
    """One row: the mean (the count's unless given), the lag read back through the law and its error against
    the law in mdeg, the count's own error, and the phase of one count."""
    law = math.degrees(analytic.lag_rad(temp_c))
    count_mean = ones / periods
    mean = count_mean if mean is None else mean
    read = math.degrees(model_params.read_lag(mean))
    count_read = math.degrees(model_params.read_lag(count_mean))
    return {"temp_c": temp_c, "ones": ones, "periods": periods, "mean": mean,
            "analytic_mean": analytic.bitstream_mean(temp_c), "read_deg": read, "law_deg": law,
            "error_mdeg": (read - law) * 1000, "count_mean": count_mean,
            "count_error_mdeg": (count_read - law) * 1000, "count_mdeg": count_mdeg(mean, periods)}


def spectrum(bits):
    """(frequency in Hz, level in dB a bin) of a bitstream of 0 and 1 taken as +-1, Hann window.

    0 dB is a sine of amplitude 1, the full scale of the bits."""
    values = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if values.size < 64 or not np.all(np.isin(bits, (0, 1))):
        raise ValueError("the bitstream is too short or holds more than ones and zeros")
    window = np.hanning(values.size)
    transform = np.fft.rfft((values - values.mean()) * window)
    power = (2 * np.abs(transform) / np.sum(window)) ** 2
    frequency = np.fft.rfftfreq(values.size, 1 / HEATER_HZ)
    return frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30))


def floor_and_tones(frequency, level, margin_db=TONE_MARGIN_DB, count=TONES, guard_bins=TONE_GUARD_BINS):
    """Median level a bin, and the strongest local peaks that stand margin_db above it, strongest first.

    A peak within guard_bins of a stronger one is a ripple of that tone's skirt and is not listed."""
    floor = float(np.median(level))
    peaks = [i for i in range(1, len(level) - 1)
             if level[i] >= level[i - 1] and level[i] >= level[i + 1] and level[i] > floor + margin_db]
    peaks.sort(key=lambda i: -level[i])
    kept = []
    for i in peaks:
        if all(abs(i - j) > guard_bins for j in kept):
            kept.append(i)
    return floor, [(float(frequency[i]), float(level[i])) for i in kept[:count]]


def write_csv(path, names, rows):
    with open(path, "w") as out:
        out.write(",".join(names) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def document(linearity, linearity_error, spectrum_result, spectrum_error, seconds, run):
    lines = ["<!-- generated by scripts/model_records.py (make model-records); do not edit -->", "",
             "# Model records", "",
             "These records come from the real-number model (model/tdsense_model.sv) with its default parameters, "
             "which are the tt values of the model bench, driven by the controller in benches/model_tb.sv under "
             f"Icarus. They were made by {run}. You can repeat them with `make model-records`, which also writes "
             "build/model/linearity.csv and build/model/spectrum.csv.", ""]

    # Linearity
    lines += ["## Linearity", ""]
    if linearity_error:
        lines += [f"The linearity sweep failed: {linearity_error}", ""]
    else:
        errors = np.array([row["error_mdeg"] for row in linearity])
        count_errors = np.array([row["count_error_mdeg"] for row in linearity])
        counts = np.array([row["count_mdeg"] for row in linearity])
        worst = linearity[int(np.argmax(np.abs(errors)))]
        lines += [f"Each temperature runs one conversion of {LINEARITY_PERIODS} periods (60 ms) with the readout's "
                  "and the thermopile's noise turned off. One count of such a conversion, 1/6900 of the mean, is "
                  f"worth {counts.max():.1f} mdeg of phase at {linearity[int(np.argmax(counts))]['temp_c']} C and "
                  f"{counts.min():.1f} mdeg at {linearity[int(np.argmin(counts))]['temp_c']} C, and the table gives "
                  "it at each temperature. A count alone therefore reads the phase only to a few mdeg, so the mean "
                  "is taken where the two reference charges balance: the ones among the periods between the first "
                  "and the last counted strobe, corrected by the integrator's change over those periods in counts "
                  "(one count being the mean integrator step after a one less that after a zero).", "",
                  "The phase is read back as the lag that gives this mean through the law's analytic mean, and its "
                  "error is taken against the law's lag at that temperature. The error holds the lag that the "
                  "readout adds (the transconductor's folded phase and the fitted extra lag), so its mean is the "
                  "readout's own lag and its spread is the model's nonlinearity, free of noise and of the count's "
                  "quantisation.", "",
                  f"The largest error is {worst['error_mdeg']:.1f} mdeg at {worst['temp_c']} C. The mean error is "
                  f"{errors.mean():.1f} mdeg, and the errors span {errors.max() - errors.min():.1f} mdeg "
                  f"({errors.min():.1f} to {errors.max():.1f}). Read from the counts alone, the same runs span "
                  f"{count_errors.max() - count_errors.min():.1f} mdeg ({count_errors.min():.1f} to "
                  f"{count_errors.max():.1f}).", "",
                  "| Temperature (C) | Ones | Count's mean | Balanced mean | Analytic mean | Read lag (deg) | "
                  "Law lag (deg) | Error (mdeg) | Count's error (mdeg) | One count (mdeg) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in linearity:
            lines.append(f"| {row['temp_c']} | {row['ones']} | {row['count_mean']:.5f} | {row['mean']:.6f} | "
                         f"{row['analytic_mean']:.6f} | {row['read_deg']:.4f} | {row['law_deg']:.4f} | "
                         f"{row['error_mdeg']:.1f} | {row['count_error_mdeg']:.1f} | {row['count_mdeg']:.2f} |")
        lines.append("")

    # Spectrum
    lines += ["## Bitstream spectrum", ""]
    if spectrum_error:
        lines += [f"The spectrum run failed: {spectrum_error}", ""]
    else:
        floor, tones, ones, periods = spectrum_result
        lines += [f"One conversion of {periods} periods at 25 C with noise on (seed {SEED}; {ones} ones, mean "
                  f"{ones / periods:.5f}) gives the "
                  "spectrum, with the bits taken as +-1 under a Hann window, in dB a bin against a sine of amplitude 1. The controller "
                  "ends a conversion after 65,535 decisions, so int_chop restarts once within the run.", "",
                  f"The median level is {floor:.1f} dB a bin. "
                  + (f"These peaks stand more than {TONE_MARGIN_DB} dB above it:" if tones
                     else f"No peak stands more than {TONE_MARGIN_DB} dB above it."), ""]
        if tones:
            lines += ["| Frequency (Hz) | Level (dB a bin) |", "|---|---|"]
            lines += [f"| {frequency:.1f} | {level:.1f} |" for frequency, level in tones]
            lines.append("")

    # CPU
    lines += ["## CPU time", "",
              f"The run took {seconds['linearity']:.0f} CPU seconds for the linearity sweep, "
              f"{seconds['spectrum']:.0f} for the spectrum and {seconds['total']:.0f} in all, "
              "counting the compiler and the simulator, on one core.", ""]
    DOC.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--quick", action="store_true", help="three temperatures and 4096 periods, for a check")
    arguments = parser.parse_args(argv)
    temperatures = (-40, 25, 125) if arguments.quick else TEMPERATURES
    spectrum_periods = 4096 if arguments.quick else SPECTRUM_PERIODS
    OUTPUT.mkdir(parents=True, exist_ok=True)
    run = f"`make model-records` (scripts/model_records.py) on commit {run_record.commit()}"
    report(f"run: {run}")
    start = children_cpu() + time.process_time()
    seconds = {}
    failed = False

    # Compile the testbench
    vvp = OUTPUT / "model_tb.vvp"
    report(f"compiling {vvp}")
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, model_bench.SOURCES)], check=True)

    # Sweep the temperature without noise
    linearity, linearity_error = [], None
    try:
        quiet = OUTPUT / "model_quiet.params"
        quiet.write_text("".join(f"{name} {value}\n" for name, value in QUIET.items()))
        bits_path, volts_path = OUTPUT / "linearity_bits.txt", OUTPUT / "linearity_volts.txt"
        for temp in temperatures:
            ones, periods = convert(vvp, temp, LINEARITY_PERIODS, bits=bits_path, volts=volts_path, params=quiet)
            bits = model_bench.read_model_bits(bits_path, periods)
            volts = model_bench.read_strobe_volts(volts_path, periods)
            row = linearity_row(temp, ones, periods, balanced_mean(bits, volts))
            linearity.append(row)
            report(f"{temp:4d} C: mean {row['mean']:.6f}, error {row['error_mdeg']:+.1f} mdeg, count's error "
                   f"{row['count_error_mdeg']:+.1f} mdeg, one count {row['count_mdeg']:.2f} mdeg")
        write_csv(OUTPUT / "linearity.csv", list(linearity[0]), [list(row.values()) for row in linearity])
        (OUTPUT / "linearity_run.txt").write_text(f"{run}, noiseless at the model's tt defaults\n")
    except (ValueError, RuntimeError) as error:
        linearity_error = str(error)
        failed = True
    seconds["linearity"] = children_cpu() + time.process_time() - start

    # Take the long bitstream's spectrum
    spectrum_result, spectrum_error = None, None
    try:
        bits_path = OUTPUT / "spectrum_bits.txt"
        report(f"running {spectrum_periods} periods at 25 C")
        ones, periods = convert(vvp, 25, spectrum_periods, bits=bits_path)
        bits = np.array([int(c) for c in bits_path.read_text().strip()])
        if len(bits) != periods:
            raise ValueError(f"{bits_path} holds {len(bits)} bits, not {periods}")
        frequency, level = spectrum(bits)
        floor, tones = floor_and_tones(frequency, level)
        write_csv(OUTPUT / "spectrum.csv", ["frequency_hz", "level_db"], zip(frequency.tolist(), level.tolist()))
        spectrum_result = (floor, tones, ones, periods)
        report(f"median level {floor:.1f} dB a bin, {len(tones)} tones")
    except (ValueError, RuntimeError) as error:
        spectrum_error = str(error)
        failed = True
    seconds["total"] = children_cpu() + time.process_time() - start
    seconds["spectrum"] = seconds["total"] - seconds["linearity"]

    if not arguments.quick:
        document(linearity, linearity_error, spectrum_result, spectrum_error, seconds, run)
        report(f"wrote {DOC}")
    report(f"{seconds['total']:.0f} CPU seconds")
    for error in (linearity_error, spectrum_error):
        if error:
            report(f"failed: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Made-up .noise results for the noise post script"""

import cmath
import math

F, FCH = 115e3, 1.84e6
CORE = "onoise_n.xtds.xcore.xtransconductor.xm5.nsg13_lv_nmos"
CORE_PART = CORE + "_idid"
BIAS = "onoise_n.xtds.xbias.xr1.nr1"
BIAS_PART = BIAS + "_body thermal noise"
REST = "onoise_n.xtds.xintegrator.xm1.nsg13_lv_nmos"
SENSOR = "onoise_d.xsensor.xs1.xd1.d1"


def plot_text(title, names, types, rows, complex_values=False, plotname=None):
    """One plot of an ngspice ASCII raw file."""
    plotname = plotname or ("AC Analysis" if complex_values else "Noise Spectral Density Curves")
    out = [f"Title: {title}", "Date: Sat Dec 19 22:00:00  2026", "Command: ngspice-45", f"Plotname: {plotname}",
           "Flags: " + ("complex" if complex_values else "real"),
           f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    out += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, types))]
    out.append("Values:")
    for point, row in enumerate(rows):
        for i, value in enumerate(row):
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
            out.append((f" {point}\t" if i == 0 else "\t") + text)
        if complex_values:
            out.append("")
    return "\n".join(out) + "\n"


def write_case(folder, harmonics, core, rest, gain, transimpedance, celsius=25.0, sensor=5e-7):
    """core(f), rest(f): device densities at the integrator output in V/rtHz; gain, transimpedance: complex."""
    folder.mkdir(parents=True, exist_ok=True)
    frequencies = [F] + [k * FCH + side * F for k in range(1, harmonics + 1, 2) for side in (-1, 1)]
    (folder / "noise_temperature.txt").write_text(f" 1.20000000e+00  {celsius:.8e} \n")

    # write the two AC results, split evenly over outp and outn
    for file, function in (("noise_gain.raw", gain), ("noise_transimpedance.raw", transimpedance)):
        rows = [[complex(f, 0), complex(function(f) / 2, 0), complex(-function(f) / 2, 0)] for f in frequencies]
        (folder / file).write_text(plot_text("* test case", ["frequency", "v(xtds.outp)", "v(xtds.outn)"],
                                             ["frequency", "voltage", "voltage"], rows, True))

    # write one noise plot per run: 115 kHz, then each pair around k fch
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", CORE, CORE_PART, BIAS, BIAS_PART, REST, SENSOR]
    types = ["frequency"] + ["voltage-density"] * (len(names) - 1)
    groups = [[F]] + [[k * FCH - F, k * FCH + F] for k in range(1, harmonics + 1, 2)]
    text = ""
    for group in groups:
        rows = []
        for f in group:
            core_part, bias_part = core(f) * math.sqrt(0.8), core(f) * math.sqrt(0.2)
            total = math.sqrt(core_part ** 2 + bias_part ** 2 + rest(f) ** 2 + sensor ** 2)
            rows.append([f, total / abs(gain(f)), total, core_part, core_part, bias_part, bias_part * 0.5, rest(f), sensor])
        text += plot_text("* test case", names, types, rows)
    (folder / "noise_spectra.raw").write_text(text)


def write_all(root):
    """The cases that the tests use, under root."""
    # white current at the core outputs, 2 pA/rtHz through 100 kOhm, transconductance 1 mS: 2 nV,
    # plus 1.5 nV of integrator noise at 115 kHz only: 2.5 nV in all; elsewhere the integrator is loud
    write_case(root / "noise_white", 3, core=lambda f: 2e-12 * 1e5, rest=lambda f: 1.5e-7 if f == F else 1e-5,
               gain=lambda f: 1e-3 * 1e5, transimpedance=lambda f: 1e5)

    # 1/f current only, 15 harmonics, at 125 C
    write_case(root / "noise_flicker", 15, core=lambda f: math.sqrt(4e-24 * 1.84e6 / f) * 1e5, rest=lambda f: 0.0,
               gain=lambda f: 1e-3 * 1e5, transimpedance=lambda f: 1e5, celsius=125.0)

    # current only above the first chopper harmonic (k fch + f)
    write_case(root / "noise_sideband", 3, core=lambda f: 3e-12 * 1e5 if abs(f - (FCH + F)) < 1 else 0.0,
               rest=lambda f: 0.0, gain=lambda f: 1e-3 * 1e5, transimpedance=lambda f: 1e5)

    # white current, but the transconductance at the chopper harmonics is half that at 115 kHz,
    # and 1.5 uV/rtHz of integrator noise at 115 kHz
    write_case(root / "noise_gain_rolloff", 3, core=lambda f: 2e-12 * 1e5, rest=lambda f: 1.5e-7 if f == F else 1e-5,
               gain=lambda f: (1e-3 if f == F else 0.5e-3) * 1e5, transimpedance=lambda f: 1e5)

    # white current through a transconductance delayed by a sixth of a chopper period, first harmonic only
    delay = 1 / (6 * FCH)
    write_case(root / "noise_gain_delay", 1, core=lambda f: 2e-12 * 1e5, rest=lambda f: 0.0,
               gain=lambda f: 1e-3 * 1e5 * cmath.exp(-2j * math.pi * f * delay), transimpedance=lambda f: 1e5)

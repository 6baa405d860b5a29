"""Extra phase lag on made-up AC results"""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from noise_cases import plot_text

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lag_post.py"


def write_case(folder, loaded_deg, unloaded_deg, output_v=0.0002, frequencies=(115e3,), loaded_mv=0.9, unloaded_mv=1.0,
               etfp_ff=185.0, etfn_ff=185.0):
    """The two raw files of the lag bench: thermopile phasors at 115 kHz and the operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    loaded = cmath.rect(loaded_mv * 1e-3, math.radians(loaded_deg))
    unloaded = cmath.rect(unloaded_mv * 1e-3, math.radians(unloaded_deg))

    # write each difference as two node voltages about a common mode
    # each pin's current is j omega C times its voltage
    rows = []
    for f in frequencies:
        p, n = 0.4 + loaded / 2, 0.4 - loaded / 2
        omega = 2 * math.pi * f
        rows.append([complex(f), p, n, 0.4 + unloaded / 2, 0.4 - unloaded / 2,
                     1j * omega * etfp_ff * 1e-15 * p, 1j * omega * etfn_ff * 1e-15 * n])
    names = ["frequency", "v(etfp)", "v(etfn)", "v(reference_p)", "v(reference_n)", "i(vhold)", "i(vsense_n)"]
    (folder / "lag_ac.raw").write_text(plot_text("* lag case", names, ["frequency"] + ["voltage"] * 4 + ["current"] * 2,
                                                 rows, True))
    point = [[0.4, 0.4, 0.6 + output_v / 2, 0.6 - output_v / 2]]
    names = ["v(etfp)", "v(etfn)", "v(xtds.outp)", "v(xtds.outn)"]
    (folder / "lag_op.raw").write_text(plot_text("* lag case", names, ["voltage"] * 4, point, plotname="Operating Point"))
    return folder


def run(folder):
    """(exit code, {figure: value}, output) of the post script on a case folder."""
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, cwd=ROOT)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


@pytest.mark.parametrize("etfp_ff, etfn_ff", [(185.0, 92.5), (92.5, 185.0)])
def test_known_pin_capacitance(tmp_path, etfp_ff, etfn_ff):
    print(f"pin currents of {etfp_ff} and {etfn_ff} fF at 115 kHz read back as such, each on its own pin")
    code, figures, output = run(write_case(tmp_path, -43.837, -43.810, etfp_ff=etfp_ff, etfn_ff=etfn_ff))
    assert code == 0, output
    assert figures["etfp_ff"] == pytest.approx(etfp_ff, abs=0.01)
    assert figures["etfn_ff"] == pytest.approx(etfn_ff, abs=0.01)


def test_known_lag(tmp_path):
    print("the loaded thermopile 27 mdeg behind the copy reads 27 mdeg")
    code, figures, output = run(write_case(tmp_path, -43.837, -43.810))
    assert code == 0
    assert figures["extra_mdeg"] == pytest.approx(27.0, abs=0.01)
    assert "lags" in output


def test_lead_reads_as_its_size(tmp_path):
    print("the loaded thermopile 27 mdeg ahead of the copy also reads 27 mdeg")
    code, figures, output = run(write_case(tmp_path, -43.783, -43.810))
    assert code == 0
    assert figures["extra_mdeg"] == pytest.approx(27.0, abs=0.01)
    assert "leads" in output


def test_phases_either_side_of_180_deg(tmp_path):
    print("the copy at 179.990 deg and the loaded thermopile at -179.997 deg: 13 mdeg, not 359987")
    code, figures, _ = run(write_case(tmp_path, -179.997, 179.990))
    assert code == 0
    assert figures["extra_mdeg"] == pytest.approx(13.0, abs=0.01)


def test_amplitudes_do_not_count(tmp_path):
    print("a loaded thermopile at half the copy's amplitude, same phase: 0 mdeg")
    code, figures, _ = run(write_case(tmp_path, -50.0, -50.0, loaded_mv=0.5))
    assert code == 0
    assert figures["extra_mdeg"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("output_v", [0.15, -0.15, 1.1])
def test_unheld_integrator_fails(tmp_path, output_v):
    print(f"an integrator output of {output_v:+} V in the operating point fails the run")
    code, figures, output = run(write_case(tmp_path, -43.837, -43.810, output_v=output_v))
    assert code != 0
    assert "extra_mdeg" not in figures
    assert "does not hold" in output


@pytest.mark.parametrize("output_v", [0.09, -0.09])
def test_integrator_within_its_range_passes(tmp_path, output_v):
    code, figures, _ = run(write_case(tmp_path, -43.837, -43.810, output_v=output_v))
    assert code == 0 and "extra_mdeg" in figures


@pytest.mark.parametrize("frequencies", [(100e3,), (115e3, 345e3)])
def test_wrong_frequency_fails(tmp_path, frequencies):
    print(f"an AC run at {frequencies} Hz fails")
    code, figures, _ = run(write_case(tmp_path, -43.837, -43.810, frequencies=frequencies))
    assert code != 0 and "extra_mdeg" not in figures


def test_silent_thermopile_fails(tmp_path):
    code, figures, _ = run(write_case(tmp_path, -43.837, -43.810, loaded_mv=0.0))
    assert code != 0 and "extra_mdeg" not in figures


@pytest.mark.parametrize("missing", ["lag_ac.raw", "lag_op.raw"])
def test_missing_file_fails(tmp_path, missing):
    print(f"without {missing} the script exits non-zero and prints no figure")
    folder = write_case(tmp_path, -43.837, -43.810)
    (folder / missing).unlink()
    code, figures, _ = run(folder)
    assert code != 0 and "extra_mdeg" not in figures


@pytest.mark.parametrize("file, old, new", [("lag_ac.raw", "v(reference_p)", "v(copy_p)"),
                                            ("lag_ac.raw", "e-01,", "x-01,"),
                                            ("lag_op.raw", "v(xtds.outn)", "v(xtds.out)"),
                                            ("lag_op.raw", "No. Points: 1", "No. Points: 2")])
def test_garbled_file_fails(tmp_path, file, old, new):
    print(f"{file} with {old!r} turned into {new!r} fails")
    folder = write_case(tmp_path, -43.837, -43.810)
    text = (folder / file).read_text()
    assert old in text
    (folder / file).write_text(text.replace(old, new, 1))
    code, figures, _ = run(folder)
    assert code != 0 and "extra_mdeg" not in figures


def test_missing_pin_current_fails(tmp_path):
    print("a run that wrote no current into etfn must fail")
    folder = write_case(tmp_path, -43.837, -43.810)
    raw = folder / "lag_ac.raw"
    raw.write_text(raw.read_text().replace("i(vsense_n)", "i(vother)"))
    code, figures, output = run(folder)
    assert code != 0 and "etfn_ff" not in figures

"""Chopped noise estimate on made-up .noise spectra"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import noise_cases

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_post.py"
F, FCH = 115e3, 1.84e6


def run(folder):
    """(exit code, {figure: value}, output) of the post script on a case folder."""
    done = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)], capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The made-up .noise results, written afresh for each run of the tests."""
    root = tmp_path_factory.mktemp("noise_cases")
    noise_cases.write_all(root)
    return root


def test_white_current_keeps_its_density(cases):
    print("2 pA/rtHz white at 1 mS folds to 2 nV, and 1.5 nV of integrator noise adds unfolded")
    code, figures, _ = run(cases / "noise_white")
    assert code == 0
    assert figures["vn_nv"] == pytest.approx(2.5, rel=1e-4)


def test_thermopile_noise_at_the_corner_temperature(cases):
    print("4kT R of 7.1 kOhm: 10.81 nV at 25 C, 12.49 nV at 125 C")
    assert run(cases / "noise_white")[1]["etf_nv"] == pytest.approx(10.812, abs=0.002)
    assert run(cases / "noise_flicker")[1]["etf_nv"] == pytest.approx(12.495, abs=0.002)


def test_flicker_against_a_long_sum(cases):
    print("1/f current: the fold over 15 harmonics and the white tail against a sum over 100000 harmonics")
    expected = sum((2 / (math.pi * k)) ** 2 * (4e-24 * FCH / (k * FCH - F) + 4e-24 * FCH / (k * FCH + F))
                   for k in range(1, 200001, 2))
    code, figures, _ = run(cases / "noise_flicker")
    assert code == 0
    assert figures["vn_nv"] == pytest.approx(math.sqrt(expected) / 1e-3 * 1e9, rel=2e-3)


def test_upper_sideband_weight(cases):
    print("3 pA/rtHz only at fch + f gives 2/pi of it, 1.910 nV at 1 mS")
    code, figures, _ = run(cases / "noise_sideband")
    assert code == 0
    assert figures["vn_nv"] == pytest.approx(2 / math.pi * 3, rel=1e-4)


def test_referred_with_the_folded_transconductance(cases):
    print("the transconductance halves at the harmonics where the chopper puts the signal: 4 nV from the core,")
    print("and the integrator's 1.5 uV at the output refers through 0.5 mS and 100 kOhm to 3 nV: 5 nV in all")
    code, figures, _ = run(cases / "noise_gain_rolloff")
    assert code == 0
    assert figures["vn_nv"] == pytest.approx(5.0, rel=1e-4)


def test_lower_sideband_returns_conjugated(cases):
    print("a delay of fch/6 turns the sidebands by +-60 deg: they add to half, 4 nV; unconjugated they add to 2.004 nV")
    code, figures, _ = run(cases / "noise_gain_delay")
    assert code == 0
    assert figures["vn_nv"] == pytest.approx(4.0, rel=1e-4)


@pytest.mark.parametrize("missing", ["noise_gain.raw", "noise_transimpedance.raw", "noise_spectra.raw", "noise_temperature.txt"])
def test_missing_file_fails(tmp_path, missing, cases):
    print(f"without {missing} the script exits non-zero and prints no figure")
    shutil.copytree(cases / "noise_white", tmp_path / "case")
    (tmp_path / "case" / missing).unlink()
    code, figures, _ = run(tmp_path / "case")
    assert code != 0
    assert "vn_nv" not in figures


def test_truncated_spectra_fail(tmp_path, cases):
    print("a spectrum file cut in the middle of its values fails")
    shutil.copytree(cases / "noise_white", tmp_path / "case")
    spectra = tmp_path / "case" / "noise_spectra.raw"
    text = spectra.read_text()
    spectra.write_text(text[:len(text) - 200])
    code, figures, _ = run(tmp_path / "case")
    assert code != 0 and "vn_nv" not in figures


def test_garbled_value_fails(tmp_path, cases):
    print("an unreadable number in the gain file fails")
    shutil.copytree(cases / "noise_white", tmp_path / "case")
    gain = tmp_path / "case" / "noise_gain.raw"
    gain.write_text(gain.read_text().replace("e+05,", "e+O5,", 1))
    code, figures, _ = run(tmp_path / "case")
    assert code != 0 and "vn_nv" not in figures


def test_devices_that_do_not_add_up_fail(tmp_path, cases):
    print("a device list that misses part of onoise_spectrum fails")
    shutil.copytree(cases / "noise_white", tmp_path / "case")
    spectra = tmp_path / "case" / "noise_spectra.raw"
    spectra.write_text(spectra.read_text().replace("onoise_n.xtds.xintegrator.xm1.nsg13_lv_nmos",
                                                   "onoise_n.xtds.xcore.xtransconductor.xm5.nsg13_lv_nmos_igig"))
    code, _, output = run(tmp_path / "case")
    assert code != 0
    assert "add up" in output


def test_missing_sideband_fails(tmp_path, cases):
    print("a spectrum without the points around 1.84 MHz fails")
    shutil.copytree(cases / "noise_white", tmp_path / "case")
    spectra = tmp_path / "case" / "noise_spectra.raw"
    spectra.write_text(spectra.read_text().replace("1.955000000000000e+06", "1.956000000000000e+06"))
    code, figures, _ = run(tmp_path / "case")
    assert code != 0 and "vn_nv" not in figures


def test_spectra_without_the_core_fail(tmp_path, cases):
    print("spectra with no device under the core or the bias fail")
    shutil.copytree(cases / "noise_white", tmp_path / "case")
    spectra = tmp_path / "case" / "noise_spectra.raw"
    spectra.write_text(spectra.read_text().replace("xtds.xcore.", "xtds.xother.").replace("xtds.xbias.", "xtds.xspare."))
    code, _, output = run(tmp_path / "case")
    assert code != 0
    assert "no device" in output

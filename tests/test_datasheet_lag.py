"""Phase lag sweep on made-up AC results"""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet_lag
from noise_cases import plot_text

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_lag.py"
SWEEP = [11.5e3 * 10 ** (k / 20) for k in range(41)]
NAMES = ["frequency", "v(etfp)", "v(etfn)", "v(reference_p)", "v(reference_n)"]


def write_case(folder, lag_mdeg_at, frequencies=SWEEP, base_deg=-43.8, output_v=0.0002, loaded_mv=0.9):
    """The two raw files of the lag_sweep bench; lag_mdeg_at(f) is the loaded thermopile's extra lag."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for f in frequencies:
        loaded = cmath.rect(loaded_mv * 1e-3, math.radians(base_deg - lag_mdeg_at(f) / 1e3))
        unloaded = cmath.rect(1e-3, math.radians(base_deg))
        rows.append([complex(f), 0.4 + loaded / 2, 0.4 - loaded / 2, 0.4 + unloaded / 2, 0.4 - unloaded / 2])
    (folder / "lag_sweep_ac.raw").write_text(plot_text("* lag sweep case", NAMES, ["frequency"] + ["voltage"] * 4,
                                                       rows, True))
    point = [[0.4, 0.4, 0.6 + output_v / 2, 0.6 - output_v / 2]]
    (folder / "lag_sweep_op.raw").write_text(plot_text("* lag sweep case", ["v(etfp)", "v(etfn)", "v(xtds.outp)", "v(xtds.outn)"],
                                                       ["voltage"] * 4, point, plotname="Operating Point"))
    return folder


def linear(f):
    return 25.0 * f / 115e3


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, cwd=ROOT)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures


def test_known_sweep(tmp_path):
    print("a lag of 25 mdeg at 115 kHz that grows with frequency reads back at every point")
    frequency, lag = datasheet_lag.read_sweep(write_case(tmp_path, linear))
    assert len(frequency) == 41
    assert np.allclose(lag, [linear(f) for f in frequency], atol=1e-3)
    assert datasheet_lag.at_heater(frequency, lag) == pytest.approx(25.0, abs=1e-3)


def test_post_script_prints_the_lag_at_115_khz(tmp_path):
    code, figures = run(write_case(tmp_path, linear))
    assert code == 0
    assert figures["extra_mdeg"] == pytest.approx(25.0, abs=1e-3)
    assert figures["extra_top_mdeg"] == pytest.approx(250.0, abs=1e-2)


def test_lead_reads_negative_in_the_sweep(tmp_path):
    _, lag = datasheet_lag.read_sweep(write_case(tmp_path, lambda f: -10.0))
    assert np.allclose(lag, -10.0, atol=1e-3)


def test_phases_either_side_of_180_deg(tmp_path):
    print("the copy at 179.99 deg with 20 mdeg of extra lag reads 20, not 359980")
    _, lag = datasheet_lag.read_sweep(write_case(tmp_path, lambda f: 20.0, base_deg=179.99))
    assert np.allclose(lag, 20.0, atol=1e-3)


def test_sweep_without_115_khz_fails(tmp_path):
    frequency, lag = datasheet_lag.read_sweep(write_case(tmp_path, linear, frequencies=[10e3 * 1.2 ** k for k in range(20)]))
    with pytest.raises(ValueError, match="no point"):
        datasheet_lag.at_heater(frequency, lag)


@pytest.mark.parametrize("change", ["few points", "silent", "unheld", "no ac", "garbled"])
def test_bad_sweep_fails(tmp_path, change):
    print(f"a sweep that is {change} fails, and the post script prints no figure")
    if change == "few points":
        folder = write_case(tmp_path, linear, frequencies=SWEEP[18:22])
    elif change == "silent":
        folder = write_case(tmp_path, linear, loaded_mv=0.0)
    elif change == "unheld":
        folder = write_case(tmp_path, linear, output_v=0.3)
    else:
        folder = write_case(tmp_path, linear)
        if change == "no ac":
            (folder / "lag_sweep_ac.raw").unlink()
        else:
            text = (folder / "lag_sweep_ac.raw").read_text()
            (folder / "lag_sweep_ac.raw").write_text(text.replace("e-01,", "x-01,", 1))
    with pytest.raises(ValueError):
        datasheet_lag.read_sweep(folder)
    code, figures = run(folder)
    assert code != 0 and not figures

"""Heater power share on made-up heater voltages"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import heater_post

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 32 / 3.68e6
VDDH = 1.2


def heater_voltage(high=1.15, periods=3, first_high=None, period=PERIOD, start=1e-6, edge=4e-9, stop=None):
    """A square wave across the heater: high for the first half of each period, 0 V for the second."""
    corners, values = [0.0], [0.0]
    for n in range(periods + 1):
        rise = start + n * period
        level = first_high if (n == 0 and first_high is not None) else high
        corners += [rise, rise + edge, rise + period / 2, rise + period / 2 + edge]
        values += [0.0, level, level, 0.0]
    stop = stop or start + periods * period + 0.9e-6
    time = np.unique(np.concatenate([np.linspace(0, stop, 30001), [c for c in corners if c <= stop]]))
    return {"time": time, "heater_v": np.interp(time, corners, values)}


@pytest.mark.parametrize("high, vddh, current_ma", [(1.152, 1.2, 4.0), (0.576, 1.0, 2.0)])
def test_known_on_current(high, vddh, current_ma):
    print(f"{high} V across 288 Ohm while on is {current_ma} mA")
    assert heater_post.on_current_ma(heater_voltage(high=high), vddh) == pytest.approx(current_ma, rel=5e-3)


def test_on_current_leaves_out_the_first_period():
    print("a first period at 1.2 V and the rest at 0.864 V give the current of 0.864 V")
    found = heater_post.on_current_ma(heater_voltage(high=0.864, first_high=1.2), VDDH)
    assert found == pytest.approx(3.0, rel=5e-3)


def test_on_current_needs_a_whole_on_half():
    with pytest.raises(ValueError, match="never on"):
        heater_post.on_current_ma(heater_voltage(periods=1, stop=1e-6 + PERIOD + 1e-6), VDDH)


def test_known_share():
    print("1.15 V for half of each period from 1.2 V: 100 (1.15 / 1.2)^2 = 91.84 %")
    share = heater_post.power_share(heater_voltage(), VDDH)
    assert share == pytest.approx(100 * (1.15 / 1.2) ** 2, rel=2e-3)


def test_full_supply_gives_one_hundred():
    print("the whole supply across the heater for half of each period is 100 %")
    assert heater_post.power_share(heater_voltage(high=VDDH), VDDH) == pytest.approx(100, rel=2e-3)


def test_share_uses_the_supply_of_the_corner():
    print("the same heater voltage against 1.32 V reads (1.2 / 1.32)^2 of it")
    share = heater_post.power_share(heater_voltage(high=1.15), 1.32)
    assert share == pytest.approx(100 * (1.15 / 1.32) ** 2, rel=2e-3)


def test_first_period_is_left_out():
    print("a first period at 1.2 V before 1.0 V periods does not count")
    share = heater_post.power_share(heater_voltage(high=1.0, first_high=1.2), VDDH)
    assert share == pytest.approx(100 * (1.0 / 1.2) ** 2, rel=2e-3)


def test_window_ends_on_a_rising_edge():
    print("a run that stops in the middle of a high half still averages whole periods")
    table = heater_voltage(periods=3, stop=1e-6 + 3.25 * PERIOD)
    assert heater_post.power_share(table, VDDH) == pytest.approx(100 * (1.15 / 1.2) ** 2, rel=2e-3)


def test_swapped_heater_terminals_fail():
    print("a heater voltage of the wrong sign never rises through vddh / 2 and fails")
    table = heater_voltage()
    table["heater_v"] = -table["heater_v"]
    with pytest.raises(ValueError, match="rises 0 times"):
        heater_post.power_share(table, VDDH)


def test_wrong_heater_period_fails():
    print("a heater driven at half the frequency fails")
    with pytest.raises(ValueError, match="apart"):
        heater_post.power_share(heater_voltage(period=2 * PERIOD, periods=2), VDDH)


def test_too_short_a_run_fails():
    print("a run with fewer than three rising edges fails")
    with pytest.raises(ValueError, match="rises 2 times"):
        heater_post.power_share(heater_voltage(periods=1), VDDH)


@pytest.mark.parametrize("vddh", [0.0, -1.2, float("nan")])
def test_bad_supply_fails(vddh):
    with pytest.raises(ValueError):
        heater_post.power_share(heater_voltage(), vddh)


def run_script(folder, vddh="1.2"):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vddh is not None:
        environment["SIGNOFF_VDDH"] = vddh
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "heater_post.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=60)
    return done.returncode, done.stdout


def write_table(folder, table):
    rows = np.column_stack([table["time"], table["heater_v"]])
    (folder / "heater.txt").write_text(" time heater_v\n" + "\n".join(f" {t:.10e}  {v:.10e}" for t, v in rows) + "\n")


def test_script_prints_the_share(tmp_path):
    print("the script reads heater.txt as wrdata writes it and prints power_pct")
    write_table(tmp_path, heater_voltage())
    code, output = run_script(tmp_path)
    assert code == 0
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["power_pct"]) == pytest.approx(100 * (1.15 / 1.2) ** 2, rel=2e-3)
    assert float(figures["on_current_ma"]) == pytest.approx(1.15 / 288 * 1e3, rel=5e-3)


@pytest.mark.parametrize("case", ["missing file", "garbled value", "no supply", "garbled supply"])
def test_script_fails_without_a_good_input(tmp_path, case):
    print(f"{case}: the script exits non-zero and prints no figure")
    write_table(tmp_path, heater_voltage())
    vddh = {"no supply": None, "garbled supply": "1.2V"}.get(case, "1.2")
    if case == "missing file":
        (tmp_path / "heater.txt").unlink()
    if case == "garbled value":
        text = (tmp_path / "heater.txt").read_text().splitlines()
        text[500] = text[500].replace("e", "x", 1)
        (tmp_path / "heater.txt").write_text("\n".join(text))
    code, output = run_script(tmp_path, vddh)
    assert code != 0
    assert "power_pct" not in output

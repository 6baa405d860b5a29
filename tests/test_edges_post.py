"""Edge timing figures on made-up waveforms"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import edges_post

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
SLOT = 1 / 3.68e6
EDGES = [1e-6, 1e-6 + 16 * SLOT, 1e-6 + 32 * SLOT]
HEATER_V = 1.15
NS = 1e-9


def time_grid(stop):
    """A 1 ns grid with 2 ps steps after every slot boundary, for 45 ns after the heat edges."""
    pieces = [np.arange(0, stop, 1e-9)]
    for boundary in 1e-6 + SLOT * np.arange(0, 35):
        reach = 45e-9 if any(abs(boundary - edge) < 1e-12 for edge in EDGES) else 12e-9
        pieces.append(boundary + np.arange(-1e-9, reach, 2e-12))
    time = np.unique(np.concatenate(pieces))
    return time[(time >= 0) & (time <= stop)]


def ramp(time, start, width, low, high):
    """low before start, high after start + width, linear between."""
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def toggling(time, fall, rise, first_high):
    """A level that switches after every slot boundary from 1 us on, fall after the boundaries where the pins fall and
    rise after those where they rise. The pins fall at the even boundaries, with every heat edge."""
    boundaries = np.arange(0, 40)
    events = 1e-6 + boundaries * SLOT + np.where(boundaries % 2 == 0, fall, rise)
    index = boundaries[0] + np.searchsorted(events, time, side="right") - 1
    level = (index % 2 == 0) == first_high
    return np.where(level, VDD, 0.0)


def waveforms(rise=0.6 * NS, fall=1.4 * NS, straight=(0.30 * NS, 0.20 * NS), crossed=(0.40 * NS, 0.24 * NS),
              direct=(0.28 * NS, 0.30 * NS), ph_crossed=(0.30 * NS, 0.34 * NS), swap=(1.5 * NS, 1.6 * NS), fall_tau=None,
              stop=EDGES[-1] + 400e-9):
    """Pins that switch on the slot grid, a heater power that follows heat, and gates that follow the pins.

    Each gate's delays are given after the pins' falling and rising edges, and int_chop rises at slot 5 and falls
    at slot 21, with the swap's two gates following it by the delays in swap. The heater power ramps linearly over 0.4 ns
    centred on each delay, so that its edge of equal area lies exactly at the delay. With fall_tau the power falls
    exponentially from the pin edge instead."""
    time = time_grid(stop)
    power_on = HEATER_V ** 2 / 288
    heat_on = (time >= EDGES[0]) & (time < EDGES[1]) | (time >= EDGES[2])
    heat = np.where(heat_on, VDD, 0.0)
    power = np.zeros_like(time)
    power += ramp(time, EDGES[0] + rise - 0.2 * NS, 0.4 * NS, 0, power_on) * (time < EDGES[1])
    if fall_tau is None:
        power += ramp(time, EDGES[1] + fall - 0.2 * NS, 0.4 * NS, power_on, 0) * (time >= EDGES[1]) * (time < EDGES[2])
    else:
        decay = np.exp(-np.clip(time - EDGES[1], 0, None) / fall_tau)
        power += power_on * decay * (time >= EDGES[1]) * (time < EDGES[2])
    power += ramp(time, EDGES[2] + rise - 0.2 * NS, 0.4 * NS, 0, power_on) * (time >= EDGES[2])
    pins = toggling(time, 0.0, 0.0, first_high=False)
    int_chop = np.where((time >= 1e-6 + 5 * SLOT) & (time < 1e-6 + 21 * SLOT), VDD, 0.0)
    swap_late = np.where((time >= 1e-6 + 5 * SLOT + swap[0]) & (time < 1e-6 + 21 * SLOT + swap[0]), VDD, 0.0)
    swap_b = np.where((time >= 1e-6 + 5 * SLOT + swap[1]) & (time < 1e-6 + 21 * SLOT + swap[1]), 0.0, VDD)
    return {
        "time": time,
        "v(heat)": heat,
        "v(chop)": pins,
        "v(ph)": pins,
        "heater_v": np.sqrt(power * 288),
        "chop_straight": toggling(time, *straight, first_high=True),
        "chop_crossed": toggling(time, *crossed, first_high=False),
        "ph_direct": toggling(time, *direct, first_high=True),
        "ph_crossed": toggling(time, *ph_crossed, first_high=False),
        "v(int_chop)": int_chop,
        "swap_late": swap_late,
        "swap_b": swap_b,
    }


def test_known_delays():
    print("power edges 0.6 and 1.4 ns; chopper gates 0.35 ns after chop falls and 0.22 ns after it rises;")
    print("demodulator gates 0.29 ns after ph falls and 0.32 ns after it rises")
    found = edges_post.figures(waveforms(), VDD)
    assert found["heater_rise_ns"] == pytest.approx(0.6, abs=0.005)
    assert found["heater_fall_ns"] == pytest.approx(1.4, abs=0.005)
    assert found["heater_ns"] == pytest.approx(1.0, abs=0.005)
    assert found["chopper_ns"] == pytest.approx(0.35, abs=0.003)
    assert found["chopper_rise_ns"] == pytest.approx(0.22, abs=0.003)
    assert found["demodulator_ns"] == pytest.approx(0.305, abs=0.003)
    assert found["reference_skew_ns"] == pytest.approx(0.65, abs=0.006)
    assert found["demodulator_skew_ns"] == pytest.approx(0.695, abs=0.006)
    assert found["switch_skew_ns"] == pytest.approx(0.10, abs=0.004)
    assert found["swap_ns"] == pytest.approx(1.55, abs=0.003)
    assert found["swap_after_ph_ns"] == pytest.approx(1.245, abs=0.005)


def test_swap_before_ph_reads_negative():
    print("a swap 0.1 ns after its pin, against ph at 0.305 ns, leads ph by 0.205 ns")
    found = edges_post.figures(waveforms(swap=(0.1 * NS, 0.1 * NS)), VDD)
    assert found["swap_after_ph_ns"] == pytest.approx(-0.205, abs=0.005)


def test_swapped_edges_keep_their_names():
    print("a slow rise and a fast fall are reported as such, with the same mean")
    found = edges_post.figures(waveforms(rise=1.4 * NS, fall=0.6 * NS), VDD)
    assert found["heater_rise_ns"] == pytest.approx(1.4, abs=0.005)
    assert found["heater_fall_ns"] == pytest.approx(0.6, abs=0.005)
    assert found["heater_ns"] == pytest.approx(1.0, abs=0.005)


def test_exponential_fall_counts_its_whole_tail():
    print("a power that decays with 0.5 ns from the pin edge falls at 0.5 ns, not at its half-power point of 0.35 ns")
    found = edges_post.figures(waveforms(fall_tau=0.5 * NS), VDD)
    assert found["heater_fall_ns"] == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("delay, skew", [(1.2 * NS, 0.2), (0.7 * NS, 0.3)])
def test_skew_is_a_distance_in_both_orders(delay, skew):
    print(f"every gate {delay / NS:g} ns after its pin against a heater at 1.0 ns: skew {skew} ns")
    found = edges_post.figures(waveforms(straight=(delay, delay), crossed=(delay, delay), direct=(delay, delay),
                                         ph_crossed=(delay, delay)), VDD)
    assert found["reference_skew_ns"] == pytest.approx(skew, abs=0.006)
    assert found["demodulator_skew_ns"] == pytest.approx(skew, abs=0.006)
    assert found["switch_skew_ns"] == pytest.approx(0.0, abs=0.003)


@pytest.mark.parametrize("early, late", [("chop", "ph"), ("ph", "chop")])
def test_switch_skew_in_both_orders(early, late):
    print(f"{early} gates at 0.2 ns and {late} gates at 0.5 ns: switch skew 0.3 ns either way")
    fast, slow = (0.2 * NS, 0.2 * NS), (0.5 * NS, 0.5 * NS)
    chop, ph = (fast, slow) if early == "chop" else (slow, fast)
    found = edges_post.figures(waveforms(straight=chop, crossed=chop, direct=ph, ph_crossed=ph), VDD)
    assert found["switch_skew_ns"] == pytest.approx(0.3, abs=0.003)


def test_reference_follows_the_chopper_not_ph():
    print("a ph driver 2 ns late moves the demodulator's skew, not the reference skew")
    late = (2.3 * NS, 2.3 * NS)
    found = edges_post.figures(waveforms(direct=late, ph_crossed=late), VDD)
    assert found["reference_skew_ns"] == pytest.approx(0.65, abs=0.006)
    assert found["demodulator_skew_ns"] == pytest.approx(1.3, abs=0.006)


def test_heater_that_never_switches_fails():
    table = waveforms()
    table["heater_v"] = np.full_like(table["time"], HEATER_V)
    with pytest.raises(ValueError, match="does not switch"):
        edges_post.figures(table, VDD)


def test_gate_that_stays_still_fails():
    table = waveforms()
    table["ph_crossed"] = np.where(table["time"] > 3e-6, VDD, 0.0)
    with pytest.raises(ValueError, match="V 0 times within"):
        edges_post.figures(table, VDD)


def test_chop_pin_off_the_heat_edge_fails():
    print("a chop pin that switches 1 ns after heat is not the same drive")
    table = waveforms()
    table["v(chop)"] = toggling(table["time"], 1 * NS, 1 * NS, first_high=False)
    with pytest.raises(ValueError, match="does not fall within"):
        edges_post.figures(table, VDD)


def test_run_without_a_falling_heat_edge_fails():
    table = waveforms()
    table["v(heat)"] = np.where(table["time"] >= EDGES[0], VDD, 0.0)
    with pytest.raises(ValueError, match="falls 0 times"):
        edges_post.figures(table, VDD)


def run_script(folder, vdd="1.2"):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "edges_post.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=120)
    return done.returncode, done.stdout


def write_table(folder, table):
    names = edges_post.COLUMNS
    rows = np.column_stack([table["time"]] + [table[name] for name in names])
    lines = [" time " + " ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")


def test_script_prints_the_figures(tmp_path):
    print("the script reads edges.txt as wrdata writes it and prints every figure")
    write_table(tmp_path, waveforms())
    code, output = run_script(tmp_path)
    assert code == 0
    printed = dict(line.split(" = ") for line in output.strip().splitlines())
    assert float(printed["reference_skew_ns"]) == pytest.approx(0.65, abs=0.006)
    assert float(printed["switch_skew_ns"]) == pytest.approx(0.10, abs=0.004)
    assert float(printed["heater_ns"]) == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("case", ["missing file", "garbled value", "missing column", "missing swap", "no supply"])
def test_script_fails_without_a_good_input(tmp_path, case):
    print(f"{case}: the script exits non-zero and prints no figure")
    table = waveforms()
    write_table(tmp_path, table)
    vdd = None if case == "no supply" else "1.2"
    if case == "missing file":
        (tmp_path / "edges.txt").unlink()
    if case == "garbled value":
        text = (tmp_path / "edges.txt").read_text().splitlines()
        text[500] = text[500].replace("e", "x", 1)
        (tmp_path / "edges.txt").write_text("\n".join(text))
    if case == "missing column":
        text = (tmp_path / "edges.txt").read_text().replace("ph_crossed", "ph_other")
        (tmp_path / "edges.txt").write_text(text)
    if case == "missing swap":
        text = (tmp_path / "edges.txt").read_text().replace("swap_b", "swap_other")
        (tmp_path / "edges.txt").write_text(text)
    code, output = run_script(tmp_path, vdd)
    assert code != 0
    assert "skew" not in output

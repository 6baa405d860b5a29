"""Gaps of the switch drivers on made-up waveforms"""

import subprocess
import sys

import numpy as np
import pytest

import gaps_post

VDD = 1.2
EDGE_S = 50e-12


def step(time, at):
    """0 before and 1 after time at, with a linear edge of EDGE_S centred on it."""
    return np.clip((time - at) / EDGE_S + 0.5, 0, 1)


def made_up(gaps_ps=(100, 60, 80, 40), delay_ps=300, second_gaps_ps=None):
    """chop and ph rise at 50 ns and fall at 150 ns, then again 200 ns later. Each gap runs from the opening
    gate's crossing to the closing gate's: chop rise, chop fall, ph rise, ph fall."""
    time = np.linspace(0, 400e-9, 400001)
    high = {name: np.zeros_like(time) for name in gaps_post.COLUMNS}
    high[gaps_post.STRAIGHT] += 1
    high[gaps_post.DEMODULATOR_CROSSED] += 1
    delay = delay_ps * 1e-12
    for start, gaps in ((50e-9, gaps_ps), (250e-9, second_gaps_ps or gaps_ps)):
        stop = start + 100e-9
        rise, fall, ph_rise, ph_fall = (gap * 1e-12 for gap in gaps)
        for name in (gaps_post.CHOP, gaps_post.PH):
            high[name] += step(time, start) - step(time, stop)
        high[gaps_post.STRAIGHT] -= step(time, start + delay) - step(time, stop + delay + fall)
        high[gaps_post.CROSSED] += step(time, start + delay + rise) - step(time, stop + delay)
        high[gaps_post.DEMODULATOR_CROSSED] -= step(time, start + delay) - step(time, stop + delay + ph_fall)
        high[gaps_post.DIRECT] += step(time, start + delay + ph_rise) - step(time, stop + delay)
    return {"time": time, **{name: VDD * value for name, value in high.items()}}


def test_known_gaps():
    print("gaps of 100, 60, 80 and 40 ps at two edges of each kind")
    found = gaps_post.figures(made_up(), VDD / 2)
    assert found["chopper_rise_ps"] == pytest.approx(100, abs=1)
    assert found["chopper_fall_ps"] == pytest.approx(60, abs=1)
    assert found["demodulator_rise_ps"] == pytest.approx(80, abs=1)
    assert found["demodulator_fall_ps"] == pytest.approx(40, abs=1)
    assert found["gap_min_ps"] == pytest.approx(40, abs=1)
    assert found["delay_max_ps"] == pytest.approx(400, abs=1)


def test_overlap_is_negative():
    print("a closing gate that crosses before the opening one gives a negative gap")
    found = gaps_post.figures(made_up(gaps_ps=(100, -30, 80, 40)), VDD / 2)
    assert found["chopper_fall_ps"] == pytest.approx(-30, abs=1)
    assert found["gap_min_ps"] == pytest.approx(-30, abs=1)


def test_smallest_edge_in_either_order():
    print("the smaller gap of two edges is kept, whichever edge comes first")
    first = gaps_post.figures(made_up(gaps_ps=(100, 60, 80, 40), second_gaps_ps=(30, 60, 80, 40)), VDD / 2)
    second = gaps_post.figures(made_up(gaps_ps=(30, 60, 80, 40), second_gaps_ps=(100, 60, 80, 40)), VDD / 2)
    assert first["chopper_rise_ps"] == pytest.approx(30, abs=1)
    assert second["chopper_rise_ps"] == pytest.approx(30, abs=1)


def test_gate_that_never_switches_fails():
    print("a gate that stays put is an error, not a gap")
    table = made_up()
    table[gaps_post.CROSSED] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="does not switch"):
        gaps_post.figures(table, VDD / 2)


def test_input_without_edges_fails():
    print("an input that never toggles is an error")
    table = made_up()
    table[gaps_post.PH] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="no rising edge"):
        gaps_post.figures(table, VDD / 2)


def write(folder, table):
    names = gaps_post.COLUMNS
    lines = ["time " + " ".join(names)]
    for i in range(0, len(table["time"]), 10):
        lines.append(" ".join("%.9e" % table[name][i] for name in ["time", *names]))
    (folder / "gaps.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(gaps_post.__file__)], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    print("the script reads gaps.txt and prints name = number")
    write(tmp_path, made_up())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(printed["gap_min_ps"]) == pytest.approx(40, abs=2)


def test_missing_file_fails(tmp_path):
    print("no gaps.txt: the script fails")
    assert run(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    print("a row that is not numbers: the script fails")
    write(tmp_path, made_up())
    text = (tmp_path / "gaps.txt").read_text().split("\n")
    text[5] = "garbled row"
    (tmp_path / "gaps.txt").write_text("\n".join(text))
    assert run(tmp_path).returncode != 0

"""Edges of the control drive on made-up waveforms"""

import numpy as np
import pytest

import drive_post
import waveform

VDD = 1.2
TIME = np.linspace(0, 12e-9, 24001)


def step(rise_ps, fall_ps, up=1e-9, down=6e-9):
    """A pulse with linear 0-100% edges, so that its 10-90% edges are 0.8 of the given times."""
    rise, fall = rise_ps * 1e-12 / 0.8, fall_ps * 1e-12 / 0.8
    return np.interp(TIME, [0, up, up + rise, down, down + fall, TIME[-1]], [0, 0, VDD, VDD, 0, 0])


def table(**edges):
    made = {"time": TIME}
    for name in ("buffer_light", "drive_light", "buffer_heavy", "drive_heavy"):
        made[f"v({name})"] = step(*edges.get(name, (100, 80)))
    return made


def test_known_edges():
    print("edges of 100 and 80 ps read back as 100 and 80 ps, and equal edges give no error")
    found = drive_post.figures(table(), VDD)
    assert found["buffer_light_rise_ps"] == pytest.approx(100, rel=1e-3)
    assert found["drive_heavy_fall_ps"] == pytest.approx(80, rel=1e-3)
    assert found["edge_error"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("drive, error", [((120, 80), 0.2), ((50, 80), 0.5), ((100, 40), 0.5), ((100, 100), 0.25)])
def test_error_of_one_edge(drive, error):
    print(f"a stand-in with edges {drive} ps against the buffer's 100 and 80 ps is off by {error}")
    assert drive_post.figures(table(drive_heavy=drive), VDD)["edge_error"] == pytest.approx(error, rel=1e-3)


@pytest.mark.parametrize("order", [("drive_light", "drive_heavy"), ("drive_heavy", "drive_light")])
def test_worst_of_both_loads(order):
    print(f"errors of 0.1 and 0.3 at the two loads, in the order {order}: the worst is 0.3")
    edges = {order[0]: (110, 80), order[1]: (70, 80)}
    assert drive_post.figures(table(**edges), VDD)["edge_error"] == pytest.approx(0.3, rel=1e-3)


def test_rise_and_fall_are_not_swapped():
    print("a buffer that rises in 100 ps and falls in 50 ps")
    found = drive_post.figures(table(buffer_light=(100, 50)), VDD)
    assert found["buffer_light_rise_ps"] == pytest.approx(100, rel=1e-3)
    assert found["buffer_light_fall_ps"] == pytest.approx(50, rel=1e-3)


def test_a_second_edge_fails():
    made = table()
    made["v(drive_light)"] = np.maximum(made["v(drive_light)"], step(100, 80, up=8e-9, down=10e-9))
    with pytest.raises(ValueError, match="crosses"):
        drive_post.figures(made, VDD)


def test_a_flat_output_fails():
    made = table()
    made["v(buffer_heavy)"] = np.zeros_like(TIME)
    with pytest.raises(ValueError, match="crosses"):
        drive_post.figures(made, VDD)


def test_missing_column_fails(tmp_path):
    made = table()
    names = [name for name in drive_post.COLUMNS if name != "v(drive_heavy)"]
    rows = np.column_stack([made["time"]] + [made[name] for name in names])
    (tmp_path / "drive.txt").write_text(" ".join(["time", *names]) + "\n"
                                        + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))
    with pytest.raises(ValueError, match="lacks"):
        waveform.read_table(tmp_path / "drive.txt", drive_post.COLUMNS)


def test_script_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert drive_post.main() == 1

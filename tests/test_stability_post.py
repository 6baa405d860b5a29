"""Loop gains and margins on made-up AC runs"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import stability_post
from noise_cases import plot_text

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "stability_post.py"
SWEEP = 100 * 10 ** (np.arange(0, 7 * 40 + 1) / 40)
LOW_SWEEP = 0.01 * 10 ** (np.arange(0, 2 * 5 + 1) / 5)

# half circuit of the integrator: an amplifier of 1 mS with a pole at 100 MHz drives port a
# (output conductance for 70 dB of gain, 5 pF), port b holds 10 uS and 0.5 pF, and the branch
# between them is 20 pF with 10 MOhm, a third of the output conductance
DC_GAIN_DB = 70.0


def amplifier(s, second_pole_hz=100e6):
    return 1e-3 / (1 + s / (2 * math.pi * second_pole_hz))


def port_admittances(s, dominant_hz=None):
    output = 1e-3 / 10 ** (DC_GAIN_DB / 20) + s * 5e-12
    if dominant_hz is not None:
        output = 1e-3 / 10 ** (DC_GAIN_DB / 20) * (1 + s / (2 * math.pi * dominant_hz))
    return output, 10e-6 + s * 0.5e-12, 1e-7 + s * 20e-12


def integrator_responses(frequencies, dominant_hz=None):
    """Node voltages of the two differential runs, with some common mode on every node."""
    runs = ({}, {})
    for f in frequencies:
        s = 2j * math.pi * f
        y_a, y_b, branch = port_admittances(s, dominant_hz)
        admittance = np.array([[y_a + branch, amplifier(s) - branch], [-branch, y_b + branch]])
        impedance = np.linalg.inv(admittance)
        for run, column in zip(runs, (0, 1)):
            v_a, v_b = impedance[:, column]
            common = 0.3 * (v_a + v_b) + 1e-3
            for name, value in (("v(outp)", common + v_a), ("v(outn)", common - v_a),
                                ("v(vgp)", common + v_b), ("v(vgn)", common - v_b)):
                run.setdefault(name, []).append(value)
    return runs


def integrator_return_ratio(f):
    """Return ratio at the amplifier's controlled current: solve the passive network for the input that
    the amplifier's own current brings back."""
    s = 2j * math.pi * f
    y_a, y_b, branch = port_admittances(s)
    passive = np.array([[y_a + branch, -branch], [-branch, y_b + branch]])
    returned = np.linalg.solve(passive, np.array([-amplifier(s), 0]))[1]
    return -returned


def expected_integrator_margin():
    low, high = 1e6, 1e9
    crossing = brentq(lambda lf: abs(integrator_return_ratio(10 ** lf)) - 1, math.log10(low), math.log10(high))
    return 180 + math.degrees(np.angle(integrator_return_ratio(10 ** crossing))), 10 ** crossing


def piecewise(points, frequency):
    lf, value = zip(*points)
    return np.interp(np.log10(frequency), lf, value)


# a loop gain that crosses 0 dB three times: falling at 10^4.32, rising at 10^5.4, falling at 10^6.175 Hz
MAGNITUDE_DB = [(2.0, 40), (4.9, -10), (5.9, 10), (7.0, -30), (9.0, -80)]


def phase_steps(first, second, third):
    return [(2.0, first), (4.6, first), (5.0, second), (5.8, second), (6.0, third), (9.0, third)]


def shaped_loop(phases, frequencies=SWEEP):
    return 10 ** (piecewise(MAGNITUDE_DB, frequencies) / 20) * np.exp(1j * np.radians(piecewise(phases, frequencies)))


def common_mode_responses(loop_gain, y_nodes, x_node):
    """Two runs whose impedances give loop_gain: Zxx = Zyy = Zyx = 1 and Zxy = -T, with a differential
    part on the y nodes that the common mode must drop."""
    drive_y = {y_nodes[0]: 2 + 0.2 * loop_gain, y_nodes[1]: 2 - 0.2 * loop_gain, x_node: -2 * loop_gain}
    drive_x = {y_nodes[0]: 1.3 + 0 * loop_gain, y_nodes[1]: 0.7 + 0 * loop_gain, x_node: 1 + 0 * loop_gain}
    return drive_y, drive_x


def write_run(path, frequencies, columns):
    names = ["frequency", *columns]
    rows = [[complex(f), *(complex(columns[name][i]) for name in columns)] for i, f in enumerate(frequencies)]
    path.write_text(plot_text("* stability case", names, ["frequency"] + ["voltage"] * len(columns), rows, True))


def write_case(folder, margins=None, dominant_hz=None):
    """Every raw file of the stability bench. margins maps a common-mode loop to its three phase steps."""
    folder.mkdir(parents=True, exist_ok=True)
    margins = margins or {}
    output, vg = integrator_responses(SWEEP)
    write_run(folder / "stability_output_dm.raw", SWEEP, output)
    write_run(folder / "stability_input_dm.raw", SWEEP, vg)
    output, vg = integrator_responses(LOW_SWEEP, dominant_hz)
    write_run(folder / "stability_output_dm_dc.raw", LOW_SWEEP, output)
    write_run(folder / "stability_input_dm_dc.raw", LOW_SWEEP, vg)
    for name, y_file, x_file, y_nodes, x_node in stability_post.COMMON_MODE_LOOPS:
        loop_gain = shaped_loop(phase_steps(*margins.get(name, (-90, -95, -100))))
        drive_y, drive_x = common_mode_responses(loop_gain, y_nodes, x_node)
        write_run(folder / f"{y_file}.raw", SWEEP, drive_y)
        write_run(folder / f"{x_file}.raw", SWEEP, drive_x)
    return folder


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=120,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, cwd=ROOT)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = write_case(tmp_path_factory.mktemp("stability") / "plain")
    return folder, run(folder)


def test_integrator_margin_against_the_return_ratio(plain):
    margin, unity = expected_integrator_margin()
    print(f"the two-port algebra against the return ratio at the amplifier: {margin:.2f} deg at {unity / 1e6:.2f} MHz")
    code, figures, _ = plain[1]
    assert code == 0
    assert figures["integrator_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["integrator_ugf_hz"] == pytest.approx(unity, rel=0.01)


def test_integrator_dc_gain(plain):
    print("an amplifier of 1 mS into its output conductance alone: 70 dB, the capacitor branch taken out")
    code, figures, _ = plain[1]
    assert code == 0
    assert figures["integrator_dc_gain_db"] == pytest.approx(DC_GAIN_DB, abs=0.01)


def test_dc_gain_that_still_falls_fails(tmp_path):
    print("a gain whose pole lies at 0.01 Hz is not flat at the bottom of the run, and fails")
    code, figures, output = run(write_case(tmp_path / "case", dominant_hz=0.01))
    assert code != 0 and "integrator_dc_gain_db" not in figures
    assert "not flat" in output


def test_common_mode_margins_and_unity(plain):
    print("three loops with margins of 90, 85 and 80 deg at their three crossings read 80 deg each")
    code, figures, _ = plain[1]
    assert code == 0
    for name in ("integrator_output_cm", "integrator_first_stage_cm", "transconductor_cm"):
        assert figures[f"{name}_deg"] == pytest.approx(80, abs=0.01)
        assert figures[f"{name}_ugf_hz"] == pytest.approx(10 ** 4.32, rel=1e-3)


@pytest.mark.parametrize("phases, smallest", [((-135, -100, -90), 45), ((-90, -100, -135), 45), ((-100, -150, -90), 30)],
                         ids=["first", "last", "rising"])
def test_smallest_margin_over_every_crossing(tmp_path, phases, smallest):
    margins = [180 + phase for phase in phases]
    print(f"crossings with margins {margins}: the loop reads {smallest} deg")
    code, figures, _ = run(write_case(tmp_path / "case", {"transconductor_cm": phases}))
    assert code == 0
    assert figures["transconductor_cm_deg"] == pytest.approx(smallest, abs=0.01)


@pytest.mark.parametrize("output_phases, first_stage_phases", [((-135, -95, -90), (-90, -95, -120)),
                                                               ((-90, -95, -120), (-135, -95, -90))])
def test_weaker_integrator_common_mode_loop(tmp_path, output_phases, first_stage_phases):
    print("the output loop at 45 deg and the first-stage loop at 60, then the other way round: 45 deg")
    margins = {"integrator_output_cm": output_phases, "integrator_first_stage_cm": first_stage_phases}
    code, figures, _ = run(write_case(tmp_path / "case", margins))
    assert code == 0
    assert sorted([figures["integrator_output_cm_deg"], figures["integrator_first_stage_cm_deg"]]) == pytest.approx([45, 60], abs=0.01)
    assert figures["integrator_cm_deg"] == pytest.approx(45, abs=0.01)


def test_loop_without_a_crossing_fails(tmp_path):
    print("a loop gain that stays above 0 dB fails the run")
    folder = write_case(tmp_path / "case")
    loop_gain = 10 * np.exp(-1j * np.radians(90)) * np.ones(len(SWEEP))
    drive_y, drive_x = common_mode_responses(loop_gain, ("v(core_op)", "v(core_on)"), "v(transconductor_cmfb)")
    write_run(folder / "stability_transconductor_cm.raw", SWEEP, drive_y)
    code, figures, output = run(folder)
    assert code != 0 and not figures
    assert "never crosses" in output


def test_runs_on_different_sweeps_fail(tmp_path):
    folder = write_case(tmp_path / "case")
    output, _ = integrator_responses(SWEEP * 1.01)
    write_run(folder / "stability_output_dm.raw", SWEEP * 1.01, output)
    code, figures, _ = run(folder)
    assert code != 0 and not figures


@pytest.mark.parametrize("file", ["stability_output_dm", "stability_input_dm_dc", "stability_first_stage_cm_control"])
def test_missing_file_fails(tmp_path, file):
    print(f"without {file}.raw the script exits non-zero and prints no figure")
    folder = write_case(tmp_path / "case")
    (folder / f"{file}.raw").unlink()
    code, figures, _ = run(folder)
    assert code != 0 and not figures


@pytest.mark.parametrize("file, old, new", [("stability_input_dm", "v(vgn)", "v(vg)"),
                                            ("stability_output_cm", "e+00,", "e+0O,"),
                                            ("stability_transconductor_cm_control", "No. Points: 281", "No. Points: 282")])
def test_garbled_file_fails(tmp_path, file, old, new):
    print(f"{file}.raw with {old!r} turned into {new!r} fails")
    folder = write_case(tmp_path / "case")
    text = (folder / f"{file}.raw").read_text()
    assert old in text
    (folder / f"{file}.raw").write_text(text.replace(old, new, 1))
    code, figures, _ = run(folder)
    assert code != 0 and not figures

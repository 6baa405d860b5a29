"""The real-number model in Icarus against its own law"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_bench
import model_params

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "model_tb.vvp"
    print("compiling the model and the controller")
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, model_bench.SOURCES)], check=True)
    return vvp


def run(vvp, *arguments):
    return subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)


@pytest.mark.parametrize("temp", [-40, 25, 125])
def test_noiseless_mean_follows_the_steps(testbench, tmp_path, temp):
    print(f"2000 noiseless periods at {temp} C against the mean of the model's own steps")
    values = dict(model_params.DEFAULTS, noise_readout=0, noise_thermopile=0, gm1_lag_deg=0.09, gm3_lag_deg=0.27,
                  gm5_lag_deg=0.45, gm7_lag_deg=0.63, extra_lag_deg=0.05, iref_nominal_a=10e-6 * (temp + 273.15) / 300)
    params = tmp_path / "quiet.params"
    model_params.write_params(params, values, "test")
    result = run(testbench, f"+model_params={params}", "+periods=2000", f"+temperature={temp}")
    assert result.returncode == 0, result.stdout + result.stderr
    ones, periods = model_bench.parse_model_log(result.stdout)
    step0, step1 = model_params.model_steps(values, temp, 1.2)
    assert ones / periods == pytest.approx(step0 / (step0 - step1), abs=2 / periods)


def test_noise_depends_on_the_seed_alone(testbench, tmp_path):
    print("the same seed gives the same bitstream, another seed another one")
    streams = []
    for name, seed in (("first", 5), ("again", 5), ("other", 6)):
        bits = tmp_path / f"{name}.txt"
        result = run(testbench, "+periods=300", f"+noise_seed={seed}", f"+bits={bits}")
        assert result.returncode == 0
        streams.append(bits.read_text().strip())
    assert len(streams[0]) == 300
    assert streams[0] == streams[1] != streams[2]


@pytest.mark.parametrize("text", ["nokit 1\n", "c_int_f\n", "c_int_f 2e-11 3\n", "c_int_f abc\n"])
def test_bad_parameter_file_is_fatal(testbench, tmp_path, text):
    print(f"the model refuses {text.strip()!r}")
    params = tmp_path / "bad.params"
    params.write_text("# comment\n\n" + text)
    result = run(testbench, f"+model_params={params}", "+periods=4")
    assert result.returncode != 0
    assert re.search(r"FATAL", result.stdout + result.stderr)


def test_missing_parameter_file_is_fatal(testbench, tmp_path):
    result = run(testbench, f"+model_params={tmp_path / 'none.params'}", "+periods=4")
    assert result.returncode != 0


def test_parse_model_log():
    print("a log with its result reads, one without or with a fatal does not")
    assert model_bench.parse_model_log("periods = 64\nones = 33\nbitstream_mean = 0.515625\n") == (33, 64)
    for text in ("periods = 64\n", "FATAL: x\nperiods = 64\nones = 3\n", "periods = 64\nones = 65\n"):
        with pytest.raises(model_bench.RunError):
            model_bench.parse_model_log(text)


def test_figure_refuses_nan(capsys):
    print("a figure that is not a number fails the bench")
    model_bench.figure("agreement", 0.015625)
    assert "agreement = 0.015625" in capsys.readouterr().out
    with pytest.raises(ValueError):
        model_bench.figure("agreement", float("nan"))


def test_strobe_voltages_follow_the_decisions(testbench, tmp_path):
    print("64 noiseless periods write 64 strobe voltages, and each decision is one where outp - outn is negative")
    params = tmp_path / "quiet.params"
    model_params.write_params(params, dict(model_params.DEFAULTS, noise_readout=0, noise_thermopile=0), "test")
    bits, volts = tmp_path / "bits.txt", tmp_path / "volts.txt"
    result = run(testbench, f"+model_params={params}", "+periods=64", f"+bits={bits}", f"+strobe_volts={volts}")
    assert result.returncode == 0, result.stdout + result.stderr
    strobe_volts = model_bench.read_strobe_volts(volts, 64)
    decisions = model_bench.read_model_bits(bits, 64)
    assert np.all(decisions == (strobe_volts < 0))
    assert 0.01 < np.max(np.abs(strobe_volts)) < 0.8


@pytest.mark.parametrize("low, high, expected", [
    (-0.05e-3, 0.05e-3, ["comparator_offset_low_mv = -0.050", "comparator_offset_high_mv = 0.050",
                         "comparator_offset_bound_mv = 0.050"]),
    (-0.02e-3, 0.08e-3, ["comparator_offset_bound_mv = 0.080"]),
    (0.35e-3, 0.45e-3, ["comparator_offset_mv = 0.400", "comparator_offset_resolution_mv = 0.050"]),
    (-0.75e-3, -0.65e-3, ["comparator_offset_mv = -0.700", "comparator_offset_resolution_mv = 0.050"]),
])
def test_comparator_lines(low, high, expected):
    print(f"a sweep step from {low * 1e3:.2f} to {high * 1e3:.2f} mV")
    lines = model_bench.comparator_lines(low, high)
    for line in expected:
        assert line in lines
    bounded = low <= 0 <= high
    assert any(line.startswith("comparator_offset_bound_mv") for line in lines) == bounded
    assert any(line.startswith("comparator_offset_mv") for line in lines) != bounded


@pytest.mark.parametrize("low, high", [(0.1e-3, 0.1e-3), (0.2e-3, 0.1e-3), (float("nan"), 0.1e-3)])
def test_comparator_lines_refuse_a_step_that_is_not_one(low, high):
    with pytest.raises(ValueError):
        model_bench.comparator_lines(low, high)


def test_read_strobe_volts(tmp_path):
    path = tmp_path / "volts.txt"
    path.write_text("1.5e-02\n-2.5e-02\n3.0e-03\n")
    assert model_bench.read_strobe_volts(path, 3) == pytest.approx([0.015, -0.025, 0.003])


@pytest.mark.parametrize("text", ["1.5e-02\n-2.5e-02\n", "1.5e-02\nvolts\n3.0e-03\n", "1.5e-02\nnan\n3.0e-03\n", ""])
def test_read_strobe_volts_refuses_a_short_or_garbled_file(tmp_path, text):
    path = tmp_path / "volts.txt"
    path.write_text(text)
    with pytest.raises(model_bench.RunError):
        model_bench.read_strobe_volts(path, 3)


def test_read_strobe_volts_missing_file_fails(tmp_path):
    with pytest.raises(model_bench.RunError):
        model_bench.read_strobe_volts(tmp_path / "none.txt", 3)


@pytest.mark.parametrize("first, second", [([0.010, 0.020, -0.030], [0.010, 0.025, -0.018]),
                                           ([0.010, 0.025, -0.018], [0.010, 0.020, -0.030])])
def test_strobe_difference_in_both_orders(first, second):
    print("the third strobe differs by 12 mV, the second by 5 mV")
    difference, strobe = model_bench.strobe_difference(np.array(first), np.array(second))
    assert difference == pytest.approx(0.012, abs=1e-9)
    assert strobe == 3


def test_strobe_difference_refuses_unequal_runs():
    with pytest.raises(model_bench.RunError):
        model_bench.strobe_difference(np.zeros(64), np.zeros(63))


def test_read_model_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n")
    assert list(model_bench.read_model_bits(path, 4)) == [False, True, True, False]
    for text in ("011\n", "0120\n", ""):
        path.write_text(text)
        with pytest.raises(model_bench.RunError):
            model_bench.read_model_bits(path, 4)


def test_decisions_note():
    print("decisions that part at strobe 3, with 2 mV between the voltages before it")
    model_volts, transistor_volts = np.array([0.040, -0.030, 0.001, 0.2]), np.array([0.042, -0.031, -0.001, 0.1])
    note = model_bench.decisions_note(model_volts < 0, transistor_volts < 0, model_volts, transistor_volts)
    assert note == ("the decisions differ at 1 strobe, and before the first of them (strobe 3) the strobe voltages "
                    "differ by at most 2.00 mV")
    assert model_bench.decisions_note(model_volts < 0, model_volts < 0, model_volts, model_volts) == \
        "the decisions agree at every strobe"
    assert model_bench.decisions_note([True, False], [False, False], model_volts[:2], transistor_volts[:2]).endswith(
        "the first among them")

"""The real-number model in Icarus against its own law"""

import re
import subprocess
from pathlib import Path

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

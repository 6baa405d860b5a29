"""Bench sensor's start-up in the charge bench's schedule"""

import shutil
import subprocess
from pathlib import Path

import pytest

import analytic
import charge_post
import model_params
import waveform

ROOT = Path(__file__).resolve().parents[1]
SLOT = 1 / 3.68e6
PERIOD = 32 * SLOT

# The charge bench lets the sensor's heat in at slot 8 of a heater period g and takes phi0 in the period
# that starts at slot 4 of heater period g + 3 and phi1 in the next. Here g is heater period 2 of a run whose
# ideal heater switches from t = 0.
GATE_PERIOD = 2
PHI0_PERIOD = GATE_PERIOD + 3
STEADY_PERIOD = 22
RUN_PERIODS = 25
BOUND = 0.00004


def sensor_run(folder, temp, gate_slot=8):
    """Thermopile voltage of the gated sensor alone, held at the heater's mean power until the gate."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    gate = (GATE_PERIOD * 32 + gate_slot) * SLOT
    deck = folder / f"sensor_{temp}.spice"
    deck.write_text(f"""* gated sensor start-up
.include {ROOT / "benches" / "etf.spice"}
vheat hin 0 pulse(0 1.2 0 1n 1n {16 * SLOT - 1e-9} {PERIOD})
vgate gate 0 pwl(0 0 {gate} 0 {gate + 1e-9} 1)
xetf hin 0 etfp etfn mid 0 gate etf_gated noisy=0 power=2.5m
vmid mid 0 0.4
.options temp={temp}
.tran 5n {RUN_PERIODS * PERIOD} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
let thermopile = v(etfp) - v(etfn)
wrdata sensor_{temp}.txt thermopile
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return waveform.read_table(folder / f"sensor_{temp}.txt", ["thermopile"])


def mean(table, period):
    q0 = model_params.demodulated(table["time"], table["thermopile"], period, 0)
    q1 = model_params.demodulated(table["time"], table["thermopile"], period + 1, 1)
    return q0 / (q0 - q1)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sensor")
    return {temp: sensor_run(folder, temp) for temp in (-40, 25, 125)}


@pytest.mark.parametrize("temp", [-40, 25, 125])
def test_references_are_taken_in_the_steady_state(runs, temp):
    table = runs[temp]
    steady = mean(table, STEADY_PERIOD)
    taken = mean(table, PHI0_PERIOD)
    own = (steady - analytic.bitstream_mean(temp)) / analytic.mean_slope_per_deg(temp) * 1000
    print(f"{temp} C: mean {taken:.6f} where the bench takes it, {steady:.6f} steady, "
          f"the sensor alone {own:.1f} mdeg from the law")
    assert abs(taken - steady) < BOUND


def test_one_period_earlier_misses_at_125_c(runs):
    print("the schedule's margin: a period earlier, the start-up still shows at 125 C")
    table = runs[125]
    assert abs(mean(table, PHI0_PERIOD - 1) - mean(table, STEADY_PERIOD)) > BOUND


def test_schedule_is_the_bench_s():
    print("the bench lets the heat in at slot 8, six periods after the release, and takes phi0 in period 10")
    deck = (ROOT / "benches" / "charge.spice").read_text()
    assert ".param t_sensor={t_release+6*period+3*clk_period}\n" in deck
    assert charge_post.PHI0_PERIODS == (10,) and charge_post.PHI1_PERIODS == (11,)

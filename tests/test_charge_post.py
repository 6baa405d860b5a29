"""Figures of the charge bench on made-up waveforms"""

import math

import numpy as np
import pytest

import charge_post
import waveform

SLOT = 1 / 3.68e6
PERIOD = 32 * SLOT
VDD = 1.2

# The bench's periods after the release, as the deck's comment lists them
LAYOUT = {1: "recovery", 2: "offset_off", 3: "offset_off", 4: "heater_start", 5: "offset", 6: "offset",
          7: "settle", 8: "settle", 9: "settle", 10: "phi0", 11: "phi1"}
PERIODS = max(LAYOUT)

# Steps of the periods that no figure may use, each unlike any other
UNUSED = {1: 0.0311, 4: 0.0173, 7: 0.0519, 8: -0.0437, 9: 0.0623}

# Analytic means and their slopes per degree, worked out once from the law
MEAN_25C, SLOPE_25C = 0.508446, 0.0220823
MEAN_125C, SLOPE_125C = 0.804847, 0.0238470
FLAT_LAW = (0.0, 0.0, 0.0)


def made_up_run(step0, step1, offset=0.0, swing=0.0, offset_off=0.0, swing_off=0.0, points_per_slot=8,
                periods=PERIODS):
    """A table as the deck writes it. int_rst falls at the start of slot 5 of the second heater period, cmp_clk
    is high in slot 4, int_chop toggles at every slot 5 after the release (high in period 2), and the differential
    output ramps by the step of each period. A reference period steps by its reference plus the offset with the
    heater running; an offset period by its pair's offset; int_chop high adds the swing and low takes it away."""
    total = periods + 3
    time = np.linspace(0, total * PERIOD, total * 32 * points_per_slot + 1)
    slot = np.floor(time / SLOT + 1e-9).astype(int)
    release = PERIOD + 5 * SLOT
    cmp_clk = np.where(slot % 32 == 4, VDD, 0.0)
    int_rst = np.where(time < release, VDD, 0.0)
    index = np.floor((time - release) / PERIOD).astype(int)
    int_chop = np.where((time >= release) & (index % 2 == 1), VDD, 0.0)

    # the step of each period after the release, counted from 1
    steps = np.zeros(periods + 2)
    for k in range(1, periods + 2):
        sign = 1 if k % 2 == 0 else -1
        kind = LAYOUT.get(k, "after")
        if kind == "offset_off":
            steps[k] = offset_off + sign * swing_off
        elif kind == "offset":
            steps[k] = offset + sign * swing
        elif kind in ("phi0", "phi1"):
            steps[k] = (step0 if kind == "phi0" else step1) + offset + sign * swing
        else:
            steps[k] = UNUSED.get(k, 0.0)

    # ramp in slots 10 to 26 of each period, away from the strobe, as the reference does
    level = np.zeros_like(time)
    after = time >= release
    k = index[after] + 1
    fraction = (time[after] - release) / PERIOD - index[after]
    ramp = np.clip((fraction - 5 / 32) * 2, 0, 1)
    cumulative = np.cumsum(steps)
    level[after] = cumulative[k - 1] + ramp * steps[np.minimum(k, periods + 1)]
    return {"time": time, "v(cmp_clk)": cmp_clk, "v(int_rst)": int_rst, "v(int_chop)": int_chop,
            "v(xdut.outp)": 0.6 + level / 2, "v(xdut.outn)": 0.6 - level / 2}


def figures(run, temp=25.0, law=FLAT_LAW):
    return charge_post.figures(run, VDD / 2, temp, law)


def test_known_charges():
    print("steps of -40 and +60 mV give mu = 0.4")
    found = figures(made_up_run(-0.040, 0.060))
    assert found["step0_mv"] == pytest.approx(-40, abs=0.05)
    assert found["step1_mv"] == pytest.approx(60, abs=0.05)
    assert found["charge_mu"] == pytest.approx(0.4, abs=0.0005)
    assert found["offset_shift"] == pytest.approx(0.0, abs=1e-5)
    assert found["offset_shift_off"] == pytest.approx(0.0, abs=1e-5)


def test_references_swapped_give_the_other_side():
    print("steps of +60 and -40 mV give mu = 0.6")
    found = figures(made_up_run(0.060, -0.040))
    assert found["charge_mu"] == pytest.approx(0.6, abs=0.0005)


def test_offset_with_the_heater_running_counts_against_the_step_per_count():
    print("a 2 mV offset with the heater running and 0.5 mV with it off, against 100 mV per count")
    found = figures(made_up_run(-0.040, 0.060, offset=0.002, offset_off=0.0005))
    assert found["offset_step_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["offset_step_off_mv"] == pytest.approx(0.5, abs=0.01)
    assert found["offset_shift"] == pytest.approx(0.02, abs=1e-4)
    assert found["offset_shift_off"] == pytest.approx(0.005, abs=1e-4)
    print("the references lose the running offset, not the other")
    assert found["step0_mv"] == pytest.approx(-40, abs=0.05)
    assert found["charge_mu"] == pytest.approx(0.4, abs=0.0005)


def test_offsets_in_the_other_order():
    print("0.5 mV with the heater running and 2 mV with it off")
    found = figures(made_up_run(-0.040, 0.060, offset=0.0005, offset_off=0.002))
    assert found["offset_shift"] == pytest.approx(0.005, abs=1e-4)
    assert found["offset_shift_off"] == pytest.approx(0.02, abs=1e-4)
    assert found["charge_mu"] == pytest.approx(0.4, abs=0.0005)


def test_negative_offset_reads_as_its_size():
    found = figures(made_up_run(-0.040, 0.060, offset=-0.004, offset_off=-0.001))
    assert found["offset_step_mv"] == pytest.approx(-4.0, abs=0.01)
    assert found["offset_shift"] == pytest.approx(0.04, abs=1e-4)
    assert found["offset_shift_off"] == pytest.approx(0.01, abs=1e-4)


def test_chopped_offset_cancels_and_is_reported():
    print("a 3 mV chopped offset with the heater running, 1 mV with it off, cancels in every pair")
    found = figures(made_up_run(-0.040, 0.060, swing=0.003, swing_off=0.001))
    assert found["offset_shift"] == pytest.approx(0.0, abs=1e-5)
    assert found["offset_shift_off"] == pytest.approx(0.0, abs=1e-5)
    assert found["chopped_offset"] == pytest.approx(0.03, abs=1e-4)
    print("each reference loses the swing of its own int_chop state")
    assert found["step0_mv"] == pytest.approx(-40, abs=0.05)
    assert found["step1_mv"] == pytest.approx(60, abs=0.05)
    assert found["charge_mu"] == pytest.approx(0.4, abs=0.0005)


def steps_for_mean(mean, per_count=0.150):
    return -mean * per_count, (1 - mean) * per_count


@pytest.mark.parametrize("temp, mean, slope, mdeg", [(25.0, MEAN_25C, SLOPE_25C, 100.0),
                                                     (25.0, MEAN_25C, SLOPE_25C, -60.0),
                                                     (125.0, MEAN_125C, SLOPE_125C, 50.0)])
def test_readout_phase_of_a_known_mean(temp, mean, slope, mdeg):
    print(f"a mean {mdeg / 1000 * slope:+.6f} from the analytic one at {temp:g} C is {mdeg:+g} mdeg")
    step0, step1 = steps_for_mean(mean + mdeg / 1000 * slope)
    found = figures(made_up_run(step0, step1, offset=0.001, swing=0.002), temp=temp)
    assert found["readout_phase_mdeg"] == pytest.approx(mdeg, abs=0.5)


@pytest.mark.parametrize("law, deviation", [((60.0, 0.4, 0.0), 30.0), ((110.0, 0.8, 0.0), 30.0),
                                            ((100.0, 0.0, 0.0), 0.0), ((80.0, -0.2, 0.016), 15.0)])
def test_deviation_from_the_law_either_side(law, deviation):
    print(f"100 mdeg at 25 C against the law {law}")
    step0, step1 = steps_for_mean(MEAN_25C + 0.1 * SLOPE_25C)
    found = figures(made_up_run(step0, step1), law=law)
    assert found["readout_phase_deviation_mdeg"] == pytest.approx(deviation, abs=0.5)


def test_run_without_release_fails():
    table = made_up_run(-0.040, 0.060)
    table["v(int_rst)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError):
        figures(table)


def test_int_rst_falling_twice_fails():
    table = made_up_run(-0.040, 0.060)
    table["v(int_rst)"][(table["time"] > 5 * PERIOD) & (table["time"] < 5 * PERIOD + 3 * SLOT)] = VDD
    with pytest.raises(ValueError):
        figures(table)


def test_short_run_fails():
    table = made_up_run(-0.040, 0.060, periods=PERIODS - 2)
    with pytest.raises(ValueError):
        figures(table)


def test_missing_strobe_fails():
    table = made_up_run(-0.040, 0.060)
    table["v(cmp_clk)"][(table["time"] > 7 * PERIOD) & (table["time"] < 8 * PERIOD)] = 0.0
    with pytest.raises(ValueError):
        figures(table)


def test_int_chop_that_never_toggles_fails():
    table = made_up_run(-0.040, 0.060)
    table["v(int_chop)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        figures(table)


def test_equal_references_fail():
    with pytest.raises(ValueError):
        figures(made_up_run(0.050, 0.050))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "charge.txt"
    path.write_text("time v(cmp_clk) v(int_rst) v(int_chop) v(xdut.outp)\n0 0 0 0 0\n1e-6 1 1 1 1\n")
    with pytest.raises(ValueError):
        waveform.read_table(path, charge_post.COLUMNS)


def test_law_reads_its_coefficients(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text("# made up\nc0 80.5\nc1 -0.25  # per C\nc2 1e-3\n")
    law = charge_post.read_law(path)
    assert law == (80.5, -0.25, 1e-3)
    print("P(40) = 80.5 - 10 + 1.6")
    assert charge_post.law_mdeg(law, 40.0) == pytest.approx(72.1, abs=1e-9)
    assert charge_post.law_mdeg(law, -40.0) == pytest.approx(92.1, abs=1e-9)


@pytest.mark.parametrize("text", ["c0 1\nc1 2\n", "c0 1\nc1 2\nc2 x\n", "c0 1\nc1 2\nc2 3\nc2 3\n",
                                  "c0 1\nc1 2\nc3 3\n", "c0 1 2\nc1 2\nc2 3\n", "c0 nan\nc1 2\nc2 3\n", ""])
def test_garbled_law_fails(tmp_path, text):
    path = tmp_path / "law.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        charge_post.read_law(path)


def test_missing_law_fails(tmp_path):
    with pytest.raises(ValueError):
        charge_post.read_law(tmp_path / "law.txt")


def test_committed_law_reads():
    law = charge_post.read_law()
    assert all(math.isfinite(value) for value in law)

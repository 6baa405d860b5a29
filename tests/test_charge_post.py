"""Figures of the charge bench on made-up waveforms"""

import numpy as np
import pytest

import charge_post
import waveform

SLOT = 1 / 3.68e6
PERIOD = 32 * SLOT
VDD = 1.2
PERIODS = max(charge_post.OFFSET_PERIODS + charge_post.PHI0_PERIODS + charge_post.PHI1_PERIODS)


def made_up_run(step0, step1, offset, swing, points_per_slot=8, periods=PERIODS, first=0.0):
    """A table as the deck writes it. int_rst falls at the end of slot 4 of the second period, cmp_clk is high in slot 4,
    int_chop toggles at every slot 5 after the release, and the differential output ramps by the step of each
    period: the reference's step plus the offset, plus or minus the chopped swing."""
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
        chop_sign = 1 if k % 2 == 0 else -1
        if k in charge_post.PHI0_PERIODS:
            base = step0
        elif k in charge_post.PHI1_PERIODS:
            base = step1
        else:
            base = 0.0
        steps[k] = base + offset + chop_sign * swing
    steps[1] += first

    # ramp in slots 10 to 26 of each period, away from the strobe, as the reference does
    level = np.zeros_like(time)
    after = time >= release
    k = index[after] + 1
    fraction = (time[after] - release) / PERIOD - index[after]
    ramp = np.clip((fraction - 5 / 32) * 2, 0, 1)
    cumulative = np.cumsum(steps)
    level[after] = cumulative[k - 1] + ramp * steps[np.minimum(k, periods + 1)]
    outp = 0.6 + level / 2
    outn = 0.6 - level / 2
    return {"time": time, "v(cmp_clk)": cmp_clk, "v(int_rst)": int_rst, "v(int_chop)": int_chop,
            "v(xdut.outp)": outp, "v(xdut.outn)": outn}


def test_known_charges():
    print("steps of -40 and +60 mV give mu = 0.4")
    found = charge_post.figures(made_up_run(-0.040, 0.060, 0.0, 0.0), VDD / 2)
    assert found["step0_mv"] == pytest.approx(-40, abs=0.5)
    assert found["step1_mv"] == pytest.approx(60, abs=0.5)
    assert found["charge_mu"] == pytest.approx(0.4, abs=0.005)
    assert found["offset_shift"] == pytest.approx(0.0, abs=0.002)


def test_references_swapped_give_the_other_side():
    print("steps of +60 and -40 mV give mu = 0.6")
    found = charge_post.figures(made_up_run(0.060, -0.040, 0.0, 0.0), VDD / 2)
    assert found["charge_mu"] == pytest.approx(0.6, abs=0.005)


def test_offset_counts_against_the_step_per_count():
    print("a 2 mV offset step against 100 mV per count")
    found = charge_post.figures(made_up_run(-0.040, 0.060, 0.002, 0.0), VDD / 2)
    assert found["offset_step_mv"] == pytest.approx(2.0, abs=0.05)
    assert found["offset_shift"] == pytest.approx(0.02, abs=0.001)


def test_recovery_from_reset_is_left_out():
    print("a 20 mV step in the first period after the release is not an offset")
    found = charge_post.figures(made_up_run(-0.040, 0.060, 0.001, 0.0, first=0.020), VDD / 2)
    assert found["offset_shift"] == pytest.approx(0.01, abs=0.001)


def test_negative_offset_reads_as_its_size():
    found = charge_post.figures(made_up_run(-0.040, 0.060, -0.004, 0.0), VDD / 2)
    assert found["offset_shift"] == pytest.approx(0.04, abs=0.001)


def test_chopped_offset_cancels_and_is_reported():
    print("a 3 mV chopped offset cancels in every pair and shows as its swing")
    found = charge_post.figures(made_up_run(-0.040, 0.060, 0.0, 0.003), VDD / 2)
    assert found["offset_shift"] == pytest.approx(0.0, abs=0.001)
    assert found["chopped_offset"] == pytest.approx(0.03, abs=0.001)
    assert found["charge_mu"] == pytest.approx(0.4, abs=0.005)


def test_run_without_release_fails():
    table = made_up_run(-0.040, 0.060, 0.0, 0.0)
    table["v(int_rst)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError):
        charge_post.figures(table, VDD / 2)


def test_short_run_fails():
    table = made_up_run(-0.040, 0.060, 0.0, 0.0, periods=PERIODS - 3)
    with pytest.raises(ValueError):
        charge_post.figures(table, VDD / 2)


def test_int_chop_that_never_toggles_fails():
    table = made_up_run(-0.040, 0.060, 0.0, 0.0)
    table["v(int_chop)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        charge_post.figures(table, VDD / 2)


def test_equal_references_fail():
    with pytest.raises(ValueError):
        charge_post.figures(made_up_run(0.050, 0.050, 0.0, 0.0), VDD / 2)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "charge.txt"
    path.write_text("time v(cmp_clk)\n0 0\n1e-6 1\n")
    with pytest.raises(ValueError):
        waveform.read_table(path, charge_post.COLUMNS)

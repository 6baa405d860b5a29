"""Linearity rows and bitstream spectrum of the model records"""

import math

import numpy as np
import pytest

import analytic
import model_records
from timing import HEATER_HZ


def test_linearity_row_on_the_law():
    print("a conversion that gives the analytic mean reads back the law within one count")
    periods = 6900
    ones = round(analytic.bitstream_mean(25) * periods)
    row = model_records.linearity_row(25, ones, periods)
    assert row["law_deg"] == pytest.approx(43.80953, abs=1e-5)
    assert abs(row["error_mdeg"]) < 7


def test_linearity_row_sign():
    print("ten more ones read a longer lag, so a positive error")
    periods = 6900
    ones = round(analytic.bitstream_mean(25) * periods) + 10
    assert model_records.linearity_row(25, ones, periods)["error_mdeg"] > 30


def test_tone_of_a_square_bitstream():
    print("bits 0011 repeated give one tone at a quarter of the heater rate, 3 dB above a full-scale sine")
    bits = np.tile([0, 0, 1, 1], 2048)
    frequency, level = model_records.spectrum(bits)
    floor, tones = model_records.floor_and_tones(frequency, level)
    assert tones[0][0] == pytest.approx(HEATER_HZ / 4, rel=1e-3)
    assert tones[0][1] == pytest.approx(10 * math.log10(2), abs=0.1)
    assert tones[0][1] > floor + 20


def test_tones_are_sorted_strongest_first():
    print("a strong and a weak sine come out strong first, in either order of frequency")
    n = np.arange(8192)
    for strong, weak in ((1000.0, 3000.0), (3000.0, 1000.0)):
        wave = np.sin(2 * np.pi * strong * n / HEATER_HZ) + 0.1 * np.sin(2 * np.pi * weak * n / HEATER_HZ)
        bits = (wave + np.random.default_rng(1).uniform(-1.2, 1.2, n.size) > 0).astype(int)
        frequency, level = model_records.spectrum(bits)
        _, tones = model_records.floor_and_tones(frequency, level, margin_db=15)
        assert tones[0][0] == pytest.approx(strong, abs=2 * HEATER_HZ / n.size)


def test_skirt_of_a_tone_is_one_tone():
    print("two sines 20 bins apart count as one tone, a third one far away as another")
    n = np.arange(16384)
    bin_hz = HEATER_HZ / n.size
    wave = (np.sin(2 * np.pi * 2000.0 * n / HEATER_HZ) + 0.5 * np.sin(2 * np.pi * (2000.0 + 20 * bin_hz) * n / HEATER_HZ)
            + 0.3 * np.sin(2 * np.pi * 9000.0 * n / HEATER_HZ))
    bits = (wave + np.random.default_rng(2).uniform(-2, 2, n.size) > 0).astype(int)
    frequency, level = model_records.spectrum(bits)
    _, tones = model_records.floor_and_tones(frequency, level, margin_db=15)
    assert tones[0][0] == pytest.approx(2000.0, abs=2 * bin_hz)
    assert not any(abs(f - 2000.0 - 20 * bin_hz) < 2 * bin_hz for f, _ in tones)
    assert any(abs(f - 9000.0) < 2 * bin_hz for f, _ in tones)


def test_bad_bitstreams_fail():
    with pytest.raises(ValueError):
        model_records.spectrum([0, 1, 2] * 100)
    with pytest.raises(ValueError):
        model_records.spectrum([0, 1] * 10)


def first_order_loop(step0, step1, dither, periods):
    """Decisions and outp - outn at each strobe of a noiseless first-order loop: a one (outp below outn) picks
    the reference that adds step1, a zero the one that adds step0, and int_chop adds +-dither in turn."""
    volts, bits = [0.013], []
    for k in range(periods):
        bits.append(volts[-1] < 0)
        volts.append(volts[-1] + (step1 if bits[-1] else step0) + dither * (-1) ** k)
    return np.array(bits), np.array(volts[:-1])


@pytest.mark.parametrize("step0, step1, mean", [(-0.080, 0.070, 0.533333), (-0.050, 0.150, 0.25),
                                                (-0.150, 0.050, 0.75)])
def test_balanced_mean_of_a_known_loop(step0, step1, mean):
    print(f"steps of {step0} and {step1} V balance at {mean}, which 6900 periods resolve far below one count")
    bits, volts = first_order_loop(step0, step1, 0.003, 6900)
    assert model_records.balanced_mean(bits, volts) == pytest.approx(mean, abs=1e-5)


def test_balanced_mean_sees_less_than_a_count():
    print("steps that balance at 0.53335 and at 0.53345 read apart, though both give the same count")
    means = []
    for step0 in (-0.0800060, -0.0800220):
        bits, volts = first_order_loop(step0, 0.07, 0.0, 6900)
        means.append(model_records.balanced_mean(bits, volts))
    assert means[1] - means[0] == pytest.approx(0.0800220 / 0.1500220 - 0.0800060 / 0.1500060, rel=0.05)


@pytest.mark.parametrize("bits, volts", [
    ([True, False, True], [0.01, -0.02]),
    ([True, True, True, True], [0.0, 0.1, 0.2, 0.3]),
    ([True, False, True, False], [0.0, 0.1, float("nan"), 0.3]),
    ([True, False], [0.0, 0.1]),
])
def test_balanced_mean_refuses_a_broken_run(bits, volts):
    with pytest.raises(ValueError):
        model_records.balanced_mean(bits, volts)


@pytest.mark.parametrize("mean, periods, mdeg", [(0.317043, 6900, 6.600), (0.508446, 6900, 6.545),
                                                 (0.804847, 6900, 6.126), (0.508446, 3450, 13.090)])
def test_one_count_in_mdeg(mean, periods, mdeg):
    print(f"one count of {periods} periods at a mean of {mean} is {mdeg} mdeg")
    assert model_records.count_mdeg(mean, periods) == pytest.approx(mdeg, abs=0.002)


def test_linearity_row_with_a_balanced_mean():
    print("a balanced mean 0.0001 above the count's reads 4.5 mdeg more at 25 C")
    row = model_records.linearity_row(25, 3508, 6900, 3508 / 6900 + 0.0001)
    assert row["count_mean"] == pytest.approx(3508 / 6900)
    assert row["error_mdeg"] - row["count_error_mdeg"] == pytest.approx(0.0001 / 2.2144e-5, rel=0.01)
    assert row["count_mdeg"] == pytest.approx(6.545, abs=0.01)

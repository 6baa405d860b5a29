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

"""Analytic bitstream mean"""

import math

import pytest

import analytic


def test_lag_follows_the_phase_law():
    print("lag at 25 C against r sqrt(pi f / D)")
    diffusivity = 0.88e-4 * (298.15 / 300) ** -1.8
    expected = 12e-6 * math.sqrt(math.pi * 115e3 / diffusivity)
    assert analytic.lag_rad(25) == pytest.approx(expected, rel=1e-9)
    assert math.degrees(analytic.lag_rad(25)) == pytest.approx(43.8, abs=0.05)
    assert math.degrees(analytic.lag_rad(-40)) == pytest.approx(35.1, abs=0.05)
    assert math.degrees(analytic.lag_rad(125)) == pytest.approx(56.8, abs=0.05)


def test_three_harmonics_by_hand():
    print("two odd harmonics with no lag, worked by hand")
    # D0 = cos(112.5) + cos(337.5)/9 = -0.280030, D1 = cos(157.5) + cos(472.5)/9 = -0.966400
    d0 = analytic.demodulated_charge(math.radians(112.5), 0.0, harmonics=3)
    d1 = analytic.demodulated_charge(math.radians(157.5), 0.0, harmonics=3)
    assert d0 == pytest.approx(-0.280030, abs=1e-6)
    assert d1 == pytest.approx(-0.966400, abs=1e-6)
    assert d0 / (d0 - d1) == pytest.approx(-0.407992, abs=1e-5)


def test_fundamental_alone_by_hand():
    print("fundamental alone at 25 C")
    lag = analytic.lag_rad(25)
    d0 = math.cos(math.radians(112.5) - lag)
    d1 = math.cos(math.radians(157.5) - lag)
    assert analytic.bitstream_mean(25, harmonics=1) == pytest.approx(d0 / (d0 - d1), rel=1e-12)


def test_harmonics_move_the_mean():
    print("harmonics to n = 99 against the fundamental")
    for temp, expected in ((-40, 0.3170), (25, 0.5084), (125, 0.8048)):
        mean = analytic.bitstream_mean(temp)
        assert mean == pytest.approx(expected, abs=2e-4)
        assert 0.02 < abs(mean - analytic.bitstream_mean(temp, harmonics=1)) < 0.06


def test_both_reference_orders():
    print("swapped references give the complement")
    for temp in (-40, 25, 125):
        forward = analytic.bitstream_mean(temp, 112.5, 157.5)
        backward = analytic.bitstream_mean(temp, 157.5, 112.5)
        assert forward + backward == pytest.approx(1.0, abs=1e-12)
        assert forward != pytest.approx(backward, abs=0.01)


def test_mean_rises_with_temperature():
    print("mean rises with temperature")
    means = [analytic.bitstream_mean(temp) for temp in (-40, 0, 25, 85, 125)]
    assert means == sorted(means)


@pytest.mark.parametrize("temp", ["hot", None, float("nan"), -300])
def test_garbled_temperature_fails(temp):
    print(f"temperature {temp!r} must fail")
    with pytest.raises(ValueError):
        analytic.bitstream_mean(temp)


@pytest.mark.parametrize("harmonics", [0, 2, 98, 3.0, "99"])
def test_garbled_harmonics_fail(harmonics):
    print(f"harmonics {harmonics!r} must fail")
    with pytest.raises(ValueError):
        analytic.bitstream_mean(25, harmonics=harmonics)


def test_equal_references_fail():
    with pytest.raises(ValueError):
        analytic.bitstream_mean(25, 135, 135)


@pytest.mark.parametrize("temp, slope", [(-40, 0.02156), (25, 0.02208), (125, 0.02385)])
def test_mean_slope_per_degree_of_extra_lag(temp, slope):
    print(f"the mean moves by {slope} per degree of extra lag at {temp} C")
    assert analytic.mean_slope_per_deg(temp) == pytest.approx(slope, abs=2e-5)


def test_extra_lag_delays_every_harmonic_by_its_multiple():
    print("an extra lag of 10 deg on the fundamental alone equals a reference 10 deg earlier")
    lag = analytic.lag_rad(25)
    delayed = analytic.demodulated_charge(math.radians(112.5), lag, 1, math.radians(10))
    assert delayed == pytest.approx(analytic.demodulated_charge(math.radians(102.5), lag, 1), rel=1e-12)
    print("and 30 deg on the third harmonic")
    third = analytic.demodulated_charge(math.radians(112.5), lag, 3, math.radians(10)) - delayed
    expected = math.exp(-math.sqrt(3) * lag) / 9 * math.cos(3 * math.radians(112.5) - math.sqrt(3) * lag - math.radians(30))
    assert third == pytest.approx(expected, rel=1e-9)


def test_extra_lag_raises_the_mean():
    print("a lag of 0.1 deg raises the mean at 25 C by 0.0022")
    assert analytic.bitstream_mean(25, extra_lag_deg=0.1) - analytic.bitstream_mean(25) == pytest.approx(0.00221, abs=2e-5)

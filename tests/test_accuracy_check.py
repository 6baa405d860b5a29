"""Comparison of two conversions at different tolerances"""

import numpy as np
import pytest

import accuracy_check

SLOT = 1 / 3.68e6
PERIOD = 32 * SLOT
VDD = 1.2


def made_up_run(bits, level=0.1, points_per_slot=8):
    """int_rst falls at slot 5 of the first period, cmp_clk is high in slot 4, bs settles 2 ns after the strobe
    rises, and the differential output is level plus a ramp of 0.32 V over each period."""
    periods = len(bits) + 2
    time = np.linspace(0, periods * PERIOD, periods * 32 * points_per_slot + 1)
    slot = np.floor(time / SLOT + 1e-9).astype(int)
    cmp_clk = np.where(slot % 32 == 4, VDD, 0.0)
    int_rst = np.where(time < 5 * SLOT, VDD, 0.0)
    bs = np.zeros_like(time)
    for index, bit in enumerate(bits):
        strobe = (index + 1) * PERIOD + 4 * SLOT
        bs[time > strobe + 2e-9] = VDD * bit
    differential = level + 0.32 * ((time / PERIOD) % 1)
    return {"time": time, "v(bs)": bs, "v(cmp_clk)": cmp_clk, "v(int_rst)": int_rst,
            "v(xdut.outp)": 0.6 + differential / 2, "v(xdut.outn)": 0.6 - differential / 2}


def test_same_run_has_no_difference():
    bits = [0, 1] * 10
    values = accuracy_check.strobe_values(made_up_run(bits), VDD / 2, lead_in=2, periods=16)
    assert list(values[0]) == [bool(b) for b in bits[2:18]]
    print("the strobe's rising edge, at slot 4, sees level + 0.04 V")
    assert values[1] == pytest.approx(np.full(16, 0.14), abs=1e-3)
    assert accuracy_check.compare(values, values) == (0, 0.0)


def test_one_flipped_decision_and_a_2_mv_offset_are_counted():
    bits = [0, 1] * 10
    other = list(bits)
    other[5] = 1 - other[5]
    first = accuracy_check.strobe_values(made_up_run(bits), VDD / 2, lead_in=2, periods=16)
    second = accuracy_check.strobe_values(made_up_run(other, level=0.102), VDD / 2, lead_in=2, periods=16)
    differing, volts = accuracy_check.compare(first, second)
    assert differing == 1
    assert volts == pytest.approx(0.002, abs=1e-4)
    assert accuracy_check.compare(second, first) == (differing, pytest.approx(volts))


def test_short_run_fails():
    with pytest.raises(ValueError):
        accuracy_check.strobe_values(made_up_run([0, 1] * 3), VDD / 2, lead_in=2, periods=16)


def test_fine_deck_changes_both_tolerances():
    deck = ".include system.spice\n.option reltol=1e-3 abstol=1e-10 chgtol=1e-12\n.control\nset xtrtol=2\nrun\n.endc\n"
    fine = accuracy_check.fine_deck(deck)
    assert ".option reltol=1e-4 abstol=1e-10 chgtol=1e-13" in fine
    assert "set xtrtol=1" in fine
    assert ".include ../../benches/system.spice" in fine


def test_fine_deck_refuses_a_deck_without_the_lines():
    with pytest.raises(ValueError):
        accuracy_check.fine_deck(".option abstol=1e-10\n.control\nrun\n.endc\n")


def test_fine_deck_refuses_a_deck_without_chgtol():
    with pytest.raises(ValueError):
        accuracy_check.fine_deck(".option reltol=1e-3 abstol=1e-10\n.control\nset xtrtol=1\nrun\n.endc\n")

"""Figures of the sleep and wake bench on made-up waveforms"""

import re

import numpy as np
import pytest

import wake_post

VDD = 1.2
SLOT = 1 / 3.68e6
PERIOD = 32 * SLOT
FIRST_WAKE, SLEEP, WAKE = 1.6e-6, 37.6e-6, 55.6e-6
VOCM = 0.6
BIAS_FINAL = {"v(vcm)": 0.337, "v(xdut.vocm)": VOCM, "v(xdut.ib_gm)": 0.349, "v(xdut.ib_int)": 0.365}
CORE_FINAL = 0.62


def settling(time, start, level_from, level_to, tau):
    """level_from until start, then approaching level_to with the time constant tau."""
    since = np.clip(time - start, 0, None)
    return level_to + (level_from - level_to) * np.exp(-since / tau)


def shape(reset=17.4e-6, bias_tau=None, common_from=1.1, common_tau=None, output_mv=0.0, vg_mv=0.0,
          difference_tau=2e-6, cmfb_after_mv=(0.0, 0.0)):
    """One wake: int_rst held for reset, the bias levels and common modes settling after a delay and with a
    time constant ((0, 0.1 us) and (0, 0.3 us) unless named), and outp - outn and vgp - vgn decaying from
    output_mv and vg_mv with difference_tau."""
    return {"reset": reset, "bias_tau": bias_tau or {}, "common_from": common_from, "common_tau": common_tau or {},
            "output_mv": output_mv, "vg_mv": vg_mv, "difference_tau": difference_tau, "cmfb_after_mv": cmfb_after_mv}


def made_up_run(long_sleep=None, short_sleep=None, supply_ua=(2.0, 3.0), awake_ua=285.0, output_cm_mv=3.0,
                vg_cm_mv=-1.0, cmfb_final=(0.78, 0.36), kick_mv=0.0, strobes=True, wake=WAKE, held_until=None):
    """A run as the deck writes it: asleep from the start to FIRST_WAKE, awake to SLEEP, asleep again until
    wake, and awake to the end. Each level sits at its power-down value in a sleep and settles after each
    wake as its shape says."""
    shapes = (long_sleep or shape(), short_sleep or shape())
    end = wake + 27.4e-6
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    asleep = (time < FIRST_WAKE) | ((time >= SLEEP) & (time < wake))
    second = time >= SLEEP
    woken_at = np.where(second, wake, FIRST_WAKE)
    releases = (FIRST_WAKE + shapes[0]["reset"], wake + shapes[1]["reset"])
    release = np.where(second, releases[1], releases[0])
    running = ~asleep & (time > release)

    def per_wake(make):
        return np.where(second, make(wake, shapes[1]), make(FIRST_WAKE, shapes[0]))

    pd = np.where(asleep, VDD, 0.0)
    int_rst = np.where(running, 0.0, VDD)
    if held_until is not None:
        pd = np.where(time < held_until, 0.0, pd)
        int_rst = np.where(time < held_until, 0.0, int_rst)
    table = {"time": time, "v(pd)": pd, "v(int_rst)": int_rst}

    # strobe in slot 4, 31 slots after each release at slot 5
    since = time - release
    in_strobe = running & (np.mod(since - 31 * SLOT, PERIOD) < SLOT) & (since > 31 * SLOT)
    table["v(cmp_clk)"] = np.where(in_strobe & strobes, VDD, 0.0)

    # bias levels from 0 V
    for name, final in BIAS_FINAL.items():
        def make(start, wake_shape):
            delay, tau = wake_shape["bias_tau"].get(name, (0.0, 0.1e-6))
            return settling(time, start + delay, 0.0, final, tau)
        level = per_wake(make)
        table[name] = np.where(asleep, 0.0, level)

    # common modes from their power-down level, CMFB outputs from their rails
    def common(name, final, rail=None):
        def make(start, wake_shape):
            level_from = wake_shape["common_from"] if rail is None else rail
            delay, tau = wake_shape["common_tau"].get(name, (0.0, 0.3e-6))
            return settling(time, start + delay, level_from, final, tau)
        level = per_wake(make)
        asleep_level = per_wake(lambda start, wake_shape: np.full_like(time, wake_shape["common_from"]
                                                                       if rail is None else rail))
        return np.where(asleep, asleep_level, level)

    common_out = common("output", VOCM + output_cm_mv * 1e-3)
    common_vg = common("vg", VOCM + vg_cm_mv * 1e-3)
    common_core = common("core", CORE_FINAL)

    # differences decaying in reset, then the integration
    integration = np.where(running, 0.05 * np.sin(2 * np.pi * since / PERIOD), 0.0)
    def left(name):
        return per_wake(lambda start, wake_shape: settling(time, start, wake_shape[name] * 1e-3, 0.0,
                                                           wake_shape["difference_tau"]))

    output_left = left("output_mv")
    vg_left = left("vg_mv")
    slot_edges = ~asleep & (np.mod(time, SLOT) < 10e-9)
    kick = np.where(slot_edges, kick_mv * 1e-3, 0.0)
    table["v(xdut.outp)"] = common_out + np.where(asleep, 0.0, (integration + output_left) / 2 + kick)
    table["v(xdut.outn)"] = common_out + np.where(asleep, 0.0, -(integration + output_left) / 2 + kick)
    table["v(xdut.vgp)"] = common_vg + np.where(asleep, 0.0, vg_left / 2 + kick)
    table["v(xdut.vgn)"] = common_vg + np.where(asleep, 0.0, -vg_left / 2 + kick)
    table["core_op"] = common_core + np.where(running, 0.01, 0.0)
    table["core_on"] = common_core - np.where(running, 0.01, 0.0)

    # CMFB outputs, moved once the conversion runs
    late = running & (time > release + 1e-6)
    for index, (name, final, rail) in enumerate(zip(("cmfb_gm", "cmfb_int"), cmfb_final, (VDD, 0.0))):
        after = per_wake(lambda start, wake_shape: np.full_like(time, wake_shape["cmfb_after_mv"][index] * 1e-3))
        table[name] = common(name, final, rail) + np.where(late, after, 0.0)

    # supply currents, with a decaying step after the sleep begins
    decay = 100e-6 * np.exp(-np.clip(time - SLEEP, 0, None) / 0.5e-6) * (time >= SLEEP)
    table["idd"] = np.where(asleep, supply_ua[0] * 1e-6 + decay * second, awake_ua * 1e-6)
    table["iddh"] = np.where(asleep, supply_ua[1] * 1e-6, 4.1e-3)
    table["v(iref)"] = np.where(asleep, VDD - 0.01, 0.5)
    return table


def test_known_answer(capsys):
    print("both wakes released 17.4 us after pd falls, everything else settled within 1.4 us")
    found = wake_post.figures(made_up_run(), VDD)
    assert found["wake_us"] == pytest.approx(17.4, abs=0.01)
    assert found["wake_long_us"] == pytest.approx(17.4, abs=0.01)
    assert found["wake_short_us"] == pytest.approx(17.4, abs=0.01)
    assert found["reset_us"] == pytest.approx(17.4, abs=0.01)
    assert found["pd_ua"] == pytest.approx(5.0, abs=0.01)
    assert found["awake_ua"] == pytest.approx(285.0, abs=0.01)
    assert found["iref_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["iref_pd_v"] == pytest.approx(1.19, abs=1e-3)
    assert found["output_cm_mv"] == pytest.approx(3.0, abs=0.1)
    assert found["vg_cm_mv"] == pytest.approx(1.0, abs=0.1)
    assert found["cmfb_gm_v"] == pytest.approx(0.78, abs=1e-3)
    assert found["cmfb_int_v"] == pytest.approx(0.36, abs=1e-3)
    assert found["cmfb_shift_mv"] == pytest.approx(0.0, abs=0.01)
    printed = capsys.readouterr().err
    assert "wake from the power-down operating point: 17.40 us, set by int_rst" in printed
    assert "wake after 18.0 us of sleep: 17.40 us, set by int_rst" in printed


def test_release_sets_the_wake_time():
    print("a controller that releases after 8.7 us halves the wake time")
    found = wake_post.figures(made_up_run(shape(reset=8.7e-6), shape(reset=8.7e-6)), VDD)
    assert found["wake_us"] == pytest.approx(8.7, abs=0.01)


@pytest.mark.parametrize("supply_ua", [(2.0, 3.0), (3.0, 2.0), (4.5, 0.5)])
def test_sleep_current_from_both_supplies(supply_ua):
    print(f"vdd and vddh draw {supply_ua} uA in power-down")
    found = wake_post.figures(made_up_run(supply_ua=supply_ua), VDD)
    assert found["pd_ua"] == pytest.approx(sum(supply_ua), abs=0.01)


def test_sleep_window_lies_inside_power_down():
    print("awake at 2 mA, asleep at 5 uA after a 100 uA step that decays in 0.5 us")
    assert wake_post.figures(made_up_run(awake_ua=2000.0), VDD)["pd_ua"] == pytest.approx(5.0, abs=0.01)


def test_bias_band():
    print("vcm holds at 0 V for 15 us after the first wake and then settles to 0.337 V with 1 us, so it enters")
    print("2 mV at 15 + ln(0.337 / 0.002) = 20.13 us")
    found = wake_post.figures(made_up_run(long_sleep=shape(bias_tau={"v(vcm)": (15e-6, 1e-6)})), VDD)
    assert found["bias_us"] == pytest.approx(20.13, abs=0.1)
    assert found["wake_long_us"] == pytest.approx(20.13, abs=0.1)
    assert found["wake_short_us"] == pytest.approx(17.4, abs=0.01)
    assert found["wake_us"] == pytest.approx(20.13, abs=0.1)


@pytest.mark.parametrize("slow_bias, settled_us", [("v(xdut.ib_int)", 15.62), ("v(xdut.ib_gm)", 15.49),
                                                  ("v(xdut.vocm)", 17.11)])
def test_slowest_bias_level_counts(slow_bias, settled_us):
    print(f"{slow_bias} settles with 3 us, every other level with 0.1 us")
    found = wake_post.figures(made_up_run(long_sleep=shape(bias_tau={slow_bias: (0.0, 3e-6)})), VDD)
    assert found["bias_us"] == pytest.approx(settled_us, abs=0.1)
    assert found["wake_us"] == pytest.approx(17.4, abs=0.01)


def test_long_sleep_sets_the_figure(capsys):
    print("the output common mode holds at 0 V for 15 us after the first wake and then settles with 1 us, so it")
    print("enters 5 mV of 0.603 V at 15 + ln(120.6) = 19.79 us")
    slow = shape(common_from=0.0, common_tau={"output": (15e-6, 1e-6)})
    found = wake_post.figures(made_up_run(long_sleep=slow), VDD)
    assert found["wake_long_us"] == pytest.approx(19.79, abs=0.1)
    assert found["wake_short_us"] == pytest.approx(17.4, abs=0.01)
    assert found["wake_us"] == pytest.approx(19.79, abs=0.1)
    assert found["integrator_us"] == pytest.approx(19.79, abs=0.1)
    assert re.search(r"operating point: 19\.[789]\d us, set by output common mode", capsys.readouterr().err)


def test_short_sleep_sets_the_figure(capsys):
    print("both released at 8.7 us, and after the short sleep the output common mode holds at 0 V for 8 us and")
    print("then settles with 1 us, entering 5 mV of 0.603 V at 8 + ln(120.6) = 12.79 us")
    slow = shape(reset=8.7e-6, common_from=0.0, common_tau={"output": (8e-6, 1e-6)})
    found = wake_post.figures(made_up_run(shape(reset=8.7e-6), slow), VDD)
    assert found["wake_long_us"] == pytest.approx(8.7, abs=0.01)
    assert found["wake_short_us"] == pytest.approx(12.79, abs=0.1)
    assert found["wake_us"] == pytest.approx(12.79, abs=0.1)
    assert re.search(r"sleep: 12\.[789]\d us, set by output common mode", capsys.readouterr().err)


def test_output_band():
    print("outp - outn decays from 40 mV with 2 us, so it enters 5 mV at 2 ln 8 = 4.16 us")
    found = wake_post.figures(made_up_run(shape(output_mv=40.0)), VDD)
    assert found["integrator_us"] == pytest.approx(4.16, abs=0.05)
    assert found["wake_us"] == pytest.approx(17.4, abs=0.01)


def test_virtual_ground_band():
    print("vgp - vgn decays from 10 mV with 2 us, so it enters 1 mV at 2 ln 10 = 4.61 us")
    found = wake_post.figures(made_up_run(short_sleep=shape(vg_mv=10.0)), VDD)
    assert found["integrator_us"] == pytest.approx(4.61, abs=0.05)


def test_common_mode_band():
    print("the core's common mode from 1.1 V with 2 us enters 5 mV of 0.62 V at 2 ln 96 = 9.13 us")
    found = wake_post.figures(made_up_run(shape(common_tau={"core": (0.0, 2e-6)})), VDD)
    assert found["integrator_us"] == pytest.approx(9.13, abs=0.05)


def test_difference_left_at_release_fails():
    print("outp - outn from 40 mV with 10 us is still 7 mV at the release")
    with pytest.raises(ValueError, match="outp - outn had not settled"):
        wake_post.figures(made_up_run(shape(output_mv=40.0, difference_tau=10e-6)), VDD)


@pytest.mark.parametrize("offsets", [(45.0, 0.0), (-45.0, 0.0), (0.0, 45.0), (0.0, -45.0)])
def test_common_mode_away_from_vocm_fails(offsets):
    print(f"output and virtual-ground common modes {offsets} mV from vocm")
    with pytest.raises(ValueError, match="from vocm"):
        wake_post.figures(made_up_run(output_cm_mv=offsets[0], vg_cm_mv=offsets[1]), VDD)


def test_common_mode_inside_its_band_passes():
    found = wake_post.figures(made_up_run(output_cm_mv=-20.0, vg_cm_mv=16.0), VDD)
    assert found["output_cm_mv"] == pytest.approx(20.0, abs=0.1)
    assert found["vg_cm_mv"] == pytest.approx(16.0, abs=0.1)


@pytest.mark.parametrize("cmfb_final", [(0.78, 0.05), (1.15, 0.36), (0.05, 0.36), (0.78, 1.15)])
def test_cmfb_output_at_a_rail_fails(cmfb_final):
    print(f"CMFB outputs at {cmfb_final} V when int_rst falls")
    with pytest.raises(ValueError, match="of a rail"):
        wake_post.figures(made_up_run(cmfb_final=cmfb_final), VDD)


@pytest.mark.parametrize("cmfb_final", [(1.05, 0.15), (0.15, 1.05)])
def test_cmfb_output_off_the_rails_passes(cmfb_final):
    print(f"CMFB outputs at {cmfb_final} V, 0.15 V from a rail")
    found = wake_post.figures(made_up_run(cmfb_final=cmfb_final), VDD)
    assert (found["cmfb_gm_v"], found["cmfb_int_v"]) == pytest.approx(cmfb_final, abs=1e-3)


@pytest.mark.parametrize("long_after, short_after", [((30.0, 2.0), (0.0, 0.0)), ((0.0, 0.0), (2.0, 30.0)),
                                                     ((-30.0, 0.0), (0.0, 4.0))])
def test_cmfb_shift_takes_the_larger_loop_and_wake(long_after, short_after):
    print(f"CMFB outputs move by {long_after} and {short_after} mV once the conversion runs")
    found = wake_post.figures(made_up_run(shape(cmfb_after_mv=long_after), shape(cmfb_after_mv=short_after)), VDD)
    assert found["cmfb_shift_mv"] == pytest.approx(30.0, abs=0.5)


def test_chopper_kicks_are_averaged_out():
    print("5 mV spikes of 10 ns at every slot edge add only their mean to the figures")
    found = wake_post.figures(made_up_run(kick_mv=5.0, long_sleep=shape(bias_tau={"v(vcm)": (15e-6, 1e-6)})), VDD)
    assert found["wake_us"] == pytest.approx(20.13, abs=0.1)
    assert found["output_cm_mv"] == pytest.approx(3.0 + 5.0 * 10e-9 / SLOT, abs=0.1)


def test_run_not_from_power_down_fails():
    print("pd and int_rst low for the first 0.3 us, as with the bridges' levels before the controller's reset")
    with pytest.raises(ValueError, match="does not start from power-down"):
        wake_post.figures(made_up_run(held_until=0.3e-6), VDD)


def test_second_wake_missing_fails():
    table = made_up_run()
    table["v(pd)"] = np.where(table["time"] >= SLEEP, VDD, table["v(pd)"])
    with pytest.raises(ValueError, match="pd fell 1 times"):
        wake_post.figures(table, VDD)


def test_inverted_pd_fails():
    table = made_up_run()
    table["v(pd)"] = VDD - table["v(pd)"]
    with pytest.raises(ValueError, match="pd"):
        wake_post.figures(table, VDD)


def test_sleep_without_conversion_fails():
    print("a macro that is sent to sleep before any strobe")
    with pytest.raises(ValueError, match="strobes"):
        wake_post.figures(made_up_run(strobes=False), VDD)


def test_short_sleep_fails():
    print("a sleep of 8 us leaves less than 5 us once the current has settled")
    with pytest.raises(ValueError, match="sleep leaves"):
        wake_post.figures(made_up_run(wake=SLEEP + 8e-6), VDD)


def test_run_cut_after_release_fails():
    table = made_up_run()
    keep = table["time"] < WAKE + 17.4e-6 + 5e-6
    with pytest.raises(ValueError, match="heater period|no strobe"):
        wake_post.figures({name: value[keep] for name, value in table.items()}, VDD)


def write_table(path, table, names):
    columns = ["time", *names]
    rows = np.column_stack([table[name] for name in columns])
    np.savetxt(path, rows, header=" ".join(columns), comments="", fmt="%.9e")


NAMES = ["v(pd)", "v(int_rst)", "v(cmp_clk)", "v(vcm)", "v(xdut.vocm)", "v(xdut.ib_gm)", "v(xdut.ib_int)",
         "v(xdut.outp)", "v(xdut.outn)", "v(xdut.vgp)", "v(xdut.vgn)", "core_op", "core_on", "idd", "iddh",
         "cmfb_gm", "cmfb_int", "v(iref)"]


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("main reads wake.txt from SIGNOFF_DIR")
    write_table(tmp_path / "wake.txt", made_up_run(), NAMES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    capsys.readouterr()
    wake_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["pd_ua"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["wake_us"]) == pytest.approx(17.4, abs=0.01)
    assert float(printed["wake_long_us"]) == pytest.approx(17.4, abs=0.01)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="cannot read"):
        wake_post.main()


@pytest.mark.parametrize("missing", ["iddh", "core_op"])
def test_missing_column_fails(tmp_path, monkeypatch, missing):
    write_table(tmp_path / "wake.txt", made_up_run(), [name for name in NAMES if name != missing])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match=missing):
        wake_post.main()


@pytest.mark.parametrize("garbage", ["1.0e-6 oops", "nan"])
def test_garbled_row_fails(tmp_path, monkeypatch, garbage):
    path = tmp_path / "wake.txt"
    write_table(path, made_up_run(), NAMES)
    lines = path.read_text().split("\n")
    fields = lines[4000].split()
    fields[1:1 + len(garbage.split())] = garbage.split()
    lines[4000] = " ".join(fields)
    path.write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        wake_post.main()

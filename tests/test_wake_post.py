"""Figures of the sleep and wake bench on made-up waveforms"""

import numpy as np
import pytest

import wake_post

VDD = 1.2
SLOT = 1 / 3.68e6
PERIOD = 32 * SLOT
FIRST_WAKE, SLEEP, WAKE = 1.6e-6, 37.6e-6, 55.6e-6
VOCM = 0.6


def ramp(time, start, value_from, value_to, settle):
    """value_from at start, moving linearly to value_to over settle, and held there."""
    done = np.clip((time - start) / settle, 0, 1)
    return value_from + (value_to - value_from) * done


def made_up_run(reset=17.4e-6, bias_settle=(0.5e-6, 0.5e-6), slow_bias="v(vcm)", integrator_settle=1e-6,
                supply_ua=(2.0, 3.0), awake_ua=285.0, output_cm_mv=3.0, vg_cm_mv=-1.0, differential_mv=0.0,
                cmfb_final=(0.78, 0.36), cmfb_after_mv=(0.0, 0.0), kick_mv=0.0, strobes=True, wake=WAKE):
    """A run as the deck writes it: awake from FIRST_WAKE, asleep from SLEEP, awake again from wake.

    Every level sits at its power-down value until a wake and then moves linearly to its final value.
    bias_settle gives the settling time of one bias level (slow_bias) after the first and second wake.
    """
    end = wake + 27.4e-6
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    asleep = (time < FIRST_WAKE) | ((time >= SLEEP) & (time < wake))
    woken_at = np.where(time >= wake, wake, FIRST_WAKE)
    releases = (FIRST_WAKE + reset, wake + reset)
    running = ~asleep & (((time > releases[0]) & (time < SLEEP)) | (time > releases[1]))
    table = {"time": time, "v(pd)": np.where(asleep, VDD, 0.0), "v(int_rst)": np.where(running, 0.0, VDD)}

    # strobe in slot 4, 31 slots after each release at slot 5
    since = np.where(time > releases[1], time - releases[1], time - releases[0])
    in_strobe = running & (np.mod(since - 31 * SLOT, PERIOD) < SLOT) & (since > 31 * SLOT)
    table["v(cmp_clk)"] = np.where(in_strobe & strobes, VDD, 0.0)

    # ramp the bias levels up from 0 V, the slow one with its own time in each wake
    for name, final in (("v(vcm)", 0.337), ("v(xdut.vocm)", VOCM), ("v(xdut.ib_gm)", 0.349), ("v(xdut.ib_int)", 0.365)):
        settle = np.where(time >= wake, bias_settle[1], bias_settle[0]) if name == slow_bias else 0.3e-6
        table[name] = np.where(asleep, 0.0, ramp(time, woken_at, 0.0, final, settle))

    # bring the integrator levels down from their power-down values, shorted until the release
    slot_edges = ~asleep & (np.mod(time, SLOT) < 10e-9)
    kick = np.where(slot_edges, kick_mv * 1e-3, 0.0)
    integration = np.where(running, 0.05 * np.sin(2 * np.pi * since / PERIOD), 0.0)
    leftover = differential_mv * 1e-3 * np.exp(-(time - woken_at) / 20e-6)
    common_out = ramp(time, woken_at, 1.1, VOCM + output_cm_mv * 1e-3, integrator_settle)
    common_vg = ramp(time, woken_at, 1.1, VOCM + vg_cm_mv * 1e-3, integrator_settle)
    table["v(xdut.outp)"] = np.where(asleep, 1.1, common_out + (integration + leftover) / 2 + kick)
    table["v(xdut.outn)"] = np.where(asleep, 1.1, common_out - (integration + leftover) / 2 + kick)
    table["v(xdut.vgp)"] = np.where(asleep, 1.1, common_vg + kick)
    table["v(xdut.vgn)"] = np.where(asleep, 1.1, common_vg + kick)

    # move the CMFB outputs off the rails, and again once the conversion runs
    late = running & (time > releases[1] + 1e-6)
    for name, final, rail, after in zip(("cmfb_gm", "cmfb_int"), cmfb_final, (VDD, 0.0), cmfb_after_mv):
        settled = ramp(time, woken_at, rail, final, integrator_settle) + np.where(late, after * 1e-3, 0.0)
        table[name] = np.where(asleep, rail, settled)

    # draw the supply currents, with a decaying step after the sleep begins
    decay = 100e-6 * np.exp(-np.clip(time - SLEEP, 0, None) / 0.5e-6) * (time >= SLEEP)
    table["idd"] = np.where(asleep, supply_ua[0] * 1e-6 + decay, awake_ua * 1e-6)
    table["iddh"] = np.where(asleep, supply_ua[1] * 1e-6, 4.1e-3)
    table["v(iref)"] = np.where(asleep, VDD - 0.01, 0.5)
    return table


def bias_time(settle, final):
    """Time at which a linear ramp from 0 V to final enters the 2 mV band. The chopper-period average
    rounds the ramp's corner, which lies only 0.1 us later, so the figure comes out up to 0.05 us late."""
    return settle * (1 - wake_post.BIAS_BAND_V / final)


def test_known_answer():
    print("a run whose bias settles in 0.5 us and whose integrator is released 17.4 us after pd falls")
    found = wake_post.figures(made_up_run(), VDD)
    assert found["wake_us"] == pytest.approx(17.4, abs=0.01)
    assert found["reset_us"] == pytest.approx(17.4, abs=0.01)
    assert found["pd_ua"] == pytest.approx(5.0, abs=0.01)
    assert found["awake_ua"] == pytest.approx(285.0, abs=0.01)
    assert found["iref_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["iref_pd_v"] == pytest.approx(VDD - 0.01, abs=1e-3)
    assert found["output_cm_mv"] == pytest.approx(3.0, abs=0.1)
    assert found["vg_cm_mv"] == pytest.approx(1.0, abs=0.1)


def test_release_sets_the_wake_time():
    print("a controller that releases after 8.7 us halves the wake time")
    assert wake_post.figures(made_up_run(reset=8.7e-6), VDD)["wake_us"] == pytest.approx(8.7, abs=0.01)


@pytest.mark.parametrize("supply_ua", [(2.0, 3.0), (3.0, 2.0), (4.5, 0.5)])
def test_sleep_current_from_both_supplies(supply_ua):
    print(f"vdd and vddh draw {supply_ua} uA in power-down")
    found = wake_post.figures(made_up_run(supply_ua=supply_ua), VDD)
    assert found["pd_ua"] == pytest.approx(sum(supply_ua), abs=0.01)


def test_sleep_window_lies_inside_power_down():
    print("awake at 2 mA, asleep at 5 uA after a 100 uA step that decays in 0.5 us")
    assert wake_post.figures(made_up_run(awake_ua=2000.0), VDD)["pd_ua"] == pytest.approx(5.0, abs=0.01)


def test_bias_later_than_release():
    print("a bias that settles 18.5 us after the second wake sets the wake time")
    found = wake_post.figures(made_up_run(bias_settle=(0.5e-6, 18.5e-6)), VDD)
    assert found["wake_us"] == pytest.approx(bias_time(18.5, 0.337), abs=0.1)
    assert found["bias_us"] == pytest.approx(bias_time(18.5, 0.337), abs=0.1)


def test_first_wake_is_not_measured():
    print("a slow bias in the first wake only leaves the wake time at the release")
    found = wake_post.figures(made_up_run(bias_settle=(18.5e-6, 0.5e-6)), VDD)
    assert found["wake_us"] == pytest.approx(17.4, abs=0.01)


@pytest.mark.parametrize("slow_bias, final", [("v(vcm)", 0.337), ("v(xdut.ib_int)", 0.365), ("v(xdut.ib_gm)", 0.349)])
def test_slowest_bias_level_counts(slow_bias, final):
    print(f"{slow_bias} settles in 18.5 us, every other level in 0.3 us")
    found = wake_post.figures(made_up_run(bias_settle=(0.5e-6, 18.5e-6), slow_bias=slow_bias), VDD)
    assert found["wake_us"] == pytest.approx(bias_time(18.5, final), abs=0.1)


def test_integrator_settling_is_reported():
    found = wake_post.figures(made_up_run(integrator_settle=6e-6), VDD)
    assert found["integrator_us"] == pytest.approx(6.0, abs=0.1)
    assert found["wake_us"] == pytest.approx(17.4, abs=0.01)


def test_integrator_unsettled_at_release_fails():
    print("an integrator whose common mode is still moving when int_rst falls")
    with pytest.raises(ValueError, match="had not settled"):
        wake_post.figures(made_up_run(integrator_settle=18e-6), VDD)


def test_differential_left_at_release_fails():
    print("40 mV between outp and outn that decays over 20 us is still 17 mV at the release")
    with pytest.raises(ValueError, match="outp - outn had not settled"):
        wake_post.figures(made_up_run(differential_mv=40.0), VDD)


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


@pytest.mark.parametrize("after", [(30.0, 2.0), (2.0, 30.0), (-30.0, 0.0)])
def test_cmfb_shift_takes_the_larger_loop(after):
    print(f"CMFB outputs move by {after} mV once the conversion runs")
    found = wake_post.figures(made_up_run(cmfb_after_mv=after), VDD)
    assert found["cmfb_shift_mv"] == pytest.approx(30.0, abs=0.5)
    assert found["cmfb_gm_v"] == pytest.approx(0.78, abs=1e-3)
    assert found["cmfb_int_v"] == pytest.approx(0.36, abs=1e-3)


def test_chopper_kicks_are_averaged_out():
    print("5 mV spikes of 10 ns at every slot edge add only their mean to the figures")
    found = wake_post.figures(made_up_run(kick_mv=5.0, bias_settle=(0.5e-6, 18.5e-6)), VDD)
    assert found["wake_us"] == pytest.approx(bias_time(18.5, 0.337), abs=0.1)
    assert found["output_cm_mv"] == pytest.approx(3.0 + 5.0 * 10e-9 / SLOT, abs=0.1)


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


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("main reads wake.txt from SIGNOFF_DIR")
    write_table(tmp_path / "wake.txt", made_up_run(), wake_post.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    capsys.readouterr()
    wake_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["pd_ua"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["wake_us"]) == pytest.approx(17.4, abs=0.01)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="cannot read"):
        wake_post.main()


def test_missing_column_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "wake.txt", made_up_run(), [name for name in wake_post.COLUMNS if name != "iddh"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="iddh"):
        wake_post.main()


@pytest.mark.parametrize("garbage", ["1.0e-6 oops", "nan"])
def test_garbled_row_fails(tmp_path, monkeypatch, garbage):
    path = tmp_path / "wake.txt"
    write_table(path, made_up_run(), wake_post.COLUMNS)
    lines = path.read_text().split("\n")
    fields = lines[4000].split()
    fields[1:1 + len(garbage.split())] = garbage.split()
    lines[4000] = " ".join(fields)
    path.write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        wake_post.main()

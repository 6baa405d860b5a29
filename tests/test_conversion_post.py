"""Figures of the conversion bench on made-up waveforms"""

import numpy as np
import pytest

import conversion_post
import waveform

SLOT = 1 / 3.68e6
PERIOD = 32 * SLOT
VDD = 1.2
FIRST_TICK = 372e-9
DELAY = 0.4e-9
RAMP = 100e-12


def tick(slot):
    return FIRST_TICK + slot * SLOT


def levels_to_edges(levels):
    """Edge times, DELAY after the clock, where a level held one slot each changes."""
    levels = np.asarray(levels, dtype=int)
    return [tick(slot) + DELAY for slot in np.nonzero(np.diff(levels))[0] + 1]


def render(time, edges, initial=0.0):
    """A level that toggles between 0 and VDD at each edge, with a ramp of RAMP centred on it."""
    corners, values, level = [time[0]], [initial], initial
    for edge in sorted(edges):
        corners += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, VDD - level]
        level = VDD - level
    corners.append(time[-1])
    values.append(level)
    return np.interp(time, corners, values)


def made_up_run(bits, idd=100e-6, swing=(0.4, -0.3), start_periods=3, moved=(), delay=DELAY, late_ticks=(), iref=0.45,
                bs_delay=2e-9):
    """A table as the deck writes it, from a controller that runs one slot per rising clock edge.

    int_rst falls at slot 8 of period start_periods, cmp_clk is high in slot 4, chop in odd slots and
    ph is chop XOR phi0. moved lists (signal, edge index, shift in s); late_ticks lists (slot, shift)
    of clock edges that come late."""
    periods = start_periods + len(bits) + 1
    slots = np.arange(periods * 32)
    slot_in_period = slots % 32

    # switch edges, DELAY after the clock's rising edges
    chop = slots % 2
    reference = (slot_in_period >= 10) & (slot_in_period <= 25)
    edges = {
        "v(chop)": levels_to_edges(chop),
        "v(ph)": levels_to_edges(chop ^ reference),
        "v(cmp_clk)": levels_to_edges(slot_in_period == 4),
        "v(int_rst)": [tick(start_periods * 32 + 8) + DELAY],
    }
    edges = {name: [edge + delay - DELAY for edge in times] for name, times in edges.items()}
    for name, index, shift in moved:
        edges[name][index] += shift

    # the comparator output settles bs_delay (2 ns) after each strobe starts, or bs_delay(index)
    strobe_starts = [tick((start_periods + 1 + index) * 32 + 4) + delay for index in range(len(bits))]
    bs_edges, level = [], 0
    for index, (start, bit) in enumerate(zip(strobe_starts, bits)):
        if bit != level:
            bs_edges.append(start + (bs_delay(index) if callable(bs_delay) else bs_delay))
            level = bit

    # clock that rises in 200 ps and falls over the rest of the slot
    ticks = np.array([tick(slot) for slot in range(len(slots) + 1)])
    for slot, shift in late_ticks:
        ticks[slot] += shift
    clock_time = np.ravel(np.column_stack([ticks - 100e-12, ticks + 100e-12]))
    clock_value = np.tile([0.0, VDD], len(ticks))

    # time points: a coarse grid and the corners of every edge
    corners = [ticks - 100e-12, ticks + 100e-12, ticks]
    for times in [*edges.values(), bs_edges]:
        times = np.array(times)
        corners += [times - RAMP / 2, times + RAMP / 2, times]
    end = FIRST_TICK + periods * PERIOD
    time = np.unique(np.concatenate([np.linspace(0, end, periods * 32 * 20 + 1), *corners]))
    time = time[(time >= 0) & (time <= end)]

    outp = 0.6 + np.where(time > end / 2, swing[0], swing[1]) / 2 * np.sin(time / PERIOD) ** 2
    table = {"time": time, "v(bs)": render(time, bs_edges), "v(clk)": np.interp(time, clock_time, clock_value),
             "v(int_rst)": render(time, edges["v(int_rst)"], VDD), "v(xdut.outp)": outp, "v(xdut.outn)": 1.2 - outp,
             "idd": idd(time) if callable(idd) else np.full_like(time, idd), "v(iref)": np.full_like(time, iref)}
    for name in ("v(chop)", "v(ph)", "v(cmp_clk)"):
        table[name] = render(time, edges[name])
    return table


def strobe_end(period):
    """Time at which the strobe of a period ends."""
    return tick(period * 32 + 5) + DELAY


def test_known_mean():
    print("16 ones in 64 decisions after one lead-in zero")
    bits = [0] + ([1, 0, 0, 0] * 16)
    found = conversion_post.figures(made_up_run(bits + [0]), 25, VDD / 2)
    assert found["ones"] == 16
    assert found["bitstream_mean"] == pytest.approx(0.25)
    assert found["mean_error"] == pytest.approx(0.50845 - 0.25, abs=1e-5)


def test_decision_taken_after_the_strobe():
    print("a bit is read once the strobe has ended, not at its start")
    bits = [0] + [1] * 64 + [0]
    found = conversion_post.figures(made_up_run(bits), 25, VDD / 2)
    assert found["bitstream_mean"] == 1.0


def test_lead_in_is_left_out():
    print("one lead-in one before 64 zeros gives a mean of 0")
    bits = [1] + [0] * 64 + [1]
    assert conversion_post.figures(made_up_run(bits), -40, VDD / 2)["bitstream_mean"] == 0.0


def test_second_decision_is_counted():
    print("two ones before 63 zeros: the second one is counted, a mean of 1/64")
    bits = [1, 1] + [0] * 63 + [1]
    assert conversion_post.figures(made_up_run(bits), -40, VDD / 2)["ones"] == 1


@pytest.mark.parametrize("iref", [0.45, 0.9])
def test_known_iref_voltage(iref):
    print(f"iref held at {iref} V reads {iref} V")
    assert conversion_post.figures(made_up_run([0, 1] * 35, iref=iref), 25, VDD / 2)["iref_v"] == pytest.approx(iref)


@pytest.mark.parametrize("delay_ns", [2.0, 4.0])
def test_known_decision_delay(delay_ns):
    print(f"bs switching {delay_ns} ns after each strobe's rise reads {delay_ns} ns")
    found = conversion_post.figures(made_up_run([0, 1] * 35, bs_delay=delay_ns * 1e-9), 25, VDD / 2)
    assert found["bs_delay_ns"] == pytest.approx(delay_ns, abs=0.01)


@pytest.mark.parametrize("slow", [10, 60])
def test_decision_delay_takes_the_longest(slow):
    print(f"one decision of 70 takes 6 ns, the rest 2 ns: the figure is 6 ns wherever the slow one lies ({slow})")
    found = conversion_post.figures(made_up_run([0, 1] * 35, bs_delay=lambda index: 6e-9 if index == slow else 2e-9),
                                    25, VDD / 2)
    assert found["bs_delay_ns"] == pytest.approx(6.0, abs=0.01)


def test_bs_that_never_switches_fails():
    table = made_up_run([0, 1] * 35)
    table["v(bs)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="never switched"):
        conversion_post.figures(table, 25, VDD / 2)


def test_current_in_microamps():
    print("a steady 123 uA reads 123")
    found = conversion_post.figures(made_up_run([0, 1] * 35, idd=123e-6), 125, VDD / 2)
    assert found["idd_ua"] == pytest.approx(123.0, rel=1e-6)


def test_current_over_the_counted_periods_only():
    print("400 uA during reset, lead-in and after the last decision, 123 uA over the 64 counted periods")
    first, last = strobe_end(3 + 1), strobe_end(3 + 1 + 64)
    found = conversion_post.figures(made_up_run([0, 1] * 35, idd=lambda t: np.where((t >= first) & (t <= last), 123e-6, 400e-6)),
                                    25, VDD / 2)
    assert found["idd_ua"] == pytest.approx(123.0, rel=1e-4)


@pytest.mark.parametrize("swing", [(0.4, -0.3), (-0.3, 0.4), (0.3, -0.4), (-0.4, 0.3)])
def test_peak_swing_either_sign(swing):
    print(f"peak swing of {swing}")
    found = conversion_post.figures(made_up_run([0, 1] * 35, swing=swing), 25, VDD / 2)
    assert found["swing_peak_v"] == pytest.approx(0.4, abs=0.01)


def test_lost_clock_edge_fails():
    print("a strobe one slot late, as after a lost clock edge, must fail")
    strobe = 2 * (3 + 20)
    table = made_up_run([0, 1] * 35, moved=[("v(cmp_clk)", strobe, SLOT), ("v(cmp_clk)", strobe + 1, SLOT)])
    with pytest.raises(ValueError, match="apart"):
        conversion_post.figures(table, 25, VDD / 2)


def test_edges_on_the_grid_pass():
    print("every switch edge 0.4 ns after the clock: the run passes and reports 0.4 ns")
    found = conversion_post.figures(made_up_run([0, 1] * 35), 25, VDD / 2)
    assert found["grid_offset_ns"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("signal, index, shift_ns", [
    ("v(chop)", 400, 1.5), ("v(chop)", 401, -1.5), ("v(ph)", 300, 1.5), ("v(ph)", 301, -1.5),
    ("v(cmp_clk)", 2 * 30, 1.5), ("v(cmp_clk)", 2 * 30 + 1, -1.5), ("v(chop)", 220, 4.0), ("v(ph)", 2000, 9.0)])
def test_edge_off_the_grid_fails(signal, index, shift_ns):
    print(f"edge {index} of {signal} moved by {shift_ns:+} ns from 0.4 ns after the clock must fail")
    table = made_up_run([0, 1] * 35, moved=[(signal, index, shift_ns * 1e-9)])
    with pytest.raises(ValueError, match=r"v\(" + signal[2:-1] + r"\).*clock's rising edge"):
        conversion_post.figures(table, 25, VDD / 2)


@pytest.mark.parametrize("shift_ns", [0.55, -1.35])
def test_edge_just_inside_the_grid_passes(shift_ns):
    print(f"an edge moved by {shift_ns:+} ns lands {0.4 + shift_ns:+.2f} ns from the clock and passes")
    found = conversion_post.figures(made_up_run([0, 1] * 35, moved=[("v(chop)", 500, shift_ns * 1e-9)]), 25, VDD / 2)
    assert found["grid_offset_ns"] == pytest.approx(abs(0.4 + shift_ns), abs=0.01)


def test_grid_is_the_clock_not_the_switches():
    print("every switch edge 1.5 ns after the clock must fail, though all are evenly spaced")
    with pytest.raises(ValueError, match="clock's rising edge"):
        conversion_post.figures(made_up_run([0, 1] * 35, delay=1.5e-9), 25, VDD / 2)


def test_one_late_clock_edge_does_not_move_the_grid():
    print("the first clock edge 5 ns late, the switches on time: the grid stays on the other clock edges")
    found = conversion_post.figures(made_up_run([0, 1] * 35, late_ticks=[(0, 5e-9)]), 25, VDD / 2)
    assert found["grid_offset_ns"] == pytest.approx(0.4, abs=0.01)


def test_switch_after_a_late_clock_edge_fails():
    print("a clock edge 6 ns late carries the switch edges after it off the grid")
    slot = 32 * 10 + 7
    table = made_up_run([0, 1] * 35, late_ticks=[(slot, 6e-9)], moved=[("v(chop)", slot - 1, 6e-9)])
    with pytest.raises(ValueError, match="chop"):
        conversion_post.figures(table, 25, VDD / 2)


@pytest.mark.parametrize("signal", ["v(clk)", "v(chop)", "v(ph)"])
def test_flat_grid_signal_fails(signal):
    print(f"a run in which {signal} never switches must fail")
    table = made_up_run([0, 1] * 35)
    table[signal] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="rises 0 times|no edge"):
        conversion_post.figures(table, 25, VDD / 2)


def test_short_run_fails():
    with pytest.raises(ValueError, match="decisions"):
        conversion_post.figures(made_up_run([0, 1] * 30), 25, VDD / 2)


def test_reset_that_never_ends_fails():
    table = made_up_run([0, 1] * 35)
    table["v(int_rst)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError, match="int_rst"):
        conversion_post.figures(table, 25, VDD / 2)


def write_table(path, table, names):
    rows = np.column_stack([table["time"]] + [table[name] for name in names])
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))


def test_table_round_trip(tmp_path):
    print("a table written as wrdata does and read back gives the same figures")
    table = made_up_run([0, 1] * 35)
    write_table(tmp_path / "conversion.txt", table, conversion_post.COLUMNS)
    read = waveform.read_table(tmp_path / "conversion.txt", conversion_post.COLUMNS)
    found = conversion_post.figures(read, 25, VDD / 2)
    assert found["bitstream_mean"] == pytest.approx(0.5)
    assert found["grid_offset_ns"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("missing", ["v(clk)", "v(chop)", "v(ph)", "v(cmp_clk)", "idd", "v(iref)"])
def test_table_without_a_column_fails(tmp_path, missing):
    print(f"a table without {missing} must fail")
    table = made_up_run([0, 1] * 35)
    write_table(tmp_path / "conversion.txt", table, [name for name in conversion_post.COLUMNS if name != missing])
    with pytest.raises(ValueError, match="lacks"):
        waveform.read_table(tmp_path / "conversion.txt", conversion_post.COLUMNS)


HEADER = " ".join(["time", *conversion_post.COLUMNS])
ROW = " ".join(str(n) for n in range(len(conversion_post.COLUMNS) + 1))


@pytest.mark.parametrize("text", ["", "time v(bs)\n0 0\n1e-9 1\n", f"{HEADER}\n{ROW.replace('3', 'x')}\n{ROW}\n",
                                  f"{HEADER}\n{ROW}\n{ROW.rsplit(' ', 1)[0]}\n", f"{HEADER}\n1 {ROW[2:]}\n0 {ROW[2:]}\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "conversion.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waveform.read_table(path, conversion_post.COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        waveform.read_table(tmp_path / "absent.txt", conversion_post.COLUMNS)


def test_post_script_fails_without_its_table(tmp_path, monkeypatch, capsys):
    print("the script exits non-zero and prints no figure when the deck wrote nothing")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert conversion_post.main() != 0
    assert " = " not in capsys.readouterr().out


def test_crossings_both_directions():
    time = np.linspace(0, 1, 10001)
    value = np.sin(2 * np.pi * 3 * time)
    assert waveform.crossings(time, value, 0.5, rising=True) == pytest.approx([1 / 36, 1 / 3 + 1 / 36, 2 / 3 + 1 / 36], abs=1e-4)
    assert waveform.crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 36, 1 / 3 + 5 / 36, 2 / 3 + 5 / 36], abs=1e-4)


def test_average_of_a_ramp():
    time = np.array([0.0, 0.3, 1.0, 2.0])
    assert waveform.average(time, time * 2, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        waveform.average(time, time, 1.5, 2.5)


def test_smoothing_is_centred():
    print("a centred average keeps a ramp where it is and removes a ripple of one window")
    time = np.linspace(0, 10e-6, 100001)
    ramp = 1e5 * time
    ripple = 0.3 * np.sin(2 * np.pi * time / 1e-6)
    grid, averaged = waveform.smoothed(time, ramp + ripple, 1e-6)
    assert np.max(np.abs(averaged - 1e5 * grid)) < 2e-3
    with pytest.raises(ValueError):
        waveform.smoothed(time, ramp, 20e-6)

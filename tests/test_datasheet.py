"""Datasheet tables and the readers behind them"""

import math
import shutil
from pathlib import Path

import pytest

import analytic
import datasheet
import datasheet_read as read

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = {"tt": 25.0, "ss_cold": -40.0, "ss_hot": 125.0, "ff_hot": 125.0}
HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def values(tmp_path, text):
    return read.read_values(write(tmp_path, "values.csv", HEADER + text))


# values.csv

def test_values_read_corner_setting_and_sample(tmp_path):
    print("a plain corner, a temperature setting and a mismatch sample")
    found = values(tmp_path, "noise,tt,7.2,nV/rtHz,schematic\ngain,ss_hot temp=-40,96.4,dB,extracted\n"
                             "offset_shift,ss_hot sample 3,0.0014,,model\n")
    assert [(v.row, v.corner, v.setting, v.sample, v.value, v.netlist) for v in found] == [
        ("noise", "tt", "", 0, 7.2, "schematic"),
        ("gain", "ss_hot", "temp=-40", 0, 96.4, "extracted"),
        ("offset_shift", "ss_hot", "", 3, 0.0014, "model")]


@pytest.mark.parametrize("text", [
    "noise,tt,seven,nV/rtHz,schematic\n",
    "noise,tt,nan,nV/rtHz,schematic\n",
    "noise,tt sample x,7.2,nV/rtHz,schematic\n",
    "noise,,7.2,nV/rtHz,schematic\n",
    "noise,tt,7.2,nV/rtHz,layout\n",
    "noise,tt,7.2,nV/rtHz\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    print(f"values.csv holding {text!r} fails")
    with pytest.raises(ValueError):
        values(tmp_path, text)


def test_values_with_other_columns_or_no_file_fail(tmp_path):
    with pytest.raises(ValueError):
        read.read_values(write(tmp_path, "values.csv", "row,corner,value\nnoise,tt,7.2\n"))
    with pytest.raises(ValueError, match="make test"):
        read.read_values(tmp_path / "absent.csv")


# post.log

def test_figures_of_a_post_log_among_its_prose(tmp_path):
    path = write(tmp_path, "post.log", "noise_post: 33 noise points at 25 C\nvn_nv = 7.2026\netf_nv = 10.8123\n"
                                       "vn_nv is an estimate from .noise\n")
    assert read.read_figures(path, ["vn_nv", "etf_nv"]) == {"vn_nv": 7.2026, "etf_nv": 10.8123}


@pytest.mark.parametrize("text", ["vn_nv = 7.2\n", "vn_nv = 7.2\netf_nv = n/a\n", "vn_nv = 7.2\netf_nv = inf\n",
                                  "vn_nv = 7.2\nvn_nv = 7.3\netf_nv = 10\n", ""])
def test_missing_or_garbled_figures_fail(tmp_path, text):
    print(f"post.log holding {text!r} fails")
    with pytest.raises(ValueError):
        read.read_figures(write(tmp_path, "post.log", text), ["vn_nv", "etf_nv"])


def test_conversion_cases_read_at_each_corner():
    print("each corner's case post.log gives its own mean")
    figures = datasheet.corner_figures(CASES, "conversion", CORNERS, ["bitstream_mean"])
    assert {corner: figures[corner]["bitstream_mean"] for corner in CORNERS} == {
        "tt": 0.5, "ss_cold": 0.3125, "ss_hot": 0.796875, "ff_hot": 0.8125}


def test_conversion_missing_at_one_corner_fails(tmp_path):
    shutil.copytree(CASES / "conversion", tmp_path / "conversion")
    (tmp_path / "conversion" / "ss_hot" / "post.log").unlink()
    with pytest.raises(ValueError, match="ss_hot"):
        datasheet.corner_figures(tmp_path, "conversion", CORNERS, ["bitstream_mean"])


# linearity.csv

def test_linearity_case():
    table = read.read_linearity(CASES / "linearity.csv")
    assert list(table["temperature_c"]) == [-40, 25, 125]
    assert list(table["phase_error_mdeg"]) == [1.5, -0.5, 2.0]
    assert table["mean"][1] == pytest.approx(0.508446, abs=1e-6)
    assert table["phase_law_mdeg"][1] == pytest.approx(43809.531)


@pytest.mark.parametrize("old, new", [("error_mdeg", "error"), ("\n125,", "\n20,"), ("0.508446", "0.5o8"),
                                      ("1.5\n", "\n")])
def test_garbled_linearity_fails(tmp_path, old, new):
    print(f"linearity.csv with {old!r} turned into {new!r} fails")
    text = (CASES / "linearity.csv").read_text()
    assert old in text
    with pytest.raises(ValueError):
        read.read_linearity(write(tmp_path, "linearity.csv", text.replace(old, new, 1)))


def test_missing_linearity_fails(tmp_path):
    with pytest.raises(ValueError, match="model-records"):
        read.read_linearity(tmp_path / "linearity.csv")


# rows table

SPECS = [
    {"name": "lag", "figure": "lag.extra_mdeg", "max": 40, "unit": "mdeg"},
    {"name": "margin", "figure": "stability.deg", "min": 55, "unit": "deg"},
    {"name": "current", "figure": "conversion.idd_ua", "max": 300, "unit": "uA", "corners": ["tt"]},
    {"name": "shift", "figure": "charge.offset_shift", "max": 0.005, "samples": 2},
    {"name": "agreement", "figure": "model.agreement", "max": 0.02},
]


def rows_of(tmp_path, text, pending=("agreement",), specs=SPECS):
    lines = datasheet.results_table(specs, values(tmp_path, text), CORNERS, {name: "" for name in pending})
    return {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}


def every_corner(row, unit, netlist="schematic", **special):
    return "".join(f"{row},{corner},{special.get(corner, 1)},{unit},{netlist}\n" for corner in CORNERS)


@pytest.mark.parametrize("order", [(-40, 125), (125, -40)])
def test_worst_of_a_sweep_in_either_order(tmp_path, order):
    print(f"the worst of two temperatures, listed as {order}, is the smaller margin and the larger lag")
    margins = {-40: 61.0, 125: 58.5}
    lags = {-40: 29.0, 125: 31.5}
    text = every_corner("current", "uA") + "shift,tt sample 1,0.001,,schematic\nshift,tt sample 2,0.002,,schematic\n"
    for corner in CORNERS:
        for temp in order:
            text += f"margin,{corner} temp={temp},{margins[temp]},deg,schematic\n"
            text += f"lag,{corner} temp={temp},{lags[temp]},mdeg,extracted\n"
    rows = rows_of(tmp_path, text)
    assert rows["margin"] == "| margin | at least 55 deg | 58.5 (S) | 58.5 (S) | 58.5 (S) | 58.5 (S) | stability bench, `make test` |"
    assert rows["lag"].startswith("| lag | at most 40 mdeg | 31.5 (E) |")
    assert rows["shift"].split(" | ")[2] == "0.002 (S)"


def test_miss_in_bold_pending_and_not_judged(tmp_path):
    text = (every_corner("lag", "mdeg", ss_hot=41.5) + every_corner("margin", "deg")
            + "current,tt,290,uA,schematic\nshift,tt sample 1,0.001,,schematic\n")
    rows = rows_of(tmp_path, text)
    assert rows["lag"].split(" | ")[4] == "**41.5** (S)"
    assert rows["current"] == "| current | at most 300 uA | 290 (S) | not judged | not judged | not judged | conversion bench, `make test` |"
    assert rows["shift"].split(" | ")[3] == "not judged"
    assert rows["agreement"] == "| agreement | at most 0.02 | pending | pending | pending | pending | model bench, not built yet |"


def test_row_missing_at_a_judged_corner_fails(tmp_path):
    text = every_corner("margin", "deg") + "lag,tt,30,mdeg,schematic\ncurrent,tt,290,uA,schematic\n" \
           "shift,tt sample 1,0.001,,schematic\n"
    with pytest.raises(ValueError, match="lag has no value at ss_cold"):
        rows_of(tmp_path, text)


def test_row_without_values_off_the_pending_list_fails(tmp_path):
    text = every_corner("margin", "deg") + every_corner("lag", "mdeg") + "current,tt,290,uA,schematic\n" \
           "shift,tt sample 1,0.001,,schematic\n"
    with pytest.raises(ValueError, match="agreement"):
        rows_of(tmp_path, text, pending=())


def test_limits_of_the_project_read():
    specs = read.read_specs([datasheet.LIMITS, datasheet.CONFIG])
    names = [spec["name"] for spec in specs]
    assert names[0] == "conversion_typical" and "offset_shift" in names and len(names) == len(set(names))
    assert read.read_corners(datasheet.LIMITS) == CORNERS


# analytic law

def test_analytic_table_known_answer():
    print("the law gives 0.5084 at 25 C, and its slope matches the rise from -40 to 125 C in size")
    lines = datasheet.analytic_table([-40, 25, 125])
    assert lines[2].startswith("| -40 | 0.3170 |") and lines[3].startswith("| 25 | 0.5084 |")
    slope = float(lines[3].split(" | ")[2].rstrip(" |"))
    assert 0.5 * (0.8048 - 0.3170) / 165 < slope < 2 * (0.8048 - 0.3170) / 165


# accuracy

CASE_LAW = (30.0, -0.2, 0.0021)


def test_law_table_known_answer():
    print("50 mdeg of readout phase adds 0.05 deg times the slope to the sensor's mean")
    lines = datasheet.law_table((50.0, 0.0, 0.0), [-40, 25, 125])
    assert lines[2] == "| -40 | 35.111 | 50.0 | 0.31704 | 0.31812 |"
    assert lines[3] == "| 25 | 43.810 | 50.0 | 0.50845 | 0.50955 |"
    assert lines[4] == "| 125 | 56.835 | 50.0 | 0.80485 | 0.80604 |"
    print("a law rising by 1 mdeg/C gives 75 mdeg at 25 C")
    assert datasheet.law_table((50.0, 1.0, 0.0), [25])[2] == "| 25 | 43.810 | 75.0 | 0.50845 | 0.51010 |"


def test_phase_table_from_cases():
    print("the case's phases against P(T) = 30 - 0.2 T + 0.0021 T^2, in mdeg and in K at 0.132 deg/K")
    figures = datasheet.corner_figures(CASES, "charge", CORNERS, datasheet.PHASE_FIGURES)
    lines = datasheet.phase_table(figures, CORNERS, CASE_LAW)
    assert lines[2:] == ["| tt (25 C) | 33.3 | 0.252 | 26.3 | 7.0 | 0.053 |",
                         "| ss_cold (-40 C) | 55.0 | 0.417 | 41.4 | 13.6 | 0.103 |",
                         "| ss_hot (125 C) | 60.0 | 0.455 | 37.8 | 22.2 | 0.168 |",
                         "| ff_hot (125 C) | 20.0 | 0.152 | 37.8 | 17.8 | 0.135 |"]


def test_phase_table_against_another_law_fails():
    figures = datasheet.corner_figures(CASES, "charge", CORNERS, datasheet.PHASE_FIGURES)
    with pytest.raises(ValueError, match="another law"):
        datasheet.phase_table(figures, CORNERS, (30.0, -0.2, 0.0))


def test_offset_table_from_cases():
    print("0.000222 of mean is 10 mdeg and 0.0758 K")
    shown = {"tt": 25.0, "ss_hot": 125.0}
    lines = datasheet.offset_table(datasheet.sample_figures(CASES, "charge", shown, datasheet.OFFSET_FIGURES), shown)
    assert len(lines) == 12
    assert lines[2] == "| tt (25 C) | 1 | 0.00022 | 10.0 | 0.076 | 0.00044 | 20.0 | 0.152 |"
    assert lines[6] == "| tt (25 C) | 5 | 0.00111 | 50.0 | 0.379 | 0.00222 | 100.0 | 0.758 |"
    assert lines[8] == "| ss_hot (125 C) | 2 | 0.00444 | 200.0 | 1.515 | 0.00002 | 1.0 | 0.008 |"


def test_offset_table_with_a_missing_sample_fails(tmp_path):
    shutil.copytree(CASES / "charge", tmp_path / "charge")
    (tmp_path / "charge" / "ss_hot_sample_4" / "post.log").unlink()
    with pytest.raises(ValueError, match="ss_hot_sample_4"):
        datasheet.sample_figures(tmp_path, "charge", {"tt": 25.0, "ss_hot": 125.0}, datasheet.OFFSET_FIGURES)


def test_offset_table_without_the_heater_off_figure_fails(tmp_path):
    shutil.copytree(CASES / "charge", tmp_path / "charge")
    path = tmp_path / "charge" / "tt_sample_2" / "post.log"
    path.write_text(path.read_text().replace("offset_shift_off", "offset_shift_of"))
    with pytest.raises(ValueError, match="offset_shift_off"):
        datasheet.sample_figures(tmp_path, "charge", {"tt": 25.0}, datasheet.OFFSET_FIGURES)


# headroom and crossed tables

HEADROOM = ("| Device | tt | ss_cold | ss_hot | ff_hot | cross_a | cross_b |\n|---|---|---|---|---|---|---|\n"
            "| pair | 139 | 121 | 114 | 150 | {a} | {b} |\n| sink | 102 | **50** | 123 | 120 | 90 | 95 |\n")


@pytest.mark.parametrize("a, b, least, at", [(93, 101, "93", "cross_a"), (101, 93, "93", "cross_b"),
                                             (40, 60, "**40**", "cross_a")])
def test_headroom_least_crossing_in_either_order(tmp_path, a, b, least, at):
    header, rows = read.read_markdown_table(write(tmp_path, "headroom.md", "# H\n\n" + HEADROOM.format(a=a, b=b)))
    lines = datasheet.headroom_table(header, rows, list(CORNERS))
    assert lines[2] == f"| pair | 139 | 121 | 114 | 150 | {least} | {at} |"
    assert lines[3] == "| sink | 102 | **50** | 123 | 120 | 90 | cross_a |"


@pytest.mark.parametrize("text", ["no table here\n", HEADROOM.format(a="n/a", b=1),
                                  HEADROOM.format(a=1, b=1).replace("| ff_hot ", "| ff_cold "),
                                  HEADROOM.format(a=1, b="1 | 2")])
def test_garbled_headroom_fails(tmp_path, text):
    with pytest.raises(ValueError):
        datasheet.headroom_table(*read.read_markdown_table(write(tmp_path, "headroom.md", text)), list(CORNERS))


CROSSED = "| Row | Limit | a | b |\n|---|---|---|---|\n| lag | at most 40 mdeg | {0} | {1} |\n" \
          "| margin | at least 55 deg | {1} | {0} |\n"


@pytest.mark.parametrize("first, second", [(30, 50), (50, 30)])
def test_crossed_worst_in_either_order(tmp_path, first, second):
    header, rows = read.read_markdown_table(write(tmp_path, "crossed.md", CROSSED.format(first, second)))
    lines = datasheet.crossed_table(header, rows)
    print(f"{first} and {second} at a and b: the larger lag and the smaller margin both stand where the lag is {second}")
    corner = "b" if second > first else "a"
    assert lines[2] == f"| lag | at most 40 mdeg | **50** | {corner} |"
    assert lines[3] == f"| margin | at least 55 deg | **30** | {corner} |"


@pytest.mark.parametrize("text", [CROSSED.format(30, "not run"), CROSSED.format(30, 31).replace("at most", "below")])
def test_garbled_crossed_fails(tmp_path, text):
    with pytest.raises(ValueError):
        datasheet.crossed_table(*read.read_markdown_table(write(tmp_path, "crossed.md", text)))


# generated blocks

def marked(name, body):
    return (f"intro\n<!-- generated by scripts/datasheet.py (make datasheet): {name}; do not edit -->\n{body}\n"
            f"<!-- end of {name} -->\nafter\n")


def test_block_replaced_between_its_markers():
    text = datasheet.replace_block(marked("wake", "old"), "wake", ["new 1", "new 2"])
    assert text == marked("wake", "new 1\nnew 2")


@pytest.mark.parametrize("text", ["intro\n", marked("wake", "x") + marked("wake", "y"), marked("noise", "x")])
def test_block_without_a_single_pair_of_markers_fails(text):
    with pytest.raises(ValueError):
        datasheet.replace_block(text, "wake", ["new"])


# electrical table

ELECTRICAL_CASE = {
    "conversion": {"iref_v": (0.52, 0.586, 0.45, 0.48), "bs_delay_ns": (0.8, 1.6, 1.2, 0.6), "idd_ua": (290, 187, 361, 455)},
    "wake": {"iref_pd_v": (1.2, 1.08, 1.08, 1.32)},
    "heater": {"on_current_ma": (4.0, 3.6, 3.5, 4.4)},
    "lag": {"etfp_ff": (196.5, 190.0, 200.0, 205.0), "etfn_ff": (195.2, 189.0, 199.0, 204.0)},
}


def electrical_case(folder):
    for bench, figures in ELECTRICAL_CASE.items():
        for index, corner in enumerate(CORNERS):
            run = folder / bench / corner
            run.mkdir(parents=True)
            (run / "post.log").write_text("".join(f"{name} = {values[index]}\n" for name, values in figures.items()))
    return folder


def test_electrical_table_known_answer(tmp_path):
    print("each row takes its own bench's figure at each corner")
    rows = [(f"{bench}.{name}", about, unit) for bench, name, about, unit in datasheet.ELECTRICAL_FIGURES]
    lines = datasheet.figure_table(datasheet.electrical_figures(electrical_case(tmp_path), CORNERS), list(CORNERS), rows)
    table = {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}
    assert table["iref pin voltage while converting, the reference's compliance"].endswith("| 0.52 | 0.586 | 0.45 | 0.48 |")
    assert table["etfn capacitance at 115 kHz"].endswith("| 195.2 | 189 | 199 | 204 |")
    assert table["bs valid after cmp_clk rises, longest of the conversion"].endswith("| 0.8 | 1.6 | 1.2 | 0.6 |")
    assert table["Heater current while on, 288 Ohm heater"].endswith("| 4 | 3.6 | 3.5 | 4.4 |")


def test_electrical_table_without_a_bench_fails(tmp_path):
    electrical_case(tmp_path)
    shutil.rmtree(tmp_path / "lag")
    with pytest.raises(ValueError, match="lag"):
        datasheet.electrical_figures(tmp_path, CORNERS)

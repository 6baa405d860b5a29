"""Table of the rows at the crossed corners"""

import pytest

import crossed_table


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_of_a_minimum_and_a_maximum_in_either_order():
    assert crossed_table.worst([60.0, 55.0], 45, None) == 55.0
    assert crossed_table.worst([55.0, 60.0], 45, None) == 55.0
    assert crossed_table.worst([30.0, 28.0], None, 40) == 30.0
    assert crossed_table.worst([28.0, 30.0], None, 40) == 30.0


def test_table_marks_a_miss(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "gain,a temp=-40,85,dB,schematic\ngain,a temp=125,78,dB,schematic\ngain,b,90,dB,schematic\n")
    rows = crossed_table.read_values(path, ["a", "b"])
    lines = crossed_table.table(rows, {"gain": (80, None, "dB")}, ["a", "b"])
    assert lines[2] == "| gain | at least 80 dB | **78** | 90 |"


def test_row_without_a_run_reads_not_run(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nlag,a,30,mdeg,schematic\n")
    lines = crossed_table.table(crossed_table.read_values(path, ["a", "b"]), {"lag": (None, 40, "mdeg")}, ["a", "b"])
    assert lines[2] == "| lag | at most 40 mdeg | 30 | not run |"


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nlag,elsewhere,30,mdeg,schematic\n",
    "row,where,value,unit,netlist\nlag,a,thirty,mdeg,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        crossed_table.read_values(write(tmp_path, text), ["a", "b"])


def test_row_without_a_limit_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nlag,a,30,mdeg,schematic\n")
    with pytest.raises(ValueError):
        crossed_table.table(crossed_table.read_values(path, ["a"]), {}, ["a"])


def test_limits_read_from_a_configuration(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "lag"\nfigure = "lag.x"\nmax = 40\nunit = "mdeg"\n'
                    '[[spec]]\nname = "gain"\nfigure = "stability.g"\nmin = 80\nunit = "dB"\n')
    assert crossed_table.limits([path], ["lag"]) == {"lag": (None, 40, "mdeg")}
    assert len(crossed_table.limits([path])) == 2


def test_row_of_a_bench_that_gave_nothing_reads_not_run(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nlag,a,30,mdeg,schematic\n")
    bounds = {"lag": (None, 40, "mdeg"), "wake_time": (None, 20, "us")}
    lines = crossed_table.table(crossed_table.read_values(path, ["a"]), bounds, ["a"])
    assert lines[3] == "| wake_time | at most 20 us | not run |"

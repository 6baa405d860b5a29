"""Figures of the headroom bench on written operating points"""

import pytest

import headroom_post


def write(tmp_path, text):
    path = tmp_path / "headroom.txt"
    path.write_text(text)
    return path


def test_margins_of_both_polarities(tmp_path):
    print("an NMOS 0.30 V over 0.20 V and a PMOS -0.25 V over -0.10 V")
    path = write(tmp_path, "v-sweep vds_a vdsat_a vds_b vdsat_b\n0 0.30 0.20 -0.25 -0.10\n")
    found = headroom_post.margins(headroom_post.read_operating_point(path))
    assert found == pytest.approx({"a": 100.0, "b": 150.0})


def test_triode_reads_negative(tmp_path):
    path = write(tmp_path, "v-sweep vds_a vdsat_a\n0 0.139 0.168\n")
    assert headroom_post.margins(headroom_post.read_operating_point(path))["a"] == pytest.approx(-29.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_margin_in_either_order(tmp_path, order, capsys, monkeypatch):
    rows = {"a": ("0.30", "0.20"), "b": ("0.15", "0.10")}
    header = " ".join(f"vds_{name} vdsat_{name}" for name in order)
    row = " ".join(f"{rows[name][0]} {rows[name][1]}" for name in order)
    write(tmp_path, f"v-sweep {header}\n0 {row}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    headroom_post.main()
    assert "least_margin_mv = 50" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "v-sweep vds_a vdsat_a\n",
    "v-sweep vds_a vdsat_a\n0 0.3\n",
    "v-sweep vds_a vdsat_a\n0 0.3 x\n",
    "v-sweep vds_a vdsat_b\n0 0.3 0.2\n",
    "v-sweep vds_a vdsat_a\n0 0.3 0.2\n0 0.3 0.2\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = write(tmp_path, text)
    with pytest.raises(ValueError):
        headroom_post.margins(headroom_post.read_operating_point(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        headroom_post.read_operating_point(tmp_path / "headroom.txt")


def test_table_marks_thin_margins():
    import headroom_table
    lines = headroom_table.table({"tt": {"pair": 120.0, "sink": 49.0}, "ss_hot": {"pair": 60.0, "sink": -29.0}})
    assert lines[2] == "| pair | 120 | 60 |"
    assert lines[3] == "| sink | **49** | **-29** |"


def test_table_refuses_different_devices():
    import headroom_table
    with pytest.raises(ValueError):
        headroom_table.table({"tt": {"pair": 120.0}, "ss_hot": {"sink": 60.0}})

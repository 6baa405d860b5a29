"""Decks of the model bench made whole for a corner"""

import pytest

import model_decks


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nr1 a b 1\n.ends\n.subckt bias a b\nr1 a b 1\n.ends\n")
    return header, netlist


def test_header_and_netlist_follow_the_title(corner, tmp_path):
    print("the title stays first, then the header and the netlist")
    header, netlist = corner
    text = model_decks.rebuild("* my deck\nv1 a 0 1\n.end\n", header, netlist, root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["* my deck", f".include {header}", f".include {netlist}"]
    assert lines[3] == "v1 a 0 1"


def test_includes_are_resolved_and_cells_dropped(corner, tmp_path):
    print("a relative include comes from benches/, and a copy of a netlist cell is dropped")
    header, netlist = corner
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "sensor.spice").write_text(".subckt sensor a b\nr1 a b 1\n.ends\n")
    (tmp_path / "core.spice").write_text(".subckt CORE a b\nr1 a b 2\n.ends\n")
    deck = "* deck\n.include sensor.spice\n.include ../core.spice\n.model c d_cosim(sim_args=[\"$ROOT/build/Ctrl.vvp\"])\n"
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "Ctrl.vvp").write_text("image")
    run = tmp_path / "Run"
    run.mkdir()
    text = model_decks.rebuild(deck, header, netlist, root=tmp_path, folder=run)
    assert f".include {benches / 'sensor.spice'}" in text
    assert "core.spice dropped" in text and f".include {tmp_path / 'core.spice'}" not in text
    assert 'sim_args=["./ctrl.vvp"]' in text and "$ROOT" not in text
    assert (run / "ctrl.vvp").read_text() == "image"


def test_quoted_root_file_must_exist_and_have_a_folder(corner, tmp_path):
    print("a quoted $ROOT file that is missing, or has no folder to be copied into, fails")
    header, netlist = corner
    deck = "* deck\n.model c d_cosim(sim_args=[\"$ROOT/build/ctrl.vvp\"])\n"
    with pytest.raises(ValueError):
        model_decks.rebuild(deck, header, netlist, root=tmp_path, folder=tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "ctrl.vvp").write_text("image")
    with pytest.raises(ValueError):
        model_decks.rebuild(deck, header, netlist, root=tmp_path)


def test_kit_buffers_on_request(corner, tmp_path):
    print("buffers adds the kit's standard cells from $PDK_ROOT")
    header, netlist = corner
    text = model_decks.rebuild("* deck\n", header, netlist, root=tmp_path, environment={"PDK_ROOT": "/kit"},
                               buffers=True)
    assert ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" in text


@pytest.mark.parametrize("deck", ["v1 a 0 1\n", "* deck\n.include missing.spice\n",
                                  "* deck\n.include $NOKIT/x.spice\n"])
def test_bad_decks_fail(corner, tmp_path, deck):
    print(f"refused: {deck.splitlines()[-1]}")
    header, netlist = corner
    (tmp_path / "benches").mkdir()
    with pytest.raises(ValueError):
        model_decks.rebuild(deck, header, netlist, root=tmp_path, environment={})


def test_missing_netlist_fails(corner, tmp_path):
    header, _ = corner
    with pytest.raises(ValueError):
        model_decks.rebuild("* deck\n", header, tmp_path / "none.spice", root=tmp_path)


def test_failed_command_raises(tmp_path):
    print("a command that exits non-zero fails the run, and its CPU time is counted")
    cpu = []
    with pytest.raises(model_decks.RunError):
        model_decks.run(["sh", "-c", "exit 3"], tmp_path, "fail.log", cpu)
    assert len(cpu) == 1


def test_ngspice_error_in_log_fails(tmp_path):
    print("an ngspice deck with an unknown device fails")
    deck = tmp_path / "broken.spice"
    deck.write_text("* broken\nv1 a 0 1\nq1 a b c nokit\n.op\n.end\n")
    with pytest.raises(model_decks.RunError):
        model_decks.run_ngspice(deck)

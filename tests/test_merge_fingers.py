"""Merging of extracted transistor fingers"""

import pytest

import merge_fingers

HEAD = ["* core", ".subckt core a b c vss"]
TAIL = [".ends core"]


def mos(name, drain, gate, source, bulk="vss", w="6u", l="2u", ad="1p", as_="2p", pd="4u", ps="8u"):
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={w} l={l} pre_layout=0")


def transistors(lines):
    return [line for line in lines if line.startswith("X") and "sg13_lv" in line]


def test_parallel_fingers_add_up():
    print("two fingers of 6u, one of them reversed, make one 6u transistor with two copies")
    lines = HEAD + [mos("X1", "a", "b", "c"), mos("X2", "c", "b", "a")] + TAIL
    merged = transistors(merge_fingers.merge(lines))
    assert len(merged) == 1
    words = dict(word.split("=") for word in merged[0].split()[6:])
    assert merged[0].split()[1:5] == ["a", "b", "c", "vss"]
    assert float(words["w"]) == pytest.approx(6e-6)
    assert int(words["ng"]) == 1
    assert int(words["m"]) == 2
    assert float(words["ad"]) == pytest.approx(1.5e-12)
    assert float(words["as"]) == pytest.approx(1.5e-12)
    assert float(words["pd"]) == pytest.approx(6e-6)


def test_same_side_fingers_keep_their_sides():
    lines = HEAD + [mos("X1", "a", "b", "c"), mos("X2", "a", "b", "c")] + TAIL
    words = dict(word.split("=") for word in transistors(merge_fingers.merge(lines))[0].split()[6:])
    assert float(words["ad"]) == pytest.approx(1e-12)
    assert float(words["as"]) == pytest.approx(2e-12)


@pytest.mark.parametrize("other", [
    mos("X2", "a", "c", "b"),
    mos("X2", "a", "b", "c", l="1u"),
    mos("X2", "a", "b", "c", w="4u"),
    mos("X2", "a", "b", "c", bulk="a"),
    mos("X2", "a", "b", "vss"),
])
def test_different_devices_stay_apart(other):
    lines = HEAD + [mos("X1", "a", "b", "c"), other] + TAIL
    assert len(transistors(merge_fingers.merge(lines))) == 2


def test_dummy_on_one_net_is_left_out_and_the_rest_kept():
    lines = HEAD + [mos("X1", "vss", "vss", "vss"), "C1 a vss 1f", mos("X2", "a", "b", "c")] + TAIL
    result = merge_fingers.merge(lines)
    assert len(transistors(result)) == 1
    assert "C1 a vss 1f" in result
    assert result[-1] == ".ends core"


def test_transistor_without_areas_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(HEAD + ["X1 a b c vss sg13_lv_nmos w=6u l=2u"] + TAIL)


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("* nothing\n")
    with pytest.raises(ValueError):
        merge_fingers.main(source, tmp_path / "merged.spice")

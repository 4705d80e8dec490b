import copy
import math
import tomllib

import pytest

from items import characterise
from items.characterise import CharacteriseError

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"]


# slew index

def test_split_intervals_adds_midpoints():
    assert characterise.split_intervals([0.0183, 0.0567, 0.1701]) == pytest.approx(
        [0.0183, 0.0375, 0.0567, 0.1134, 0.1701], rel=1e-12, abs=0)


def test_split_intervals_lengths():
    assert len(characterise.split_intervals([float(k + 1) for k in range(7)])) == 13
    assert characterise.split_intervals([0.5]) == [0.5]


def test_split_intervals_rounds_to_nine_digits():
    assert characterise.split_intervals([0.1, 0.2]) == [0.1, 0.15, 0.2]


# added points

def grid(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


GOOD = """
[[added]]
cell = "demo_inv"
axis = "load"
value = 0.0122
reason = "between points"

[[added]]
cell = "demo_inv"
axis = "slew"
value = 0.5
reason = "off-grid check"

[[added]]
cell = "demo_nand"
axis = "load"
value = 0.03
reason = "off-grid check"
"""


def test_added_points_by_cell_and_axis(tmp_path):
    path = grid(tmp_path, GOOD)
    assert characterise.added_points("demo_inv", "load", path) == [0.0122]
    assert characterise.added_points("demo_inv", "slew", path) == [0.5]
    assert characterise.added_points("demo_nand", "load", path) == [0.03]
    assert characterise.added_points("demo_nand", "slew", path) == []


def test_added_points_empty_file(tmp_path):
    assert characterise.added_points("demo_inv", "load", grid(tmp_path, "")) == []


def test_added_points_without_reason_fails(tmp_path):
    path = grid(tmp_path, '[[added]]\ncell = "demo_inv"\naxis = "load"\nvalue = 0.01\n')
    with pytest.raises(CharacteriseError, match="exactly cell, axis, value and reason"):
        characterise.added_points("demo_inv", "load", path)


def test_added_points_extra_key_fails(tmp_path):
    path = grid(tmp_path, GOOD + 'index = 3\n')
    with pytest.raises(CharacteriseError, match="exactly cell, axis, value and reason"):
        characterise.added_points("demo_inv", "load", path)


def test_added_points_unknown_axis_fails(tmp_path):
    path = grid(tmp_path, GOOD.replace('axis = "slew"', 'axis = "temp"'))
    with pytest.raises(CharacteriseError, match="unknown axis 'temp'"):
        characterise.added_points("demo_inv", "load", path)


def test_added_points_garbled_toml_fails(tmp_path):
    path = grid(tmp_path, '[[added]]\ncell = demo_inv\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        characterise.added_points("demo_inv", "load", path)


def test_added_points_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.added_points("demo_inv", "load", tmp_path / "none.toml")


def test_project_grid_reads():
    for cell in ("sg13g2_nand2b_2", "sg13g2_buf_8", "sg13g2_xnor2_1"):
        for axis in ("slew", "load"):
            characterise.added_points(cell, axis)


# merge

INDEX = [0.001, 0.005, 0.02]


def test_merge_inserts_sorted():
    assert characterise.merge(INDEX, [0.01, 0.002], "load") == [0.001, 0.002, 0.005, 0.01, 0.02]
    assert characterise.merge(INDEX, [], "load") == INDEX


def test_merge_just_inside_ends():
    assert characterise.merge(INDEX, [0.00101, 0.01999], "load") == [0.001, 0.00101, 0.005, 0.01999, 0.02]


@pytest.mark.parametrize("value", [0.0009, 0.001, 0.02, 0.021, 0.005])
def test_merge_outside_or_repeated_fails(value):
    with pytest.raises(CharacteriseError, match=f"added load point {value} is not inside"):
        characterise.merge(INDEX, [0.01, value], "load")


# completeness

def complete():
    arc = {"pin": "Y", "related_pin": "A", "when": "B", "sense": "negative_unate", "timing_type": "combinational"}
    arc |= {name: [[1.0, 2.0], [3.0, 4.0]] for name in TABLES}
    single = {"pin": "X", "related_pin": "A", "when": "", "sense": "positive_unate",
              "timing_type": "combinational"} | {name: [[1.0, 2.0], [3.0, 4.0]] for name in TABLES}
    hidden = {"pin": "A", "when": "!B", "rise_energy": [0.5, 0.6], "fall_energy": [0.7, 0.8]}
    return {"cell": "demo_nand", "arcs": [single, arc], "hidden": [hidden]}


def test_check_complete_passes():
    characterise.check_complete(complete())


@pytest.mark.parametrize("hole", [None, math.nan, math.inf])
@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("place", [(0, 0), (1, 1), (0, 1)])
def test_check_complete_finds_arc_hole(hole, name, place):
    data = copy.deepcopy(complete())
    data["arcs"][1][name][place[0]][place[1]] = hole
    with pytest.raises(CharacteriseError, match=f"demo_nand A->Y when B: {name} has a hole"):
        characterise.check_complete(data)


def test_check_complete_names_single_input_arc():
    data = copy.deepcopy(complete())
    data["arcs"][0]["fall_energy"][1][0] = None
    with pytest.raises(CharacteriseError, match="demo_nand A->X when 1: fall_energy has a hole"):
        characterise.check_complete(data)


@pytest.mark.parametrize("hole", [None, math.nan])
@pytest.mark.parametrize("name", ["rise_energy", "fall_energy"])
@pytest.mark.parametrize("position", [0, 1])
def test_check_complete_finds_hidden_hole(hole, name, position):
    data = copy.deepcopy(complete())
    data["hidden"][0][name][position] = hole
    with pytest.raises(CharacteriseError, match=f"demo_nand A when !B: hidden {name} has a hole"):
        characterise.check_complete(data)

import re

import pytest

from items import cli, netlist, sample
from items.netlist import NetlistError

NAMES = ["sg13g2_nand2b_1", "sg13g2_nand2b_2", "sg13g2_nand2_1", "sg13g2_buf_8", "sg13g2_xnor2_1"]


# resolver on a fixed list

@pytest.mark.parametrize("name", ["nand2b_2", "sg13g2_nand2b_2"])
def test_short_and_full_name_give_the_cell(name):
    assert netlist.resolve_cell(name, NAMES) == "sg13g2_nand2b_2"


def test_part_of_a_name_lists_the_cells_that_hold_it():
    with pytest.raises(NetlistError, match=r"^'nand2b' is not a cell of the kit; "
                                           r"candidates: sg13g2_nand2b_1, sg13g2_nand2b_2$"):
        netlist.resolve_cell("nand2b", NAMES)


def test_unknown_name_lists_close_names():
    with pytest.raises(NetlistError, match=r"^'nand2b_3' is not a cell of the kit; candidates: .*sg13g2_nand2b_2"):
        netlist.resolve_cell("nand2b_3", NAMES)


def test_unknown_name_without_candidates():
    with pytest.raises(NetlistError, match=r"^'dfrbp_1' is not a cell of the kit$"):
        netlist.resolve_cell("dfrbp_1", NAMES)


@pytest.mark.parametrize("names", [NAMES + ["nand2b_2"], ["nand2b_2"] + NAMES])
def test_name_held_with_and_without_prefix_is_ambiguous(names):
    with pytest.raises(NetlistError, match=r"'nand2b_2' is ambiguous in the kit: .*nand2b_2.*nand2b_2"):
        netlist.resolve_cell("nand2b_2", names)


def test_cell_listed_twice_is_ambiguous():
    with pytest.raises(NetlistError, match="ambiguous"):
        netlist.resolve_cell("buf_8", NAMES + ["sg13g2_buf_8"])


def test_prefix_is_matched_whole():
    assert netlist.resolve_cell("xnor2_1", NAMES) == "sg13g2_xnor2_1"
    with pytest.raises(NetlistError, match="not a cell of the kit"):
        netlist.resolve_cell("g2_xnor2_1", NAMES)


@pytest.mark.parametrize("name", ["", " "])
def test_empty_name_fails(name):
    with pytest.raises(NetlistError, match="empty cell name"):
        netlist.resolve_cell(name, NAMES)


def test_long_candidate_list_is_cut():
    names = [f"sg13g2_inv_{number}" for number in range(14)]
    with pytest.raises(NetlistError, match=r"candidates: (sg13g2_inv_\d+, ){9}sg13g2_inv_\d+ and 4 more$"):
        netlist.resolve_cell("inv", names)


# the kit's own names

def test_kit_cells_resolve_by_short_name():
    names = netlist.cell_names()
    for cell in ("sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_nand2b_2", "sg13g2_buf_8",
                 "sg13g2_ebufn_2"):
        assert netlist.resolve_cell(cell.removeprefix("sg13g2_"), names) == cell
        assert netlist.resolve_cell(cell, names) == cell


def test_cell_list_splits_and_resolves():
    given = ["a221oi_1,mux2_1,xnor2_1", "nand2b_2, buf_8,ebufn_2", "sg13g2_buf_8"]
    assert cli.cell_list(given) == ["sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_nand2b_2",
                                    "sg13g2_buf_8", "sg13g2_ebufn_2"]
    assert cli.cell_list([]) == []


# commands

@pytest.fixture
def sampled(monkeypatch):
    found = []
    monkeypatch.setattr(sample, "main", lambda args: found.append(args.cells) or 0)
    return found


@pytest.mark.parametrize("given", ["nand2b_2", "sg13g2_nand2b_2"])
def test_sample_takes_both_forms(sampled, given):
    assert cli.main(["sample", "--cells", given, "--corner", "typ"]) == 0
    assert sampled == [["sg13g2_nand2b_2"]]


def test_sample_takes_the_specification_command_line(sampled):
    argv = ["sample", "--cells", "a221oi_1,mux2_1,xnor2_1,nand2b_2,buf_8,ebufn_2", "--corner", "typ",
            "--n", "200", "--seed", "7"]
    assert cli.main(argv) == 0
    assert sampled == [["sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_nand2b_2",
                        "sg13g2_buf_8", "sg13g2_ebufn_2"]]


@pytest.mark.parametrize("command", ["sample", "lib"])
@pytest.mark.parametrize("given, message", [
    ("nand2b_9", r"'nand2b_9' is not a cell of the kit; candidates: .*sg13g2_nand2b_"),
    ("nand2b", r"'nand2b' is not a cell of the kit; candidates: sg13g2_nand2b_1, sg13g2_nand2b_2$"),
])
def test_unknown_cell_is_refused(sampled, capsys, tmp_path, command, given, message):
    assert cli.main([command, "--cells", f"buf_8,{given}", "--build", str(tmp_path)]) == 2
    out = capsys.readouterr().out.strip()
    assert out.startswith(f"items {command}: ")
    assert re.search(message, out), out
    assert sampled == []
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("given", ["nand2b_2", "sg13g2_nand2b_2"])
def test_lib_takes_both_forms(capsys, tmp_path, given):
    assert cli.main(["lib", "--cells", given, "--build", str(tmp_path)]) == 1
    path = tmp_path / "typ" / "nominal" / "sg13g2_nand2b_2.json"
    assert capsys.readouterr().out.strip() == (
        f"{path} is missing; run `items sample --cells sg13g2_nand2b_2 --corner typ` first")


def test_missing_kit_is_refused(monkeypatch, capsys, sampled):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    assert cli.main(["sample", "--cells", "nand2b_2"]) == 2
    assert capsys.readouterr().out.startswith("items sample: ihp-sg13g2 not found under PDK_ROOT")
    assert sampled == []

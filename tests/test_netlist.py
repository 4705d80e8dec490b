from pathlib import Path

import pytest

from items import netlist
from items.netlist import Cell, Device, NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"


def near(value, rel=1e-9):
    # pytest.approx adds an absolute 1e-12, which is larger than the diffusion areas here
    return pytest.approx(value, rel=rel, abs=0)


def views(spice="cells.spice", cdl="cells.cdl", lef="cells.lef"):
    return {"cdl": CASES / cdl, "spice": CASES / spice, "lef": CASES / lef}


# numbers

@pytest.mark.parametrize("text, value", [
    ("3", 3.0),
    ("1.44u", 1.44e-6),
    ("130.00n", 130e-9),
    ("4.896e-13", 4.896e-13),
    ("2f", 2e-15),
    ("7p", 7e-12),
    ("5m", 5e-3),
    ("1.5M", 1.5e-3),
    ("2meg", 2e6),
    ("2MEG", 2e6),
    ("-2.5k", -2.5e3),
    ("1g", 1e9),
    ("1e-3u", 1e-9),
    (" 42 ", 42.0),
])
def test_number_reads_si_suffixes(text, value):
    assert netlist.number(text) == near(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2x", "u", "1.2 u", "1,2", "1.2uu", "nan"])
def test_number_refuses_garbled_text(text):
    with pytest.raises(NetlistError, match="not a number"):
        netlist.number(text)


@pytest.mark.parametrize("text", ["1.2.3", "."])
def test_number_refuses_repeated_point(text):
    with pytest.raises(NetlistError):
        netlist.number(text)


# cdl

CDL_SHORT = """.SUBCKT demo_bad Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
{device}
.ENDS
"""


@pytest.mark.parametrize("device", ["MN0 Y A VSS VSS", "MN0 Y A VSS VSS sg13_lv_nmos m=1 l=130n",
                                    "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u"])
def test_read_cdl_short_or_sizeless_device_fails(device):
    with pytest.raises(NetlistError):
        netlist.read_cdl(CDL_SHORT.format(device=device), "demo_bad")


def test_read_lef_garbled_size_fails():
    text = "MACRO demo\n  SIZE 1.2.3 BY 3.78 ;\nEND demo\n"
    with pytest.raises(NetlistError):
        netlist.read_lef_area(text, "demo")

def test_read_cdl_directions_and_devices():
    ports, directions, devices = netlist.read_cdl((CASES / "cells.cdl").read_text(), "demo_inv")
    assert ports == ["Y", "A", "VDD", "VSS"]
    assert directions == {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
    assert [device.name for device in devices] == ["P0", "N0"]
    pmos, nmos = devices
    assert pmos.kind == "pmos"
    assert pmos.nodes == ("Y", "A", "VDD", "VDD")
    assert pmos.w == near(1.12e-6)
    assert pmos.ng == 1
    # the nmos continues on a + line
    assert nmos.kind == "nmos"
    assert nmos.nodes == ("Y", "A", "VSS", "VSS")
    assert nmos.w == near(740e-9)
    assert nmos.l == near(130e-9)
    assert nmos.ng == 2
    assert nmos.m == 1


def test_read_cdl_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="demo_none not found"):
        netlist.read_cdl((CASES / "cells.cdl").read_text(), "demo_none")


def test_read_cdl_unknown_model_fails():
    with pytest.raises(NetlistError, match="unknown model demo_nmos"):
        netlist.read_cdl((CASES / "cells.cdl").read_text(), "demo_unknown_model")


def test_read_cdl_missing_direction_fails():
    with pytest.raises(NetlistError, match="no PININFO direction for Y"):
        netlist.read_cdl((CASES / "cells.cdl").read_text(), "demo_no_direction")


def test_read_cdl_unknown_direction_code_fails():
    with pytest.raises(NetlistError, match="unknown pin direction 'Y:X'"):
        netlist.read_cdl((CASES / "cells.cdl").read_text(), "demo_bad_code")


# spice geometry and lef

def test_read_spice_geometry():
    geometry = netlist.read_spice_geometry((CASES / "cells.spice").read_text(), "demo_inv")
    assert set(geometry) == {"P0", "N0"}
    nmos = geometry["N0"]
    assert nmos["nodes"] == ("Y", "A", "VSS", "VSS")
    assert nmos["model"] == "sg13_lv_nmos"
    assert nmos["w"] == near(740e-9)
    assert nmos["ng"] == 2
    assert nmos["as"] == near(2.516e-13)
    assert nmos["ad"] == near(1.406e-13)
    assert nmos["ps"] == near(2.9e-6)
    assert nmos["pd"] == near(1.5e-6)


def test_read_lef_area():
    assert netlist.read_lef_area((CASES / "cells.lef").read_text(), "demo_inv") == near(1.44 * 3.78)


def test_read_lef_missing_macro_fails():
    with pytest.raises(NetlistError, match="macro demo_none not found"):
        netlist.read_lef_area((CASES / "cells.lef").read_text(), "demo_none")


def test_read_lef_missing_size_fails():
    # demo_inv, which has a SIZE, follows in the file
    with pytest.raises(NetlistError, match="demo_nosize has no SIZE"):
        netlist.read_lef_area((CASES / "cells.lef").read_text(), "demo_nosize")


# whole cell

def test_read_cell_from_hand_views():
    cell = netlist.read_cell("demo_inv", views())
    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    assert cell.supplies == ["VDD", "VSS"]
    assert cell.area == near(5.4432)
    assert cell.device("N0").geometry == near({"as": 2.516e-13, "ad": 1.406e-13, "ps": 2.9e-6,
                                                        "pd": 1.5e-6})
    with pytest.raises(NetlistError, match="no device N9"):
        cell.device("N9")


@pytest.mark.parametrize("spice, message", [
    ("device_missing.spice", "N0 is in the CDL but not in the SPICE"),
    ("device_extra.spice", "list different devices"),
    ("nodes_differ.spice", "N0 connects differently"),
    ("width_differs.spice", "N0 w differs"),
])
def test_read_cell_mismatch_fails(spice, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_cell("demo_inv", views(spice=spice))


def test_read_cell_on_kit():
    cell = netlist.read_cell("sg13g2_nand2b_2")
    assert cell.ports == ["Y", "A_N", "B", "VDD", "VSS"]
    assert len(cell.devices) == 6
    assert sorted(device.name for device in cell.devices) == ["N0", "N1", "N2", "P0", "P1", "P2"]
    device = cell.device("N1")
    assert device.kind == "nmos"
    assert device.nodes == ("Y", "B", "net1", "VSS")
    assert device.w == near(1.44e-6)
    assert device.l == near(130e-9)
    assert device.ng == 2
    # as and ad exist only in the SPICE view
    assert device.geometry["as"] == near(4.896e-13)
    assert device.geometry["ad"] == near(2.736e-13)
    assert cell.area == near(3.84 * 3.78)
    assert cell.outputs == ["Y"]
    assert cell.inputs == ["A_N", "B"]
    assert "VDD" not in cell.outputs and "VSS" not in cell.outputs
    assert cell.directions["VDD"] == cell.directions["VSS"] == "inout"


# wrapper netlist

def test_wrapper_subckt_with_offsets():
    cell = netlist.read_cell("demo_inv", views())
    text = netlist.wrapper_subckt(cell, {"N0": {"dvt": 0.01, "dmu": -0.02, "dl": 1e-9, "dw": -2e-8}})
    assert text.splitlines() == [
        ".subckt demo_inv Y A VDD VSS",
        "XP0 Y A VDD VDD items_lv_pmos w=1.12e-06 l=1.3e-07 ng=1 m=1 as=3.808e-13 ad=3.808e-13"
        " ps=2.92e-06 pd=2.92e-06 dvt=0 dmu=0 dl=0 dw=0",
        "XN0 Y A VSS VSS items_lv_nmos w=7.4e-07 l=1.3e-07 ng=2 m=1 as=2.516e-13 ad=1.406e-13"
        " ps=2.9e-06 pd=1.5e-06 dvt=0.01 dmu=-0.02 dl=1e-09 dw=-2e-08",
        ".ends",
    ]


def test_wrapper_subckt_without_offsets_is_zero():
    cell = Cell("demo_one", ["D", "G", "S", "B"], {"D": "inout", "G": "input", "S": "inout", "B": "inout"}, [
        Device("N0", "nmos", "D", "G", "S", "B", 1e-6, 1.3e-7, 1, 2,
               {"as": 1e-13, "ad": 2e-13, "ps": 1e-6, "pd": 2e-6})])
    assert netlist.wrapper_subckt(cell).splitlines()[1] == (
        "XN0 D G S B items_lv_nmos w=1e-06 l=1.3e-07 ng=1 m=2 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06"
        " dvt=0 dmu=0 dl=0 dw=0")

import copy
import functools
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from items import kit, liberty
from items.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
THRESHOLDS = [
    f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
]


def demo():
    return json.loads((CASES / "demo_nand2b.json").read_text())


@functools.cache
def kit_parsed():
    return parse_liberty(kit.liberty_path("typ").read_text())


@pytest.fixture
def fake_kit(monkeypatch):
    def use(path):
        liberty._header.cache_clear()
        monkeypatch.setattr(kit, "liberty_path", lambda corner_name: Path(path))

    yield use
    liberty._header.cache_clear()


# kit header

def test_header_conventions():
    header = liberty.read_header("typ")
    assert header["thresholds"]["input_rise"] == pytest.approx(0.5)
    assert header["thresholds"]["slew_lower_fall"] == pytest.approx(0.2)
    assert header["slew_share"] == pytest.approx(0.6)
    assert header["derate"] == pytest.approx(1.0)
    assert header["units"]["time"] == pytest.approx(1e-9)
    assert header["units"]["capacitance"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header["units"]["energy"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header["units"]["leakage"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header["templates"]["POWER_7x7ds1"]["variables"] == [
        "input_transition_time",
        "total_output_net_capacitance",
    ]
    assert header["operating_conditions"].group_name == "operating_conditions"


def test_header_slews_are_the_kit_delay_index():
    header = liberty.read_header("typ")
    template = kit_parsed().get_group("lu_table_template", "TIMING_DELAY_7x7ds1")
    expected = [float(item) for item in template["index_1"][0].value.split(",")]
    assert header["slews"] == pytest.approx(expected)
    assert len(header["slews"]) == 7


def test_header_drops_wire_load_and_keeps_defaults():
    names = [name for name, _ in liberty.read_header("typ")["attributes"]]
    assert not [name for name in names if "wire_load" in name]
    assert "default_max_transition" in names
    assert "default_operating_conditions" in names
    assert "comment" not in names and "date" not in names


def test_header_is_parsed_once_and_copied():
    first = liberty.read_header("typ")
    misses = liberty._parse.cache_info().misses
    first["slews"].append(99.0)
    first["attributes"].clear()
    second = liberty.read_header("typ")
    assert liberty._parse.cache_info().misses == misses
    assert 99.0 not in second["slews"]
    assert second["attributes"]


def test_header_unknown_corner_fails():
    with pytest.raises(kit.KitError):
        liberty.read_header("nokit")


def test_header_uneven_slew_thresholds_fail(fake_kit):
    fake_kit(CASES / "header_uneven.lib")
    with pytest.raises(LibertyError, match="slew thresholds"):
        liberty.read_header("typ")


def test_header_missing_unit_fails(fake_kit):
    fake_kit(CASES / "header_missing.lib")
    with pytest.raises(LibertyError, match="time_unit"):
        liberty.read_header("typ")


# units

@pytest.mark.parametrize("value, base, expected", [
    ([0.5, "fF"], "f", 5e-16), ("0.5fF", "f", 5e-16), ("5e-1FF", "f", 5e-16), (EscapedString("0.5ff"), "f", 5e-16),
    ("2kohm", "ohm", 2000.0), ([2, "Kohm"], "ohm", 2000.0),
    ("2pf", "f", 2e-12), ("1.5ns", "s", 1.5e-9), ("2.5uW", "w", 2.5e-6), ("3mV", "v", 3e-3), ("1s", "s", 1.0),
])
def test_scale_reads_the_prefix(value, base, expected):
    assert liberty.scale(value, base, "here") == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("value, base, message", [
    ([1], "f", "unit [1] is not (number, unit)"),
    ([1, "f", "f"], "f", "unit [1, 'f', 'f'] is not (number, unit)"),
    ("1ps", "f", "unit '1ps' is not in f"),
    ("0.5fF2", "f", "unit '0.5fF2' is not in f"),
    ("1gs", "s", "unknown prefix in unit '1gs'"),
    ("1kkohm", "ohm", "unknown prefix in unit '1kkohm'"),
])
def test_scale_refuses_a_garbled_unit(value, base, message):
    with pytest.raises(LibertyError, match=re.escape(f"here: {message}")):
        liberty.scale(value, base, "here")


# kit load index

def test_kit_load_index_is_the_first_timing_table():
    cell = kit_parsed().get_group("cell", "sg13g2_buf_8")
    table = cell.get_groups("pin")[0].get_groups("timing")[0].groups[0]
    expected = [float(item) for item in table["index_2"][0].value.split(",")]
    assert liberty.kit_load_index("typ", "sg13g2_buf_8") == pytest.approx(expected)


def test_kit_load_index_missing_cell_fails():
    with pytest.raises(LibertyError, match="demo_missing"):
        liberty.kit_load_index("typ", "demo_missing")


def test_kit_load_index_cell_without_timing_fails(fake_kit):
    fake_kit(CASES / "kit_like.lib")
    with pytest.raises(LibertyError, match="demo_tie"):
        liberty.kit_load_index("typ", "demo_tie")


# reading tables

def test_read_tables_takes_the_template_index():
    records = liberty.read_tables(CASES / "kit_like.lib")
    fallback = [r for r in records if r["related_pin"] == "B" and r["when"] == "" and r["table"] == "cell_rise"]
    assert len(fallback) == 1
    assert fallback[0]["index_1"] == pytest.approx([0.02, 0.5])
    assert fallback[0]["index_2"] == pytest.approx([0.001, 0.05])
    assert fallback[0]["values"].shape == (2, 2)
    hidden = [r for r in records if r["pin"] == "A_N" and r["when"] == "B'" and r["table"] == "fall_power"]
    assert hidden[0]["index_2"] is None
    assert hidden[0]["values"] == pytest.approx([0.0064, 0.0093])


@pytest.mark.parametrize("name", ["garbled.lib", "garbled_values.lib", "ragged.lib"])
def test_read_tables_garbled_fails(name):
    with pytest.raises(LibertyError):
        liberty.read_tables(CASES / name)


def test_read_tables_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        liberty.read_tables(tmp_path / "absent.lib")


def test_read_tables_not_finite_fails(tmp_path):
    text = (CASES / "kit_like.lib").read_text().replace('"0.0068, 0.0112"', '"0.0068, nan"')
    path = tmp_path / "nan.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="not finite"):
        liberty.read_tables(path)


# expressions

@pytest.mark.parametrize(
    "first, second, pins",
    [
        ("!A_N", "A_N'", ["A_N"]),
        ("!(!B)", "B", ["B"]),
        ("A&B", "A B", ["A", "B"]),
        ("A*B", "(A)&(B)", ["A", "B"]),
        ("A+B", "A|B", ["A", "B"]),
        ("A^B", "(A&!B)|(!A&B)", ["A", "B"]),
        ("!(A^B)", "A^B'", ["A", "B"]),
        ("A|B&C", "A|(B&C)", ["A", "B", "C"]),
        ("A^B&C", "(A^B)&C", ["A", "B", "C"]),
        ("", "1", ["A"]),
        ("A | !A", "", ["A"]),
        ("!A_N&B", "B !A_N", ["A_N", "B"]),
    ],
)
def test_equivalent_expressions(first, second, pins):
    assert liberty.equivalent(first, second, pins)
    assert liberty.equivalent(second, first, pins)


@pytest.mark.parametrize(
    "first, second, pins",
    [
        ("A", "B", ["A", "B"]),
        ("A|B&C", "(A|B)&C", ["A", "B", "C"]),
        ("0", "", ["A"]),
        ("B", "B'", ["B"]),
        ("A", "A&B", ["A", "B"]),
    ],
)
def test_different_expressions(first, second, pins):
    assert not liberty.equivalent(first, second, pins)
    assert not liberty.equivalent(second, first, pins)


@pytest.mark.parametrize("expression", ["A&", "(A", "A)", "A $ B", "!", "&A"])
def test_garbled_expression_fails(expression):
    with pytest.raises(LibertyError):
        liberty.equivalent(expression, "A", ["A", "B"])


def test_expression_with_unknown_pin_fails():
    with pytest.raises(LibertyError, match="C"):
        liberty.equivalent("A&C", "A", ["A", "B"])


# writing

def written(tmp_path, cells=None, name="items_typ.lib"):
    path = tmp_path / name
    liberty.write_library(cells if cells is not None else [demo()], "typ", path)
    return path


def test_write_round_trip(tmp_path):
    data = demo()
    records = liberty.read_tables(written(tmp_path, [data]))
    assert len(records) == 2 * 4 + 2 * 2 + 2

    for arc in data["arcs"]:
        mine = [r for r in records if r["related_pin"] == arc["related_pin"] and r["when"] == arc["when"]]
        for record in mine:
            assert record["cell"] == "demo_nand2b" and record["pin"] == "Y"
            assert record["index_1"] == pytest.approx(data["slews"])
            assert record["index_2"] == pytest.approx(data["loads"])
            if record["group"] == "timing":
                expected = np.array(arc[record["table"]])
            else:
                expected = np.array(arc[record["table"].replace("power", "energy")]) * 1e-3
            assert record["values"] == pytest.approx(expected, rel=1e-5)

    hidden = [r for r in records if r["pin"] == "A_N"]
    assert {r["table"] for r in hidden} == {"rise_power", "fall_power"}
    for record in hidden:
        assert record["when"] == "!B" and record["related_pin"] == "" and record["index_2"] is None
        expected = np.array(data["hidden"][0][record["table"].replace("power", "energy")]) * 1e-3
        assert record["values"] == pytest.approx(expected, rel=1e-5)


def test_write_cell_attributes(tmp_path):
    data = demo()
    library = parse_liberty(written(tmp_path, [data]).read_text())
    assert library.args == ["items_typ"]
    cell = library.get_group("cell", "demo_nand2b")
    assert float(cell["area"]) == pytest.approx(14.5)
    assert float(cell["cell_leakage_power"]) == pytest.approx(200.0)
    states = cell.get_groups("leakage_power")
    assert [s["when"].value for s in states] == [entry["when"] for entry in data["leakage"]]
    assert [float(s["value"]) for s in states] == pytest.approx([entry["value"] for entry in data["leakage"]])
    assert all(s["related_pg_pin"] == "VDD" for s in states)

    assert [(g.args[0], g["pg_type"]) for g in cell.get_groups("pg_pin")] == [
        ("VDD", "primary_power"),
        ("VSS", "primary_ground"),
    ]
    pins = cell.get_groups("pin")
    assert [pin.args[0] for pin in pins] == ["Y", "A_N", "B"]
    for pin in pins:
        assert pin["related_power_pin"] == "VDD" and pin["related_ground_pin"] == "VSS"
        for group in pin.get_groups("internal_power"):
            assert group["related_pg_pin"] == "VDD"

    output = pins[0]
    assert output["function"].value == "A_N | !B"
    assert float(output["max_capacitance"]) == pytest.approx(0.05)
    assert [t["when"].value for t in output.get_groups("timing")] == ["B", "!A_N"]
    assert all(g["related_pin"].value in ("A_N", "B") for g in output.get_groups("internal_power"))

    a_n = pins[1]
    assert float(a_n["capacitance"]) == pytest.approx(0.00215)
    assert float(a_n["rise_capacitance"]) == pytest.approx(0.0022)
    assert float(a_n["fall_capacitance"]) == pytest.approx(0.0021)
    assert float(a_n["max_transition"]) == pytest.approx(0.5)
    assert not pins[2].get_groups("internal_power")

    voltages = library.get_attributes("voltage_map")
    assert [(str(v[0]), float(v[1])) for v in voltages] == [("VDD", 1.2), ("VSS", 0.0)]


def test_write_header_matches_kit(tmp_path):
    text = written(tmp_path).read_text()
    assert text.startswith("/* generated by items lib")
    assert "wire_load" not in text
    ours = parse_liberty(text)
    reference = kit_parsed()
    for name in THRESHOLDS + ["slew_derate_from_library", "time_unit", "leakage_power_unit", "delay_model"]:
        assert str(ours[name]) == str(reference[name]), name
    assert ours.get_groups("operating_conditions")[0].args == reference.get_groups("operating_conditions")[0].args


def test_write_templates(tmp_path):
    library = parse_liberty(written(tmp_path).read_text())
    delay = library.get_group("lu_table_template", "items_delay_2x2")
    assert delay["variable_1"] == "input_net_transition"
    assert delay["variable_2"] == "total_output_net_capacitance"
    power = library.get_group("power_lut_template", "items_power_2x2")
    assert power["variable_1"] == "input_transition_time"
    passive = library.get_group("power_lut_template", "items_passive_2")
    assert passive["variable_1"] == "input_transition_time" and "variable_2" not in passive


def test_write_converts_with_header_units(tmp_path, monkeypatch):
    header = liberty.read_header("typ")
    header["units"]["time"] = 1e-12
    header["units"]["capacitance"] = 1e-15
    header["units"]["energy"] = 1e-15
    header["units"]["leakage"] = 1e-9
    header["attributes"] = [
        (name, EscapedString("1ps") if name == "time_unit" else [1, "ff"] if name == "capacitive_load_unit"
         else EscapedString("1nW") if name == "leakage_power_unit" else value)
        for name, value in header["attributes"]
    ]
    monkeypatch.setattr(liberty, "read_header", lambda corner_name: copy.deepcopy(header))
    data = demo()
    path = written(tmp_path, [data])
    records = liberty.read_tables(path)
    timing = next(r for r in records if r["table"] == "cell_rise" and r["related_pin"] == "A_N")
    assert timing["values"] == pytest.approx(np.array(data["arcs"][0]["cell_rise"]) * 1e3, rel=1e-5)
    assert timing["index_2"] == pytest.approx(np.array(data["loads"]) * 1e3)
    energy = next(r for r in records if r["table"] == "rise_power" and r["related_pin"] == "A_N")
    assert energy["values"] == pytest.approx(np.array(data["arcs"][0]["rise_energy"]), rel=1e-5)
    cell = parse_liberty(path.read_text()).get_group("cell", "demo_nand2b")
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.2)


@pytest.mark.parametrize(
    "where, key, index",
    [("arcs", "cell_rise", (0, 1, 0)), ("arcs", "fall_energy", (1, 0, 1)), ("hidden", "fall_energy", (0, 1))],
)
@pytest.mark.parametrize("hole", [None, math.nan, math.inf])
def test_write_hole_fails_naming_the_table(tmp_path, where, key, index, hole):
    data = demo()
    entry = data[where][index[0]]
    if len(index) == 3:
        entry[key][index[1]][index[2]] = hole
    else:
        entry[key][index[1]] = hole
    path = tmp_path / "holed.lib"
    with pytest.raises(LibertyError) as error:
        liberty.write_library([data], "typ", path)
    message = str(error.value)
    assert "demo_nand2b" in message and key.replace("energy", "power") in message
    assert ("timing" if key == "cell_rise" else "internal_power") in message
    assert not path.exists()


def test_write_wrong_shape_fails(tmp_path):
    data = demo()
    data["arcs"][1]["rise_transition"] = [[0.1, 0.2]]
    with pytest.raises(LibertyError, match="rise_transition"):
        written(tmp_path, [data])
    data = demo()
    data["arcs"][0]["cell_fall"][1].append(0.4)
    with pytest.raises(LibertyError, match="cell_fall"):
        written(tmp_path, [data])
    data = demo()
    data["hidden"][0]["rise_energy"] = [6.6]
    with pytest.raises(LibertyError, match="rise_power"):
        written(tmp_path, [data])


def test_write_missing_table_fails(tmp_path):
    data = demo()
    del data["arcs"][0]["fall_transition"]
    with pytest.raises(LibertyError, match="fall_transition"):
        written(tmp_path, [data])


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda data: data.update(corner="slow"), "corner"),
        (lambda data: data.update(vdd=1.2 + 2e-9), "vdd"),
        (lambda data: data.update(slews=[0.5, 0.02]), "slews"),
        (lambda data: data.update(loads=[0.001, 0.001]), "loads"),
        (lambda data: data.update(leakage=[]), "leakage"),
        (lambda data: data["capacitance"]["B"].pop("fall"), "fall"),
        (lambda data: data["hidden"][0].update(when=""), "when"),
        (lambda data: data["arcs"][0].update(related_pin="C"), "C"),
        (lambda data: data.pop("function"), "function"),
        (lambda data: data.update(supplies={"VDD": "primary_power"}), "supplies"),
    ],
)
def test_write_bad_measurement_fails(tmp_path, change, message):
    data = demo()
    change(data)
    with pytest.raises(LibertyError, match=message):
        written(tmp_path, [data])


def test_write_vdd_just_inside_tolerance_passes(tmp_path):
    data = demo()
    data["vdd"] = 1.2 + 5e-10
    assert written(tmp_path, [data]).is_file()


def test_write_repeated_cell_fails(tmp_path):
    with pytest.raises(LibertyError, match="twice"):
        written(tmp_path, [demo(), demo()])


def test_write_three_state(tmp_path):
    data = demo()
    data["three_state"] = {"Y": "B&!A_N"}
    data["output_capacitance"] = {"Y": {"rise": 0.0048, "fall": 0.0057}}
    library = parse_liberty(written(tmp_path, [data]).read_text())
    output = library.get_group("cell", "demo_nand2b").get_group("pin", "Y")
    assert output["three_state"].value == "B&!A_N"
    assert float(output["rise_capacitance"]) == pytest.approx(0.0048)
    assert float(output["fall_capacitance"]) == pytest.approx(0.0057)
    assert float(output["capacitance"]) == pytest.approx(0.00525)


def test_write_three_state_without_its_capacitance_fails(tmp_path):
    data = demo()
    data["three_state"] = {"Y": "B&!A_N"}
    with pytest.raises(LibertyError, match="capacitance of three-state output"):
        written(tmp_path, [data])


def test_write_three_state_arcs_and_enable_energy(tmp_path):
    data = demo()
    data["three_state"] = {"Y": "B&!A_N"}
    data["output_capacitance"] = {"Y": {"rise": 0.0048, "fall": 0.0048}}
    shape = [[0.05, 0.06], [0.07, 0.08]]
    data["arcs"].append({"pin": "Y", "related_pin": "A_N", "when": "", "sense": "positive_unate",
                         "timing_type": "three_state_disable", "cell_rise": shape, "cell_fall": shape,
                         "rise_transition": [[0.0, 0.0], [0.0, 0.0]], "fall_transition": [[0.0, 0.0], [0.0, 0.0]]})
    data["three_state_power"] = [{"pin": "A_N", "output": "Y", "when": "B", "rise_energy": [1.0, 2.0],
                                  "fall_energy": [5.0, 6.0]}]
    library = parse_liberty(written(tmp_path, [data]).read_text())
    cell = library.get_group("cell", "demo_nand2b")
    output = cell.get_group("pin", "Y")
    disable = [group for group in output.get_groups("timing") if group["timing_type"] == "three_state_disable"]
    assert len(disable) == 1 and disable[0].get("when") is None
    # the disable arc writes no energy of its own; the enable pin carries it, with its side state
    assert not [group for group in output.get_groups("internal_power") if group["related_pin"].value == "A_N"
                and group.get("when") is None]
    groups = [group for group in cell.get_group("pin", "A_N").get_groups("internal_power")
              if group["when"].value == "B"]
    assert len(groups) == 1
    assert "0.005, 0.006" in str(groups[0].get_group("fall_power")["values"])


def test_write_enable_energy_on_an_output_fails(tmp_path):
    data = demo()
    data["three_state_power"] = [{"pin": "Y", "output": "Y", "when": "B", "rise_energy": [1.0, 2.0],
                                  "fall_energy": [5.0, 6.0]}]
    with pytest.raises(LibertyError, match="not an input"):
        written(tmp_path, [data])


def test_read_tables_repeated_attribute_fails(tmp_path):
    text = (CASES / "kit_like.lib").read_text().replace('when : "!(!B)";', 'when : "!(!B)";\n        when : "B";', 1)
    path = tmp_path / "repeated.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="when 2 times"):
        liberty.read_tables(path)

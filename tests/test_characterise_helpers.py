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
cell = "sg13g2_inv_1"
axis = "load"
value = 0.0122
reason = "between points"

[[added]]
cell = "sg13g2_inv_1"
axis = "slew"
value = 0.5
reason = "off-grid check"

[[added]]
cell = "sg13g2_nand2_1"
axis = "load"
value = 0.03
reason = "off-grid check"
"""


def test_added_points_by_cell_and_axis(tmp_path):
    path = grid(tmp_path, GOOD)
    assert characterise.added_points("sg13g2_inv_1", "load", path) == [0.0122]
    assert characterise.added_points("sg13g2_inv_1", "slew", path) == [0.5]
    assert characterise.added_points("sg13g2_nand2_1", "load", path) == [0.03]
    assert characterise.added_points("sg13g2_nand2_1", "slew", path) == []


def test_added_points_empty_file(tmp_path):
    assert characterise.added_points("sg13g2_inv_1", "load", grid(tmp_path, "")) == []


def test_added_points_without_reason_fails(tmp_path):
    path = grid(tmp_path, '[[added]]\ncell = "sg13g2_inv_1"\naxis = "load"\nvalue = 0.01\n')
    with pytest.raises(CharacteriseError, match="exactly cell, axis, value and reason"):
        characterise.added_points("sg13g2_inv_1", "load", path)


def test_added_points_extra_key_fails(tmp_path):
    path = grid(tmp_path, GOOD + 'index = 3\n')
    with pytest.raises(CharacteriseError, match="exactly cell, axis, value and reason"):
        characterise.added_points("sg13g2_inv_1", "load", path)


def test_added_points_unknown_axis_fails(tmp_path):
    path = grid(tmp_path, GOOD.replace('axis = "slew"', 'axis = "temp"'))
    with pytest.raises(CharacteriseError, match="unknown axis 'temp'"):
        characterise.added_points("sg13g2_inv_1", "load", path)


def test_added_points_garbled_toml_fails(tmp_path):
    path = grid(tmp_path, '[[added]]\ncell = sg13g2_inv_1\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        characterise.added_points("sg13g2_inv_1", "load", path)


def test_added_points_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.added_points("sg13g2_inv_1", "load", tmp_path / "none.toml")


BUILT = ("sg13g2_nand2b_2", "sg13g2_buf_8", "sg13g2_xnor2_1")


def test_project_grid_adds_no_point():
    for cell in BUILT:
        for axis in ("slew", "load"):
            assert characterise.added_points(cell, axis) == []


def test_project_grid_with_an_added_point(tmp_path):
    path = grid(tmp_path, characterise.GRID.read_text()
                + '\n[[added]]\ncell = "sg13g2_xnor2_1"\naxis = "load"\nvalue = 0.0302\nreason = "off-grid check"\n')
    for cell in BUILT:
        for axis in ("slew", "load"):
            expected = [0.0302] if (cell, axis) == ("sg13g2_xnor2_1", "load") else []
            assert characterise.added_points(cell, axis, path) == expected, (cell, axis)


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
    return {"cell": "sg13g2_nand2_1", "arcs": [single, arc], "hidden": [hidden], "three_state_power": []}


def three_state():
    data = complete()
    enable = {"pin": "Y", "related_pin": "E", "when": "", "sense": "negative_unate",
              "timing_type": "three_state_enable"} | {name: [[1.0, 2.0], [3.0, 4.0]] for name in TABLES[:4]}
    power = {"pin": "E", "output": "Y", "when": "A", "rise_energy": [1.0, 2.0], "fall_energy": [0.1, 0.2]}
    data["arcs"].append(enable)
    data["three_state_power"].append(power)
    return data


def test_check_complete_passes():
    characterise.check_complete(complete())


@pytest.mark.parametrize("hole", [None, math.nan, math.inf])
@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("place", [(0, 0), (1, 1), (0, 1)])
def test_check_complete_finds_arc_hole(hole, name, place):
    data = copy.deepcopy(complete())
    data["arcs"][1][name][place[0]][place[1]] = hole
    with pytest.raises(CharacteriseError, match=f"sg13g2_nand2_1 A->Y when B: {name} has a hole"):
        characterise.check_complete(data)


def test_check_complete_passes_three_state_arc_without_energy():
    characterise.check_complete(three_state())


@pytest.mark.parametrize("hole", [None, math.nan])
@pytest.mark.parametrize("name", TABLES[:4])
def test_check_complete_finds_three_state_arc_hole(hole, name):
    data = three_state()
    data["arcs"][2][name][1][0] = hole
    with pytest.raises(CharacteriseError, match=f"E->Y three_state_enable when 1: {name} has a hole"):
        characterise.check_complete(data)


def test_check_complete_finds_missing_three_state_table():
    data = three_state()
    del data["arcs"][2]["cell_fall"]
    with pytest.raises(CharacteriseError, match="E->Y three_state_enable when 1: no cell_fall table"):
        characterise.check_complete(data)


@pytest.mark.parametrize("name", ["rise_energy", "fall_energy"])
def test_check_complete_finds_enable_energy_hole(name):
    data = three_state()
    data["three_state_power"][0][name][1] = math.inf
    with pytest.raises(CharacteriseError, match=f"E enable and disable when A: {name} has a hole"):
        characterise.check_complete(data)


def test_check_complete_names_single_input_arc():
    data = copy.deepcopy(complete())
    data["arcs"][0]["fall_energy"][1][0] = None
    with pytest.raises(CharacteriseError, match="sg13g2_nand2_1 A->X when 1: fall_energy has a hole"):
        characterise.check_complete(data)


@pytest.mark.parametrize("hole", [None, math.nan])
@pytest.mark.parametrize("name", ["rise_energy", "fall_energy"])
@pytest.mark.parametrize("position", [0, 1])
def test_check_complete_finds_hidden_hole(hole, name, position):
    data = copy.deepcopy(complete())
    data["hidden"][0][name][position] = hole
    with pytest.raises(CharacteriseError, match=f"sg13g2_nand2_1 A when !B: hidden {name} has a hole"):
        characterise.check_complete(data)


@pytest.mark.parametrize("change, message", [
    (('cell = "sg13g2_nand2_1"', 'cell = "sg13g2_nand2"'), "not a cell of the kit"),
    (("value = 0.03", 'value = "0.03"'), "not a number"),
    (("value = 0.03", "value = true"), "not a number"),
    (('reason = "off-grid check"', 'reason = " "'), "gives no reason"),
])
def test_added_points_garbled_entry_fails(tmp_path, change, message):
    text = GOOD[::-1].replace(change[0][::-1], change[1][::-1], 1)[::-1]
    with pytest.raises(CharacteriseError, match=message):
        characterise.added_points("sg13g2_nand2_1", "load", grid(tmp_path, text))


def test_added_points_unknown_table_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="unknown keys addded"):
        characterise.added_points("sg13g2_inv_1", "load", grid(tmp_path, GOOD.replace("[[added]]", "[[addded]]", 1)))


def test_merge_refuses_points_equal_at_six_digits():
    with pytest.raises(CharacteriseError, match="same at six digits"):
        characterise.merge([0.001, 0.01368, 0.05], [0.0136800001], "load")
    assert characterise.merge([0.001, 0.01368, 0.05], [0.013681], "load") == [0.001, 0.01368, 0.013681, 0.05]


def test_split_first_makes_four_geometric_steps():
    assert characterise.split_first([0.001, 0.0468, 0.078]) == [0.001, 0.002616, 0.006841, 0.01789, 0.0468, 0.078]
    loads = characterise.split_first([0.001, 0.1872, 0.312, 2.4])
    ratios = [high / low for low, high in zip(loads[:4], loads[1:5])]
    assert max(ratios) / min(ratios) == pytest.approx(1, abs=1e-3)
    assert loads[4:] == [0.1872, 0.312, 2.4]


def test_pin_capacitance_is_the_mean_of_output_events_at_the_first_point():
    records = {
        (0, 0, "B", (("A_N", 0),), "rise"): {"edge": "rise", "capacitance": 0.0066},
        (0, 0, "B", (("A_N", 0),), "fall"): {"edge": "fall", "capacitance": 0.0064},
        (0, 0, "A_N", (("B", 1),), "rise"): {"edge": "rise", "capacitance": 0.0028},
        (0, 0, "A_N", (("B", 1),), "fall"): {"edge": "fall", "capacitance": 0.0027},
        (0, 1, "B", (("A_N", 0),), "rise"): {"edge": "rise", "capacitance": 0.0099},
        (1, 0, "B", (("A_N", 0),), "rise"): {"edge": "rise", "capacitance": 0.0099},
    }
    found = characterise.pin_capacitances("demo", ["A_N", "B"], records)
    assert found == {"A_N": {"rise": 0.0028, "fall": 0.0027}, "B": {"rise": 0.0066, "fall": 0.0064}}
    records[(0, 0, "B", (("A_N", 1),), "rise")] = {"edge": "rise", "capacitance": 0.0070}
    assert characterise.pin_capacitances("demo", ["B"], records)["B"]["rise"] == pytest.approx(0.0068)


def test_enable_pin_capacitance_comes_from_its_enable_and_disable_edges():
    records = {
        (0, 0, "TE_B", (("A", 0),), "disable"): {"edge": "rise", "capacitance": 0.0061},
        (0, 0, "TE_B", (("A", 0),), "enable"): {"edge": "fall", "capacitance": 0.0065},
        (0, 0, "TE_B", (("A", 1),), "disable"): {"edge": "rise", "capacitance": 0.0063},
        (0, 0, "TE_B", (("A", 1),), "enable"): {"edge": "fall", "capacitance": 0.0067},
    }
    found = characterise.pin_capacitances("demo", ["TE_B"], records)
    assert found["TE_B"] == {"rise": pytest.approx(0.0062), "fall": pytest.approx(0.0066)}


def test_threshold_capacitance_is_taken_at_the_capacitance_point_alone():
    records = {
        (0, 0, "B", (("A_N", 0),), "rise"): {"edge": "rise", "capacitance": 0.0066},
        (2, 0, "B", (("A_N", 0),), "rise"): {"edge": "rise", "capacitance": 0.0066, "threshold_capacitance": 0.0055},
        (2, 0, "B", (("A_N", 1),), "rise"): {"edge": "rise", "capacitance": 0.0066, "threshold_capacitance": 0.0051},
        (2, 1, "B", (("A_N", 0),), "rise"): {"edge": "rise", "capacitance": 0.0066, "threshold_capacitance": 0.0099},
        (2, 0, "B", (("A_N", 0),), "fall"): {"edge": "fall", "capacitance": 0.0066, "threshold_capacitance": 0.0058},
    }
    found = characterise.pin_capacitances("demo", ["B"], records, "threshold_capacitance", (2, 0))
    assert found["B"] == {"rise": pytest.approx(0.0053), "fall": pytest.approx(0.0058)}
    del records[(2, 0, "B", (("A_N", 1),), "rise")]["threshold_capacitance"]
    with pytest.raises(CharacteriseError, match="has no threshold capacitance"):
        characterise.pin_capacitances("demo", ["B"], records, "threshold_capacitance", (2, 0))
    records[(2, 0, "B", (("A_N", 1),), "rise")]["threshold_capacitance"] = math.nan
    with pytest.raises(CharacteriseError, match="has no threshold capacitance"):
        characterise.pin_capacitances("demo", ["B"], records, "threshold_capacitance", (2, 0))


def test_pin_without_output_event_fails():
    records = {(0, 0, "A", (), "rise"): {"edge": "rise", "capacitance": 0.001}}
    with pytest.raises(CharacteriseError, match="no output or enable event measures the capacitance of A"):
        characterise.pin_capacitances("demo", ["A"], records)


# three-state reduction

from items import logic as logic_module
from items.decks import Hold, Slot
from items.measure import MeasureError


def bare(events=()):
    work = object.__new__(characterise.Characterisation)
    work.corner = type("Corner", (), {"vdd": 1.2})()
    work.thresholds = {"derate": 0.5}
    work.slews = [0.1, 0.2]
    work.loads = [0.001, 0.01]
    work.events = list(events)
    table = logic_module.TruthTable(["A", "TE_B"], ["Z"])
    for vector in logic_module.vectors(["A", "TE_B"]):
        table.add(vector, {"Z": "Z" if vector["TE_B"] else vector["A"]})
    work.table = table
    return work


def timing_slot(level=1):
    before = {"A": level, "TE_B": 0}
    return Slot(1, "TE_B", "rise", True, 0, before, {**before, "TE_B": 1}, "disable_timing", {"Z": Hold(0.9, 0.9)})


TIMED = {"istart_Z": "is", "iend_Z": "ie", "delay_Z": "d"}


def test_disable_timing_reads_delay_and_transition():
    work = bare()
    record = characterise.Characterisation.disable_timing(
        work, {"is": -60e-6, "ie": -0.3e-6, "d": 20e-12, "t": 6e-12}, TIMED, timing_slot(), "here")
    assert record["delay"] == pytest.approx(0.020) and "transition" not in record
    assert record["level"] == 1 and record["edge"] == "rise"


@pytest.mark.parametrize("start", [0.5e-6, -0.5e-6])
def test_disable_timing_without_driver_current_fails(start):
    with pytest.raises(MeasureError, match="its driver is not on"):
        characterise.Characterisation.disable_timing(
            bare(), {"is": start, "ie": 0.0, "d": 20e-12, "t": 6e-12}, TIMED, timing_slot(), "here")


@pytest.mark.parametrize("end, fails", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_disable_timing_driver_still_on_at_the_end(end, fails):
    values = {"is": 60e-6, "ie": end * 60e-6, "d": 20e-12, "t": 6e-12}
    if fails:
        with pytest.raises(MeasureError, match="does not turn off"):
            characterise.Characterisation.disable_timing(bare(), values, TIMED, timing_slot(), "here")
    else:
        characterise.Characterisation.disable_timing(bare(), values, TIMED, timing_slot(), "here")


def test_disable_timing_missing_value_fails():
    with pytest.raises(KeyError):
        characterise.Characterisation.disable_timing(bare(), {"is": 60e-6, "ie": 0.0}, TIMED, timing_slot(), "here")


def ebufn_with_table():
    work = characterise.Characterisation("sg13g2_ebufn_2", "typ")
    work.table = bare().table
    return work


def sweep_values(capacitances, swing=1.2):
    """Released-capacitance deck values for TE_B high with A low and then A high, each swept up and down."""
    values = {}
    for number, pair in enumerate(capacitances):
        for step, capacitance in zip(("up", "down"), pair):
            sign = 1 if step == "up" else -1
            values[f"c{number}_{step}_v0"] = 0.0 if step == "up" else swing
            values[f"c{number}_{step}_v1"] = swing if step == "up" else 0.0
            values[f"c{number}_{step}_ql"] = sign * 1e-18 * swing
            values[f"c{number}_{step}_qh"] = sign * (capacitance + 1e-18) * swing
    return values


def test_released_vectors_are_those_that_release_the_output():
    work = ebufn_with_table()
    assert work.released_vectors() == [("Z", {"A": 0, "TE_B": 1}), ("Z", {"A": 1, "TE_B": 1})]


@pytest.mark.parametrize("capacitances", [((4.45e-15, 4.44e-15), (5.10e-15, 5.196e-15)),
                                          ((5.196e-15, 5.10e-15), (4.45e-15, 4.44e-15))])
def test_set_released_writes_the_largest_in_either_order(capacitances):
    work = ebufn_with_table()
    work.set_released(sweep_values(capacitances))
    assert work.own_capacitance == {"Z": 0.005196}
    assert work.released_capacitance["Z"] == pytest.approx(5.196e-15, rel=1e-9, abs=0)
    # the kit's loads less its own 4.4993 fF, split, plus the measured capacitance; the first is 1 fF outside
    assert work.loads[0] == pytest.approx(0.006196)
    assert work.loads[-1] == pytest.approx(0.605196)
    assert work.timing(work.loads[0] * 1.0, work.loads[0])["load"] == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_set_released_short_sweep_fails():
    work = ebufn_with_table()
    with pytest.raises(CharacteriseError, match="swept it by 1.000 V only"):
        work.set_released(sweep_values(((4.45e-15, 4.44e-15), (5.1e-15, 5.2e-15)), swing=1.0))


def test_set_released_missing_value_fails():
    work = ebufn_with_table()
    values = sweep_values(((4.45e-15, 4.44e-15), (5.1e-15, 5.2e-15)))
    del values["c1_down_qh"]
    with pytest.raises(KeyError):
        work.set_released(values)


def test_timing_refuses_a_load_below_the_own_capacitance():
    work = ebufn_with_table()
    work.own_capacitance = {"Z": 0.005196}
    with pytest.raises(CharacteriseError, match="not above the output's own"):
        work.timing(0.1, 0.005196)


def three_state_events():
    return [logic_module.Event("TE_B", (("A", 0),), "three_state", "Z", "negative_unate", 0),
            logic_module.Event("TE_B", (("A", 1),), "three_state", "Z", "negative_unate", 1)]


def three_state_records(scale=1.0):
    records = {}
    for level in (0, 1):
        side = (("A", level),)
        edge = "rise" if level else "fall"
        for i in range(2):
            for j in range(2):
                base = 1 + i + 2 * j + 10 * level
                records[(i, j, "TE_B", side, "enable")] = {
                    "energy": scale * base, "edge": "fall", "capacitance": 0.0055,
                    "outputs": {"Z": {"edge": edge, "delay": 0.1 * base, "transition": 0.2 * base}}}
                records[(i, j, "TE_B", side, "disable")] = {"edge": "rise", "energy": -0.01 * base, "capacitance": 0.0048}
                records[(i, j, "TE_B", side, "disable_timing")] = {"delay": 0.03 * base, "transition": 0.04 * base}
                records[(i, j, "TE_B", side, "hold")] = {"output": "Z", "edge": "fall" if level else "rise",
                                                         "capacitance": 0.005 + 0.001 * level + 0.1 * (i + j)}
    return records


def test_three_state_tables_put_each_transition_on_its_table():
    work = bare(three_state_events())
    arcs, powers = characterise.Characterisation.three_state_tables(work, three_state_records())
    enable = next(arc for arc in arcs if arc["timing_type"] == "three_state_enable")
    disable = next(arc for arc in arcs if arc["timing_type"] == "three_state_disable")
    assert (enable["sense"], disable["sense"]) == ("negative_unate", "positive_unate")
    assert enable["when"] == "" and disable["when"] == ""
    # Z to 1 comes from A high (base 11 at the first point), Z to 0 from A low
    assert enable["cell_rise"][0][0] == pytest.approx(1.1) and enable["cell_fall"][0][0] == pytest.approx(0.1)
    # 0 to Z is the rise table and comes from A low, 1 to Z the fall table from A high
    assert disable["cell_rise"][1][1] == pytest.approx(0.03 * 4) and disable["cell_fall"][1][1] == pytest.approx(0.03 * 14)
    # the disable transition is left unset here and set later from the arcs that drive the output
    assert disable["rise_transition"] == [[None, None], [None, None]] == disable["fall_transition"]
    # the energy is on TE_B: its falling edge enables and its rising edge disables, at the smallest load
    low = next(power for power in powers if power["when"] == "!A")
    high = next(power for power in powers if power["when"] == "A")
    assert low["pin"] == "TE_B" and low["output"] == "Z"
    assert low["fall_energy"] == pytest.approx([1.0, 2.0])
    assert low["rise_energy"] == pytest.approx([-0.01, -0.02])
    assert high["fall_energy"] == pytest.approx([11.0, 12.0])
    assert high["rise_energy"] == pytest.approx([-0.11, -0.12])


def test_three_state_tables_keep_the_slower_side_state_in_either_order():
    first = logic_module.Event("TE_B", (("A", 1), ("B", 0)), "three_state", "Z", "negative_unate", 1)
    second = logic_module.Event("TE_B", (("A", 1), ("B", 1)), "three_state", "Z", "negative_unate", 1)
    records = {}
    for event, delay in ((first, 0.2), (second, 0.3)):
        for i in range(2):
            for j in range(2):
                records[(i, j, "TE_B", event.side, "enable")] = {
                    "energy": 1.0, "edge": "rise", "capacitance": 0.005,
                    "outputs": {"Z": {"edge": "rise", "delay": delay, "transition": delay / 2}}}
    for events in ([first, second], [second, first]):
        arcs, _ = characterise.Characterisation.three_state_tables(bare(events), records)
        enable = next(arc for arc in arcs if arc["timing_type"] == "three_state_enable")
        assert enable["cell_rise"] == [[0.3, 0.3], [0.3, 0.3]]
        assert enable["rise_transition"] == [[0.15, 0.15], [0.15, 0.15]]


def held_record(energy, peak):
    return {"energy": energy, "vdd_rail": 2 * energy, "vss_rail": 0.0, "peaks": {"Z": peak},
            "capacitance": energy / 1000}


def test_combine_held_takes_the_mean_energy_and_the_larger_move_in_either_order():
    key = (0, 0, "A", (("TE_B", 1),), "fall")
    for low, high in ((held_record(4.15, 0.30), held_record(4.68, 0.52)),
                      (held_record(4.68, 0.52), held_record(4.15, 0.30))):
        combined = characterise.combine_held({key: low}, {key: high})[key]
        assert combined["energy"] == pytest.approx(4.415)
        assert combined["vdd_rail"] == pytest.approx(8.83)
        assert combined["capacitance"] == pytest.approx(0.004415)
        assert combined["peaks"] == {"Z": 0.52}
        assert combined["spread"] == pytest.approx(high["energy"] - low["energy"])


def test_combine_held_refuses_different_events():
    key = (0, 0, "A", (("TE_B", 1),), "fall")
    other = (0, 0, "A", (("TE_B", 1),), "rise")
    with pytest.raises(CharacteriseError, match="hold different events"):
        characterise.combine_held({key: held_record(4.0, 0.3)}, {other: held_record(4.0, 0.3)})


def transition_arc(timing_type, rise, fall):
    return {"pin": "Z", "timing_type": timing_type, "rise_transition": rise, "fall_transition": fall}


def test_disable_transition_is_the_smaller_of_the_data_and_enable_transitions_in_either_order():
    data = transition_arc("combinational", [[0.02, 0.30]], [[0.05, 0.20]])
    enable = transition_arc("three_state_enable", [[0.04, 0.10]], [[0.01, 0.40]])
    for order in ((data, enable), (enable, data)):
        disable = transition_arc("three_state_disable", [[math.inf, math.inf]], [[math.inf, math.inf]])
        characterise.disable_transitions([*order, disable])
        assert disable["rise_transition"] == [[0.02, 0.10]]
        assert disable["fall_transition"] == [[0.01, 0.20]]


def test_disable_transition_without_a_driving_arc_fails():
    disable = transition_arc("three_state_disable", [[math.inf]], [[math.inf]])
    with pytest.raises(CharacteriseError, match="no arc that drives it"):
        characterise.disable_transitions([disable])

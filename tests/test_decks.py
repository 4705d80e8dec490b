import jinja2
import pytest

from items import decks
from items.decks import DeckError
from items.netlist import Cell, Device

PAIRS = [("A", {"B": 1}), ("B", {"A": 1})]


def near(value, rel=1e-9):
    # pytest.approx adds an absolute 1e-12, which would swamp times of a few ns
    return pytest.approx(value, rel=rel, abs=0)


def plan():
    return decks.schedule(["A", "B"], PAIRS)


def cell(nmos_widths, pmos_widths):
    devices = [Device(f"N{k}", "nmos", "Y", "A", "VSS", "VSS", width, 1.3e-7, 1)
               for k, width in enumerate(nmos_widths)]
    devices += [Device(f"P{k}", "pmos", "Y", "A", "VDD", "VDD", width, 1.3e-7, 1)
                for k, width in enumerate(pmos_widths)]
    # an inner device that must not count as a driver
    devices.append(Device("N9", "nmos", "net1", "A", "VSS", "VSS", 1e-8, 1.3e-7, 1))
    return Cell("demo_inv", ["Y", "A", "VDD", "VSS"],
                {"Y": "output", "A": "input", "VDD": "inout", "VSS": "inout"}, devices)


# schedule

def test_schedule_slots_per_pair():
    slots = plan().slots
    assert plan().count == 10
    expected = [("setup", False), ("rise", False), ("fall", False), ("rise", True), ("fall", True)]
    for number, (pin, _) in enumerate(PAIRS):
        group = slots[5 * number:5 * number + 5]
        assert [(slot.edge, slot.measured) for slot in group] == expected
        assert {slot.pin for slot in group} == {pin}
        assert {slot.pair for slot in group} == {number}
    assert [slot.index for slot in slots] == list(range(10))
    assert [slot.index for slot in plan().measured()] == [3, 4, 8, 9]


def test_schedule_edges_and_side_states():
    for slot in plan().slots:
        pin, side = PAIRS[slot.pair]
        changed = {name for name in ("A", "B") if slot.before[name] != slot.after[name]}
        if slot.edge == "setup":
            assert slot.after == {**side, pin: 0}
            continue
        assert changed == {pin}
        assert slot.after[pin] == (1 if slot.edge == "rise" else 0)
        assert {name: value for name, value in slot.after.items() if name != pin} == side


def test_schedule_setup_changes_side_inputs():
    slots = plan().slots
    # the second setup raises A and lowers B together
    assert slots[5].before == {"A": 0, "B": 1}
    assert slots[5].after == {"A": 1, "B": 0}
    assert slots[0].before == slots[0].after == {"A": 0, "B": 1}


def test_schedule_pin_starts_low():
    slots = plan().slots
    assert slots[0].before["A"] == 0
    for slot in slots:
        if slot.edge == "setup":
            assert slot.after[slot.pin] == 0
        if slot.edge == "rise":
            assert slot.before[slot.pin] == 0


def test_schedule_pin_held_high_by_earlier_pair_starts_low():
    plan = decks.schedule(["A", "B"], [("B", {"A": 1}), ("A", {"B": 1})])
    assert plan.slots[0].before == {"A": 1, "B": 0}
    # A was a side input held high, so its setup lowers it as B rises
    setup = plan.slots[5]
    assert setup.before == {"A": 1, "B": 0}
    assert setup.after == {"A": 0, "B": 1}


def conditioned():
    return decks.schedule(["A", "B", "C"], [("A", {"B": 1, "C": 0}), ("B", {"A": 1, "C": 1})], condition=True)


def test_conditioned_schedule_slots_per_pair():
    plan = conditioned()
    assert plan.count == 12
    expected = [("condition", False), ("setup", False), ("rise", False), ("fall", False), ("rise", True),
                ("fall", True)]
    for number in range(2):
        group = plan.slots[6 * number:6 * number + 6]
        assert [(slot.edge, slot.measured) for slot in group] == expected
        assert {slot.pair for slot in group} == {number}
    assert [slot.index for slot in plan.measured()] == [4, 5, 10, 11]


def test_conditioned_schedule_enters_each_side_state_from_its_opposite():
    plan = conditioned()
    # the deck starts in the first conditioning state, so its first slot moves nothing
    assert plan.slots[0].before == plan.slots[0].after == {"A": 0, "B": 0, "C": 1}
    assert plan.slots[1].after == {"A": 0, "B": 1, "C": 0}
    # the second conditioning lowers B, its pin, and finds A and C already opposite to their side values
    assert plan.slots[6].before == {"A": 0, "B": 1, "C": 0}
    assert plan.slots[6].after == {"A": 0, "B": 0, "C": 0}
    assert plan.slots[7].after == {"A": 1, "B": 0, "C": 1}
    for slot in plan.slots:
        if slot.edge in ("rise", "fall"):
            pin, side = [("A", {"B": 1, "C": 0}), ("B", {"A": 1, "C": 1})][slot.pair]
            assert {name: value for name, value in slot.before.items() if name != pin} == side


def test_conditioned_pwl_starts_without_a_step():
    # a step at time 0 would repeat the first time point of the source
    text = conditioned().pwl("C")
    assert text.startswith("pwl(0 {1*vdd} {1*slot} {1*vdd} {1*slot+ramp} {0*vdd}")
    assert "{0*slot}" not in text


# pwl sources

def test_pwl_text():
    assert plan().pwl("A") == (
        "pwl(0 {0*vdd}"
        " {1*slot} {0*vdd} {1*slot+ramp} {1*vdd}"
        " {2*slot} {1*vdd} {2*slot+ramp} {0*vdd}"
        " {3*slot} {0*vdd} {3*slot+ramp} {1*vdd}"
        " {4*slot} {1*vdd} {4*slot+ramp} {0*vdd}"
        " {5*slot} {0*vdd} {5*slot+ramp} {1*vdd})")
    assert plan().pwl("B") == (
        "pwl(0 {1*vdd}"
        " {5*slot} {1*vdd} {5*slot+ramp} {0*vdd}"
        " {6*slot} {0*vdd} {6*slot+ramp} {1*vdd}"
        " {7*slot} {1*vdd} {7*slot+ramp} {0*vdd}"
        " {8*slot} {0*vdd} {8*slot+ramp} {1*vdd}"
        " {9*slot} {1*vdd} {9*slot+ramp} {0*vdd})")


def test_pwl_only_where_value_changes():
    text = plan().pwl("A")
    for index in (0, 6, 7, 8, 9):
        assert f"{{{index}*slot}}" not in text
    text = plan().pwl("B")
    for index in range(5):
        assert f"{{{index}*slot}}" not in text


def test_pwl_supply_expression():
    assert plan().pwl("A", "vsupply").startswith("pwl(0 {0*vsupply} {1*slot} {0*vsupply}")


# settle time

@pytest.mark.parametrize("nmos", [[1e-6, 3e-6], [3e-6, 1e-6]])
def test_drive_resistance_picks_weaker_nmos(nmos):
    # nmos 1 um against pmos 4 um: 4 kohm um over 0.5 um
    assert decks.drive_resistance(cell(nmos, [4e-6]), "Y") == near(8e3)


@pytest.mark.parametrize("pmos", [[5e-7, 4e-6], [4e-6, 5e-7]])
def test_drive_resistance_picks_weaker_pmos(pmos):
    # pmos 0.5 um against nmos 2 um: 4 kohm um over 0.25 um
    assert decks.drive_resistance(cell([2e-6], pmos), "Y") == near(16e3)


def test_drive_resistance_without_driver_fails():
    with pytest.raises(DeckError, match="no pmos device drives Y"):
        decks.drive_resistance(cell([1e-6], []), "Y")


def test_settle_time_grows_with_load():
    demo = cell([1e-6], [4e-6])
    small = decks.settle_time(demo, 1e-15)
    large = decks.settle_time(demo, 1e-13)
    assert small == near(1e-9 + 4.6 * 1e-15 * 8e3)
    assert large == near(1e-9 + 4.6 * 1e-13 * 8e3)
    assert large > small
    assert decks.settle_time(demo, 0.0) == near(1e-9)


@pytest.mark.parametrize("ports", [["Y", "Z", "A", "VDD", "VSS"], ["Z", "Y", "A", "VDD", "VSS"]])
def test_settle_time_takes_weaker_output(ports):
    two = cell([1e-6], [4e-6])
    two.devices += [Device("N5", "nmos", "Z", "A", "VSS", "VSS", 2e-6, 1.3e-7, 1),
                    Device("P5", "pmos", "Z", "A", "VDD", "VDD", 5e-7, 1.3e-7, 1)]
    two.ports = ports
    two.directions["Z"] = "output"
    assert decks.settle_time(two, 1e-13) == near(1e-9 + 4.6 * 1e-13 * 16e3)


# templates

CONTEXT = {
    "cell": "demo_inv", "corner": "typ", "purpose": "output", "section": "mos_tt", "options": "",
    "temp": 25, "vdd": 1.2, "ramp": "1e-10", "slot": "1e-09", "load": "1e-15",
    "netlist": ".subckt demo_inv Y A VDD VSS\n.ends", "sources": [{"pin": "A", "value": "0"}],
    "outputs": ["Y"], "ports": ["Y", "A", "VDD", "VSS"], "control": ["op"],
}


def test_render_common_template():
    text = decks.render("cell.sp.j2", **CONTEXT)
    assert text.splitlines()[0] == "* demo_inv typ output"
    assert ".lib cornerMOSlv.lib mos_tt" in text
    assert ".option num_threads=1" in text
    assert "xdut Y A VDD VSS demo_inv" in text


@pytest.mark.parametrize("missing", sorted(CONTEXT))
def test_render_missing_variable_raises(missing):
    context = {key: value for key, value in CONTEXT.items() if key != missing}
    with pytest.raises(jinja2.UndefinedError):
        decks.render("cell.sp.j2", **context)


def test_render_missing_template_raises():
    with pytest.raises(DeckError, match="nocell.sp.j2 not found"):
        decks.render("nocell.sp.j2", **CONTEXT)


def test_cell_template_missing_raises():
    with pytest.raises(DeckError, match="no deck template decks/nocell.sp.j2"):
        decks.cell_template("nocell")


def test_cell_template_found():
    assert decks.cell_template("sg13g2_buf_8") == "sg13g2_buf_8.sp.j2"


# three-state pairs and the holder

def three_state_plan():
    return decks.three_state_schedule(["A", "TE_B"], [("TE_B", {"A": 0}, "Z", 0, 0), ("TE_B", {"A": 1}, "Z", 1, 0)])


def test_three_state_slots_per_pair():
    plan = three_state_plan()
    roles = [slot.role for slot in plan.slots]
    pair = ["setup", "disable_timing", "hold", "enable", "disable", "hold", "enable"]
    assert roles == pair + pair
    assert [slot.edge for slot in plan.slots[:7]] == ["setup", "rise", "hold", "fall", "rise", "hold", "fall"]
    assert [slot.index for slot in plan.measured()] == [1, 4, 6, 8, 11, 13]


def test_three_state_holder_levels_sit_off_the_driven_level_and_precharge_to_the_other_rail():
    plan = three_state_plan()
    low, high = plan.slots[:7], plan.slots[7:]
    assert low[0].hold["Z"] == decks.Hold(0.1, 0.1, closes="late")
    assert low[1].hold["Z"] == decks.Hold(0.1, 0.1)
    assert low[2].hold["Z"] == decks.Hold(0.1, 1, opens="early")
    assert low[5].hold["Z"] == decks.Hold(0, 1, opens="early")
    assert high[0].hold["Z"] == decks.Hold(0.9, 0.9, closes="late")
    assert high[5].hold["Z"] == decks.Hold(1, 0, opens="early")
    # the enable edges and the measured disable leave the output to the cell
    assert not low[3].hold and not low[4].hold and not low[6].hold


def test_three_state_enable_pin_states():
    plan = three_state_plan()
    assert plan.slots[1].before == {"A": 0, "TE_B": 0} and plan.slots[1].after == {"A": 0, "TE_B": 1}
    assert plan.slots[6].after == {"A": 0, "TE_B": 0}
    assert plan.slots[7].after == {"A": 1, "TE_B": 0}


def test_holder_waveforms():
    plan = three_state_plan()
    level, switch = plan.holder("Z")
    assert switch.startswith("pwl(0 {0*1} {1*slot-300p} {0*1} {1*slot-300p+1p} {1*1}")
    # the level is at 10 % of vdd before the switch closes in the setup slot
    assert "{1*slot-300p-2*1p} {0.0*vdd} {1*slot-300p-1p} {0.1*vdd}" in level
    # closed through the timed disable, open 100 ps before the first enable edge
    assert "{3*slot-100p} {1*1} {3*slot-100p+1p} {0*1}" in switch
    assert "{2*slot+50p} {0.1*vdd} {2*slot+150p} {1*vdd}" in level
    # the second precharge starts from the driven level, set just before the switch closes
    assert "{5*slot-2*1p} {1*vdd} {5*slot-1p} {0*vdd}" in level


def test_holder_absent_without_held_slot():
    plan = decks.schedule(["A", "B"], [("A", {"B": 1})])
    assert plan.holder("Y") is None


def test_holder_held_through_every_slot_closes_once():
    plan = decks.schedule(["A", "B"], [("A", {"B": 1})])
    for slot in plan.slots:
        slot.hold["Y"] = decks.Hold(0, 0)
    level, switch = plan.holder("Y")
    assert switch == "pwl(0 {0*1} {0*slot} {0*1} {0*slot+1p} {1*1})"
    assert level == "pwl(0 {0.0*vdd})"


def test_holder_level_steps_where_the_held_level_changes():
    plan = decks.schedule(["A", "B"], [("A", {"B": 1})])
    for slot in plan.slots:
        slot.hold["Y"] = decks.Hold(slot.before["A"], slot.before["A"])
    level, _ = plan.holder("Y")
    # the third slot starts from A high, so the holder steps to vdd there
    assert "{2*slot-2*1p} {0.0*vdd} {2*slot-1p} {1*vdd}" in level


def test_pwl_text_braces_expressions_only():
    assert decks.pwl_text([("0", 0), ("4.4e-09", 1), ("2*slot-1p", 0)], "vdd") == (
        "pwl(0 {0*vdd} 4.4e-09 {1*vdd} {2*slot-1p} {0*vdd})")

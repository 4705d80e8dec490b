import pytest

from items import measure
from items.decks import Slot, schedule
from items.measure import MeasureError

VDD = 1.2
TIMING = {"ramp": 100e-12, "slot": 1e-9, "load": 10e-15}
FC = 1e-15
NO_LEAKAGE = (0.0, 0.0)
# unequal thresholds, so each line shows which one it used
THRESHOLDS = {
    "input_rise": 0.5, "input_fall": 0.45,
    "output_rise": 0.55, "output_fall": 0.4,
    "slew_lower_rise": 0.2, "slew_upper_rise": 0.8,
    "slew_lower_fall": 0.3, "slew_upper_fall": 0.7,
}


def near(value, rel=1e-9):
    # pytest.approx adds an absolute 1e-12, which is larger than every charge and energy here
    return pytest.approx(value, rel=rel, abs=0)


def slot(edge, index=3):
    before = {"A": 0 if edge == "rise" else 1}
    return Slot(index, "A", edge, True, 0, before, {"A": 1 - before["A"]})


def names(edge="rise", moved=None):
    return measure.event_names("p0_0s3", slot(edge), ["Y"], moved if moved is not None else {"Y": "fall"})


def charges(qvdd, qvss, qload, qin=0.0):
    found = names()
    return {found["qvdd"]: qvdd * FC, found["qvss"]: qvss * FC, found["qload_Y"]: qload * FC,
            found["qin"]: qin * FC}


# rail energies

def test_rise_puts_load_charge_on_vdd():
    # VDD gives 30 fC, 20 fC of it into the load, and VSS takes 6 fC
    vdd_rail, vss_rail = measure.rail_energies(charges(-30, 6, 20), names(), TIMING, {"Y": "rise"},
                                               NO_LEAKAGE, NO_LEAKAGE, VDD)
    assert vdd_rail == near(12e-15)
    assert vss_rail == near(7.2e-15)


def test_fall_puts_load_charge_on_vss():
    # the load gives back 20 fC through VSS
    vdd_rail, vss_rail = measure.rail_energies(charges(-3, 27, -20), names(), TIMING, {"Y": "fall"},
                                               NO_LEAKAGE, NO_LEAKAGE, VDD)
    assert vdd_rail == near(3.6e-15)
    assert vss_rail == near(8.4e-15)


def test_swapped_edge_changes_result():
    rise = measure.rail_energies(charges(-30, 6, 20), names(), TIMING, {"Y": "rise"}, NO_LEAKAGE, NO_LEAKAGE, VDD)
    swapped = measure.rail_energies(charges(-30, 6, 20), names(), TIMING, {"Y": "fall"}, NO_LEAKAGE, NO_LEAKAGE,
                                    VDD)
    assert swapped == near((36e-15, 31.2e-15))
    assert swapped[0] != near(rise[0])
    assert swapped[1] != near(rise[1])
    fall = measure.rail_energies(charges(-3, 27, -20), names(), TIMING, {"Y": "fall"}, NO_LEAKAGE, NO_LEAKAGE, VDD)
    swapped = measure.rail_energies(charges(-3, 27, -20), names(), TIMING, {"Y": "rise"}, NO_LEAKAGE, NO_LEAKAGE,
                                    VDD)
    assert swapped == near((27.6e-15, 32.4e-15))
    assert swapped[0] != near(fall[0])


def test_leakage_before_edge_then_after():
    # 1 and 2 uA before the edge for ramp/2 = 50 ps, 3 and 4 uA after it for 950 ps
    vdd_rail, vss_rail = measure.rail_energies(charges(-30, 6, 20), names(), TIMING, {"Y": "rise"},
                                               (1e-6, 2e-6), (3e-6, 4e-6), VDD)
    assert vdd_rail == near(12e-15 - 3.48e-15)
    assert vss_rail == near(7.2e-15 - 4.68e-15)


def test_leakage_states_swapped_changes_result():
    # 3 and 4 uA for 50 ps, then 1 and 2 uA for 950 ps
    vdd_rail, vss_rail = measure.rail_energies(charges(-30, 6, 20), names(), TIMING, {"Y": "rise"},
                                               (3e-6, 4e-6), (1e-6, 2e-6), VDD)
    assert vdd_rail == near(12e-15 - 1.32e-15)
    assert vss_rail == near(7.2e-15 - 2.52e-15)


def test_hidden_event_subtracts_no_load():
    vdd_rail, vss_rail = measure.rail_energies(charges(-5, 4, 0.5), names(moved={}), TIMING, {},
                                               NO_LEAKAGE, NO_LEAKAGE, VDD)
    assert (vdd_rail, vss_rail) == near((6e-15, 4.8e-15))


def test_mean_of_rails_keeps_vdd_only_sum():
    # rise: VDD 30 fC, VSS 6 fC, load 20 fC, 4 fC left on inner nodes
    # fall: VDD 3 fC, VSS 27 fC (20 fC from the load, 4 fC from inner nodes)
    # so 33 fC pass each rail over the pair
    leakage = ((1e-6, 1e-6), (2e-6, 2e-6))
    rise = measure.rail_energies(charges(-30, 6, 20), names(), TIMING, {"Y": "rise"}, *leakage, VDD)
    fall = measure.rail_energies(charges(-3, 27, -20), names(), TIMING, {"Y": "fall"}, *reversed(leakage), VDD)
    mean_rise = measure.internal_energy(*rise)
    mean_fall = measure.internal_energy(*fall)
    assert mean_rise + mean_fall == near(rise[0] + fall[0])
    assert mean_rise + mean_fall == near(rise[1] + fall[1])
    # the split between the edges differs
    assert mean_rise == near(9.6e-15 - 1.2 * (0.05e-15 + 1.9e-15))
    assert rise[0] == near(12e-15 - 1.2 * (0.05e-15 + 1.9e-15))


def test_internal_energy_is_mean():
    assert measure.internal_energy(-0.96, 8.6) == near(3.82)


# pin capacitance

def test_pin_capacitance_rise_and_fall():
    found = names()
    # the source gives 2.4 fC into the pin on a rise and takes it back on a fall
    assert measure.pin_capacitance({found["qin"]: -2.4 * FC}, found, "rise", VDD) == near(2e-15)
    assert measure.pin_capacitance({found["qin"]: 2.4 * FC}, found, "fall", VDD) == near(2e-15)
    # the wrong edge gives a negative capacitance
    assert measure.pin_capacitance({found["qin"]: 2.4 * FC}, found, "rise", VDD) == near(-2e-15)
    assert measure.pin_capacitance({found["qin"]: -2.4 * FC}, found, "fall", VDD) == near(-2e-15)


# settle and still guards

@pytest.mark.parametrize("expected, end", [
    (1, VDD - 0.0119), (1, VDD + 0.0119), (0, 0.0119), (0, -0.0119), (1, VDD), (0, 0.0),
])
def test_check_settled_inside(expected, end):
    found = names()
    measure.check_settled({found["end_Y"]: end}, found, "Y", expected, VDD, "demo")


@pytest.mark.parametrize("expected, end", [
    (1, VDD - 0.0121), (1, VDD + 0.0121), (0, 0.0121), (0, -0.0121), (1, 0.0), (0, VDD),
])
def test_check_settled_past(expected, end):
    found = names()
    with pytest.raises(MeasureError, match="demo: Y ends at"):
        measure.check_settled({found["end_Y"]: end}, found, "Y", expected, VDD, "demo")


def test_check_settled_missing_value_fails():
    found = names()
    with pytest.raises(KeyError):
        measure.check_settled({}, found, "Y", 1, VDD, "demo")


LOAD = 1e-15
# 10 % of C vdd at 1 fF and 1.2 V
CHARGE_LIMIT = 0.1 * LOAD * VDD


def still_values(found, start, charge=0.0, end=None, highest=None, lowest=None):
    level = start * VDD
    return {
        found["qload_Y"]: charge,
        found["end_Y"]: level if end is None else end,
        found["max_Y"]: level if highest is None else highest,
        found["min_Y"]: level if lowest is None else lowest,
    }


@pytest.mark.parametrize("start, charge", [(0, 0.99 * CHARGE_LIMIT), (0, -0.99 * CHARGE_LIMIT),
                                           (1, 0.99 * CHARGE_LIMIT), (1, -0.99 * CHARGE_LIMIT)])
def test_check_still_charge_inside(start, charge):
    found = names(moved={})
    measure.check_still(still_values(found, start, charge=charge), found, "Y", start, LOAD, VDD, "demo")


@pytest.mark.parametrize("start, charge", [(0, 1.01 * CHARGE_LIMIT), (0, -1.01 * CHARGE_LIMIT),
                                           (1, 1.01 * CHARGE_LIMIT), (1, -1.01 * CHARGE_LIMIT)])
def test_check_still_charge_past(start, charge):
    found = names(moved={})
    with pytest.raises(MeasureError, match="demo: output Y took a net charge of .* must leave it still"):
        measure.check_still(still_values(found, start, charge=charge), found, "Y", start, LOAD, VDD, "demo")


def test_check_still_limit_scales_with_load():
    found = names(moved={})
    values = still_values(found, 0, charge=1.5 * CHARGE_LIMIT)
    measure.check_still(values, found, "Y", 0, 2 * LOAD, VDD, "demo")
    with pytest.raises(MeasureError):
        measure.check_still(values, found, "Y", 0, LOAD, VDD, "demo")


@pytest.mark.parametrize("start, end", [(0, 0.119), (0, -0.119), (1, VDD - 0.119), (1, VDD + 0.119)])
def test_check_still_end_inside(start, end):
    found = names(moved={})
    measure.check_still(still_values(found, start, end=end), found, "Y", start, LOAD, VDD, "demo")


@pytest.mark.parametrize("start, end", [(0, 0.121), (0, -0.121), (1, VDD - 0.121), (1, VDD + 0.121)])
def test_check_still_end_past(start, end):
    found = names(moved={})
    with pytest.raises(MeasureError, match="demo: output Y ends 0.121 V from its start level"):
        measure.check_still(still_values(found, start, end=end), found, "Y", start, LOAD, VDD, "demo")


@pytest.mark.parametrize("start, highest, lowest, peak", [
    (0, 0.3, -0.1, 0.3),
    (0, 0.1, -0.3, 0.3),
    (1, VDD + 0.05, VDD - 0.2, 0.2),
    (1, VDD + 0.2, VDD - 0.05, 0.2),
])
def test_check_still_returns_the_larger_peak_without_failing(start, highest, lowest, peak):
    found = names(moved={})
    values = still_values(found, start, highest=highest, lowest=lowest)
    assert measure.check_still(values, found, "Y", start, LOAD, VDD, "demo") == near(peak)


@pytest.mark.parametrize("start, highest, lowest", [(0, 0.599, -0.2), (1, VDD + 0.2, 0.601)])
def test_check_still_glitch_short_of_the_threshold_passes(start, highest, lowest):
    found = names(moved={})
    values = still_values(found, start, highest=highest, lowest=lowest)
    measure.check_still(values, found, "Y", start, LOAD, VDD, "demo", 0.5)


@pytest.mark.parametrize("start, highest, lowest", [(0, 0.6, 0.0), (0, VDD, -0.1), (1, VDD, 0.6), (1, VDD + 0.1, 0.0)])
def test_check_still_glitch_to_the_threshold_fails_though_it_returns(start, highest, lowest):
    found = names(moved={})
    values = still_values(found, start, highest=highest, lowest=lowest)
    with pytest.raises(MeasureError, match="demo: output Y reaches the output threshold .* must leave it still"):
        measure.check_still(values, found, "Y", start, LOAD, VDD, "demo", 0.5)


def test_check_still_uses_the_threshold_it_is_given():
    found = names(moved={})
    # 0.5 V is short of 45 % of 1.2 V and past 40 %
    values = still_values(found, 0, highest=0.5)
    measure.check_still(values, found, "Y", 0, LOAD, VDD, "demo", 0.45)
    with pytest.raises(MeasureError, match="reaches the output threshold"):
        measure.check_still(values, found, "Y", 0, LOAD, VDD, "demo", 0.4)


@pytest.mark.parametrize("key", ["qload_Y", "end_Y", "max_Y", "min_Y"])
def test_check_still_missing_value_fails(key):
    found = names(moved={})
    values = still_values(found, 0)
    del values[found[key]]
    with pytest.raises(KeyError):
        measure.check_still(values, found, "Y", 0, LOAD, VDD, "demo")


# measurement text

def delay_line(lines):
    return [line for line in lines if line.startswith("meas tran p0_0s3_d_y ")][0]


def transition_line(lines):
    return [line for line in lines if line.startswith("meas tran p0_0s3_t_y ")][0]


def test_measure_lines_rising_input_falling_output():
    found = names("rise", {"Y": "fall"})
    lines = measure.measure_lines(slot("rise"), TIMING, found, ["Y"], {"Y": "fall"}, THRESHOLDS, VDD)
    for name, source in (("qvdd", "vdd"), ("qin", "vA"), ("ql_y", "vload_Y")):
        start = lines.index(f"meas tran p0_0s3_{name}_from find q_{source} at=3e-09")
        assert lines[start + 1:start + 3] == [f"meas tran p0_0s3_{name}_to find q_{source} at=4e-09",
                                              f"let p0_0s3_{name} = p0_0s3_{name}_to - p0_0s3_{name}_from"]
    assert not any(" integ " in line for line in lines)
    assert "meas tran p0_0s3_end_y find v(Y) at=4e-09" in lines
    assert delay_line(lines) == ("meas tran p0_0s3_d_y trig v(A) val=0.6 rise=1 td=3e-09"
                                 " targ v(Y) val=0.48 fall=1 td=3e-09")
    assert transition_line(lines) == ("meas tran p0_0s3_t_y trig v(Y) val=0.84 fall=1 td=3e-09"
                                      " targ v(Y) val=0.36 fall=1 td=3e-09")


def test_measure_lines_falling_input_rising_output():
    found = names("fall", {"Y": "rise"})
    lines = measure.measure_lines(slot("fall"), TIMING, found, ["Y"], {"Y": "rise"}, THRESHOLDS, VDD)
    assert delay_line(lines) == ("meas tran p0_0s3_d_y trig v(A) val=0.54 fall=1 td=3e-09"
                                 " targ v(Y) val=0.66 rise=1 td=3e-09")
    assert transition_line(lines) == ("meas tran p0_0s3_t_y trig v(Y) val=0.24 rise=1 td=3e-09"
                                      " targ v(Y) val=0.96 rise=1 td=3e-09")


def test_measure_lines_still_output_has_no_delay():
    found = names("rise", {})
    lines = measure.measure_lines(slot("rise"), TIMING, found, ["Y"], {}, THRESHOLDS, VDD)
    assert not [line for line in lines if "trig" in line]
    assert "meas tran p0_0s3_max_y max v(Y) from=3e-09 to=4e-09" in lines
    assert "meas tran p0_0s3_min_y min v(Y) from=3e-09 to=4e-09" in lines


def test_measure_lines_missing_threshold_fails():
    found = names("rise", {"Y": "fall"})
    partial = {key: value for key, value in THRESHOLDS.items() if key != "output_fall"}
    with pytest.raises(KeyError):
        measure.measure_lines(slot("rise"), TIMING, found, ["Y"], {"Y": "fall"}, partial, VDD)


def test_point_lines_prints_every_name():
    plan = schedule(["A"], [("A", {})])
    events = {3: {"Y": "rise"}, 4: {"Y": "fall"}}
    lines, slot_names = measure.point_lines({**TIMING, "step": "50p"}, plan, events, ["Y"], THRESHOLDS, VDD, "p0_0")
    assert lines[:9] == ["alterparam ramp=1e-10", "alterparam slot=1e-09", "alterparam load=1e-14", "reset",
                         "tran 10p 5.001e-09 0 50p", "let q_vdd = integ(i(vdd))", "let q_vss = integ(i(vss))",
                         "let q_vA = integ(i(vA))", "let q_vload_Y = integ(i(vload_Y))"]
    assert lines[-1] == "destroy all"
    printed = [name for line in lines if line.startswith("print ") for name in line.split()[1:]]
    expected = [name for names in slot_names.values() for name in names.values()]
    assert printed == expected
    assert len(expected) == 2 * 9
    assert set(slot_names) == {3, 4}


# held outputs

HELD_LOAD = 5.5e-15
HELD_OWN = 4.8e-15


def held_values(charge):
    return {"qh": charge}


HELD = {"qhold_Z": "qh"}


@pytest.mark.parametrize("level", [0, 1])
def test_check_held_short_of_a_full_swing_passes(level):
    reach = VDD * (HELD_LOAD + HELD_OWN)
    for sign in (1, -1):
        move, charge = measure.check_held(held_values(sign * reach * 0.999), HELD, "Z", level, HELD_LOAD, HELD_OWN,
                                          VDD, "here")
        assert move == near(VDD * 0.999)
        assert charge == near(sign * reach * 0.999)


@pytest.mark.parametrize("level", [0, 1])
def test_check_held_at_a_full_swing_fails(level):
    reach = VDD * (HELD_LOAD + HELD_OWN)
    for sign in (1, -1):
        with pytest.raises(MeasureError, match="held at .* a full swing or more, during an event that must"):
            measure.check_held(held_values(sign * reach * 1.001), HELD, "Z", level, HELD_LOAD, HELD_OWN, VDD,
                               "here")


def test_check_held_counts_the_output_capacitance():
    # 7 fC is past a full swing on the load alone and short of it with the output's own capacitance
    charge = 7.0 * FC
    measure.check_held(held_values(charge), HELD, "Z", 0, HELD_LOAD, HELD_OWN, VDD, "here")
    with pytest.raises(MeasureError):
        measure.check_held(held_values(charge), HELD, "Z", 0, HELD_LOAD, 0.0, VDD, "here")


def test_check_held_missing_value_fails():
    with pytest.raises(KeyError):
        measure.check_held({}, HELD, "Z", 0, HELD_LOAD, HELD_OWN, VDD, "here")


def test_check_held_pair_returned_charge_passes():
    limit = measure.STILL_SHARE * (HELD_LOAD + HELD_OWN) * VDD
    for first, second in ((-3.0 * FC, 3.0 * FC + 0.999 * limit), (3.0 * FC + 0.999 * limit, -3.0 * FC)):
        measure.check_held_pair([(first, "rise"), (second, "fall")], "Z", HELD_LOAD, HELD_OWN, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_check_held_pair_net_charge_past_the_limit_fails(sign):
    limit = measure.STILL_SHARE * (HELD_LOAD + HELD_OWN) * VDD
    for first, second in ((-3.0 * FC, 3.0 * FC + 1.001 * limit), (3.0 * FC + 1.001 * limit, -3.0 * FC)):
        with pytest.raises(MeasureError, match="net charge .* over the rise and fall"):
            measure.check_held_pair([(sign * first, "a"), (sign * second, "b")], "Z", HELD_LOAD, HELD_OWN, VDD)


def test_disable_lines_time_the_holder_current():
    plan = Slot(1, "TE_B", "rise", True, 0, {"A": 1, "TE_B": 0}, {"A": 1, "TE_B": 1}, "disable_timing",
                {"Z": None})
    found = measure.event_names("p0s1", plan, ["Z"], {})
    lines = measure.disable_lines(plan, (1e-9, 2e-9), found, "Z", THRESHOLDS, VDD)
    text = "\n".join(lines)
    assert f"meas tran {found['istart_Z']} find i(vhold_Z) at=1e-09" in text
    assert f"meas tran {found['iend_Z']} find i(vhold_Z) at=2e-09" in text
    assert f"trig v(TE_B) val=0.6 rise=1 td=1e-09 targ p0s1_is_z_ratio val=0.5 fall=1" in text
    assert "transition_Z" not in found and len(lines) == 4


# released outputs

RELEASED = {"max_Z": "hi", "min_Z": "lo", "end_Z": "end"}


@pytest.mark.parametrize("level, values, fails", [
    # from 0 the output must stay below the lower rise threshold (0.2 of vdd here), and may go below vss
    (0, {"hi": 0.2 * VDD - 0.001, "lo": -0.134, "end": 0.0}, False),
    (0, {"hi": 0.2 * VDD + 0.001, "lo": 0.0, "end": 0.0}, True),
    # from 1 it must stay above the upper fall threshold (0.7 of vdd here)
    (1, {"hi": VDD + 0.134, "lo": 0.7 * VDD + 0.001, "end": VDD}, False),
    (1, {"hi": VDD, "lo": 0.7 * VDD - 0.001, "end": VDD}, True),
])
def test_check_released(level, values, fails):
    if fails:
        with pytest.raises(MeasureError, match="released output Z reaches the slew threshold"):
            measure.check_released(values, RELEASED, "Z", level, VDD, "here", THRESHOLDS)
    else:
        measure.check_released(values, RELEASED, "Z", level, VDD, "here", THRESHOLDS)


def test_check_released_missing_value_fails():
    with pytest.raises(KeyError):
        measure.check_released({"lo": 0.0}, RELEASED, "Z", 0, VDD, "here", THRESHOLDS)


def test_rail_energies_take_the_written_output_capacitance_off_the_supplying_rail():
    found = names("rise", {"Y": "rise"})
    values = {found["qvdd"]: -30 * FC, found["qvss"]: 2 * FC, found["qload_Y"]: 10 * FC}
    plain = measure.rail_energies(values, found, TIMING, {"Y": "rise"}, NO_LEAKAGE, NO_LEAKAGE, VDD)
    own = measure.rail_energies(values, found, TIMING, {"Y": "rise"}, NO_LEAKAGE, NO_LEAKAGE, VDD, {"Y": 5e-15})
    assert own[0] == near(plain[0] - 5e-15 * VDD * VDD) and own[1] == near(plain[1])
    values = {found["qvdd"]: -2 * FC, found["qvss"]: 30 * FC, found["qload_Y"]: -10 * FC}
    plain = measure.rail_energies(values, found, TIMING, {"Y": "fall"}, NO_LEAKAGE, NO_LEAKAGE, VDD)
    own = measure.rail_energies(values, found, TIMING, {"Y": "fall"}, NO_LEAKAGE, NO_LEAKAGE, VDD, {"Y": 5e-15})
    assert own[1] == near(plain[1] - 5e-15 * VDD * VDD) and own[0] == near(plain[0])

import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from items import characterise, decks, direct, liberty, measure, netlist, runner
from items.runner import Job, SimulationError

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).parent / "cases" / "energy"
CORNER = "typ"
VDD = 1.2
THRESHOLDS = {
    "input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
    "slew_lower_rise": 0.2, "slew_lower_fall": 0.2, "slew_upper_rise": 0.8, "slew_upper_fall": 0.8,
}

# rc network: capacitors in F, resistors in ohm
INPUT = 3e-15
UP = 1e-15
DOWN = 2e-15
LOAD = 5e-15
LEAK = 1.2e6
# extra leakage current in A while the input is low
SWITCHED = 1e-6
NODE = UP + DOWN + LOAD


def environment():
    return decks.environment(CASES)


def expected_names(slot_names):
    return [name for names in slot_names.values() for name in names.values()]


def rc_run(build, name, timing, drive=1, couple=0.0, resistance=1e3, probe=True, up=UP, down=DOWN,
           hold=1e12, late=0.0, late_resistance=0.0):
    plan = decks.schedule(["A"], [("A", {})])
    moved = {slot.index: {"X": slot.edge} if drive else {} for slot in plan.measured()}
    lines, slot_names = measure.point_lines(timing, plan, moved, ["X"], THRESHOLDS, VDD, "p",
                                            threshold_charge=bool(late))
    deck = environment().get_template("rc.sp.j2").render(
        options=measure.NOMINAL_OPTIONS, vdd=VDD, ramp=measure.fmt(timing["ramp"]),
        slot=measure.fmt(timing["slot"]), load=measure.fmt(LOAD), pwl=plan.pwl("A"),
        input=measure.fmt(INPUT), up=measure.fmt(up), down=measure.fmt(down), leak=measure.fmt(LEAK),
        switched=measure.fmt(SWITCHED),
        drive=drive, resistance=measure.fmt(resistance), couple=measure.fmt(couple) if couple else "",
        hold=measure.fmt(hold), late=measure.fmt(late) if late else "",
        late_resistance=measure.fmt(late_resistance), probe=probe, control=lines,
    )
    values = runner.run_job(Job(name, deck, expected_names(slot_names)), build=build)
    return {slot.edge: (slot, moved[slot.index], slot_names[slot.index]) for slot in plan.measured()}, values


def rc_leakage(state):
    current = VDD / LEAK + SWITCHED * (1 - state["A"])
    return current, current


def rc_rails(values, slot, names, timing, moved):
    vdd_rail, vss_rail = measure.rail_energies(
        values, names, timing, moved, rc_leakage(slot.before), rc_leakage(slot.after), VDD)
    return vdd_rail * 1e15, vss_rail * 1e15


# rc network against the hand figure

RC_TIMING = {"ramp": 1e-10, "slot": 1e-9, "load": LOAD, "step": measure.MAX_STEP}
# the output rise charges cdown from VDD and pushes the same charge into VSS, the fall does so for cup
HAND = {"rise": DOWN * VDD ** 2 * 1e15, "fall": UP * VDD ** 2 * 1e15}
RC_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    return rc_run(tmp_path_factory.mktemp("rc"), "rc", RC_TIMING)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_rails_match_hand_figure(rc, edge):
    slots, values = rc
    slot, moved, names = slots[edge]
    vdd_rail, vss_rail = rc_rails(values, slot, names, RC_TIMING, moved)
    assert vdd_rail == pytest.approx(HAND[edge], abs=RC_TOLERANCE)
    assert vss_rail == pytest.approx(HAND[edge], abs=RC_TOLERANCE)
    assert measure.internal_energy(vdd_rail, vss_rail) == pytest.approx(HAND[edge], abs=RC_TOLERANCE)
    assert measure.pin_capacitance(values, names, edge, VDD) == pytest.approx(INPUT, rel=1e-3)


# a late capacitor whose time constant equals the ramp holds 2 (0.5 - (1 - exp(-0.5))) = 0.2131 of its swing at
# the input's threshold, and all but 8e-5 of it at the end of the 1 ns slot
LATE = 2e-15
LATE_SHARE = 2 * (0.5 - (1 - math.exp(-0.5)))


@pytest.fixture(scope="module")
def rc_late(tmp_path_factory):
    return rc_run(tmp_path_factory.mktemp("rc_late"), "rc_late", RC_TIMING, late=LATE,
                  late_resistance=RC_TIMING["ramp"] / LATE)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_threshold_capacitance_leaves_out_the_late_charge(rc_late, edge):
    slots, values = rc_late
    slot, moved, names = slots[edge]
    threshold = measure.threshold_capacitance(values, names, edge, VDD, THRESHOLDS)
    assert threshold == pytest.approx(INPUT + LATE_SHARE * LATE, rel=2e-3)
    assert measure.pin_capacitance(values, names, edge, VDD) == pytest.approx(INPUT + LATE, rel=2e-3)
    # the input's charge, late share included, comes from the input's source and leaves the energy as it was
    vdd_rail, vss_rail = rc_rails(values, slot, names, RC_TIMING, moved)
    assert measure.internal_energy(vdd_rail, vss_rail) == pytest.approx(HAND[edge], abs=RC_TOLERANCE)
    # read with the other edge's sense, the charge has the wrong sign
    assert measure.threshold_capacitance(values, names, "fall" if edge == "rise" else "rise", VDD, THRESHOLDS) < 0
    partial = {name: value for name, value in values.items() if name != names["qthreshold"]}
    with pytest.raises(KeyError):
        measure.threshold_capacitance(partial, names, edge, VDD, THRESHOLDS)


@pytest.mark.parametrize("up, down", [(DOWN, UP), (2 * UP, 2 * DOWN)], ids=["swapped", "doubled"])
def test_rc_energy_follows_the_capacitors(tmp_path, up, down):
    slots, values = rc_run(tmp_path, "rc_changed", RC_TIMING, up=up, down=down)
    expected = {"rise": down * VDD ** 2 * 1e15, "fall": up * VDD ** 2 * 1e15}
    for edge, (slot, moved, names) in slots.items():
        energy = measure.internal_energy(*rc_rails(values, slot, names, RC_TIMING, moved))
        assert energy == pytest.approx(expected[edge], abs=RC_TOLERANCE), edge
        assert energy != pytest.approx(HAND[edge], abs=RC_TOLERANCE), edge


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_swapped_edge_gives_wrong_energy(rc, edge):
    slots, values = rc
    other = "fall" if edge == "rise" else "rise"
    slot, moved, names = slots[edge]

    # load share taken from the wrong rail
    vdd_rail, vss_rail = rc_rails(values, slot, names, RC_TIMING, {"X": other})
    energy = measure.internal_energy(vdd_rail, vss_rail)
    assert energy == pytest.approx(HAND[edge] + LOAD * VDD ** 2 * 1e15, abs=RC_TOLERANCE)
    assert energy != pytest.approx(HAND[edge], abs=RC_TOLERANCE)

    # leakage of the states around the edge taken the wrong way round
    vdd_rail, vss_rail = measure.rail_energies(
        values, names, RC_TIMING, moved, rc_leakage(slot.after), rc_leakage(slot.before), VDD)
    energy = measure.internal_energy(vdd_rail, vss_rail) * 1e15
    change = rc_leakage(slot.before)[0] - rc_leakage(slot.after)[0]
    shift = change * VDD * (RC_TIMING["slot"] - RC_TIMING["ramp"]) * 1e15
    assert abs(shift) > 10 * RC_TOLERANCE
    assert energy == pytest.approx(HAND[edge] - shift, abs=RC_TOLERANCE)

    # records of the other edge
    other_slot, other_moved, other_names = slots[other]
    vdd_rail, vss_rail = rc_rails(values, other_slot, other_names, RC_TIMING, other_moved)
    assert measure.internal_energy(vdd_rail, vss_rail) != pytest.approx(HAND[edge], abs=RC_TOLERANCE)


def test_rc_without_load_probe_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"integ\(i\(vload_x\)\)"):
        rc_run(tmp_path, "rc_no_probe", RC_TIMING, probe=False)


def test_rc_rails_refuse_missing_charge(rc):
    slots, values = rc
    slot, moved, names = slots["rise"]
    for key in ("qvdd", "qvss", "qload_X"):
        partial = {name: value for name, value in values.items() if name != names[key]}
        with pytest.raises(KeyError):
            rc_rails(partial, slot, names, RC_TIMING, moved)


# guards at their limits on the rc network

@pytest.mark.parametrize("share, passes", [(0.095, True), (0.105, False)])
def test_still_guard_at_its_limit(tmp_path, share, passes):
    # with nothing to pull it back, X keeps the coupled step, so its load charge and end level cross together
    couple = share * NODE / (1 - share)
    slots, values = rc_run(tmp_path, "rc_still", RC_TIMING, drive=0, couple=couple)
    for edge, (slot, moved, names) in slots.items():
        assert values[names["max_X"]] == pytest.approx(share * VDD, rel=1e-3)
        assert abs(values[names["qload_X"]]) == pytest.approx(share * LOAD * VDD, rel=1e-3)
        if passes:
            measure.check_still(values, names, "X", 0, LOAD, VDD, f"rc {edge}")
        else:
            with pytest.raises(measure.MeasureError, match=f"rc {edge}: output X took a net charge"):
                measure.check_still(values, names, "X", 0, LOAD, VDD, f"rc {edge}")


def test_still_guard_passes_a_glitch_that_returns(tmp_path):
    # a 30 % coupled step that a 10 kohm hold pulls back within the slot; at a 1 ps ceiling it peaks at 0.1999 vdd
    share = 0.3
    couple = share * NODE / (1 - share)
    slots, values = rc_run(tmp_path, "rc_glitch", RC_TIMING, drive=0, couple=couple, hold=1e4)
    for edge, (slot, moved, names) in slots.items():
        peak = measure.check_still(values, names, "X", 0, LOAD, VDD, f"rc {edge}")
        assert 0.15 * VDD < peak < share * VDD
        assert abs(values[names["qload_X"]]) < 0.01 * LOAD * VDD


def test_still_guard_refuses_a_glitch_through_the_threshold_that_returns(tmp_path):
    # a 90 % coupled step that a 3 kohm hold pulls back within the slot, so charge and end level alone would pass
    share = 0.9
    couple = share * NODE / (1 - share)
    slots, values = rc_run(tmp_path, "rc_full_glitch", RC_TIMING, drive=0, couple=couple, hold=3e3)
    slot, moved, names = slots["rise"]
    assert values[names["max_X"]] > 0.6 * VDD
    assert abs(values[names["qload_X"]]) < measure.STILL_SHARE * LOAD * VDD
    assert abs(values[names["end_X"]]) < measure.STILL_SHARE * VDD
    with pytest.raises(measure.MeasureError, match="rc rise: output X reaches the output threshold"):
        measure.check_still(values, names, "X", 0, LOAD, VDD, "rc rise", 0.5)


def settle_deviations(decay):
    """Shares of vdd that the output lacks at the ends of the two measured slots, after rise, fall, rise, fall."""
    level = 0.0
    ends = []
    for target in (1, 0, 1, 0):
        level = target + (level - target) * decay
        ends.append(abs(level - target))
    return ends[2:]


@pytest.mark.parametrize("share, passes", [(0.0095, True), (0.0105, False)])
def test_settle_guard_at_its_limit(tmp_path, share, passes):
    resistance = 125e3
    tau = resistance * NODE
    ramp = 1e-12
    # the inside case puts the larger deviation at the share, the outside case the smaller one
    pick = max if passes else min
    decay = brentq(lambda value: pick(settle_deviations(value)) - share, 1e-4, 0.1)
    timing = {"ramp": ramp, "slot": ramp + tau * math.log(1 / decay), "load": LOAD, "step": measure.MAX_STEP}
    slots, values = rc_run(tmp_path, "rc_settle", timing, resistance=resistance)
    for (edge, (slot, moved, names)), deviation in zip(slots.items(), settle_deviations(decay)):
        target = 1 if edge == "rise" else 0
        assert abs(values[names["end_X"]] - target * VDD) == pytest.approx(deviation * VDD, rel=0.02)
        if passes:
            measure.check_settled(values, names, "X", target, VDD, f"rc {edge}")
        else:
            with pytest.raises(measure.MeasureError, match=f"rc {edge}: X ends at"):
                measure.check_settled(values, names, "X", target, VDD, f"rc {edge}")


# kit cells

def characterised(cell, build):
    work = characterise.Characterisation(cell, CORNER, build)
    function, leakage = runner.run_jobs([work.dc_job("function"), work.dc_job("leakage")], jobs_n=2, build=build)
    work.set_dc(function, leakage)
    return work


def records(work, kind, points, pairs=None, step=measure.MAX_STEP, name=None):
    job, layout = work.transient_job(kind, step=step, pairs=pairs, points=points, name=name)
    assert job is not None, f"{work.cell.name} has no {kind} events"
    return work.reduce(kind, layout, runner.run_job(job, build=work.build))


def point_at(work, kind, slew):
    found = [point for point in work.points(kind) if point[1] == pytest.approx(slew) and point[0][1] == 0]
    assert len(found) == 1, f"slew {slew} ns is not on the {kind} grid of {work.cell.name}"
    return found[0]


@pytest.fixture(scope="module")
def nand(tmp_path_factory):
    return characterised("sg13g2_nand2b_2", tmp_path_factory.mktemp("nand"))


@pytest.fixture(scope="module")
def buf(tmp_path_factory):
    return characterised("sg13g2_buf_8", tmp_path_factory.mktemp("buf"))


def test_rail_mean_keeps_single_rail_sum(nand):
    point = nand.points("output")[0]
    assert point[1:] == (pytest.approx(0.0186), pytest.approx(0.001))
    found = records(nand, "output", [point], name="nand_output_first")
    side = (("A_N", 0),)
    rise = found[(0, 0, "B", side, "rise")]
    fall = found[(0, 0, "B", side, "fall")]
    assert rise["energy"] + fall["energy"] == pytest.approx(rise["vdd_rail"] + fall["vdd_rail"], abs=0.1)

    # the split between the edges must differ, or the sum proves nothing
    assert abs(rise["energy"] - rise["vdd_rail"]) > 1.0
    assert abs(fall["energy"] - fall["vdd_rail"]) > 1.0


@pytest.mark.parametrize("kind", ["output", "hidden"])
def test_slot_order_moves_no_energy(nand, kind):
    pairs = nand.pairs(kind)
    assert len(pairs) == 2
    point = nand.points(kind)[:1]
    forward = records(nand, kind, point, pairs=pairs, name=f"nand_{kind}_forward")
    backward = records(nand, kind, point, pairs=pairs[::-1], name=f"nand_{kind}_backward")
    assert forward.keys() == backward.keys() and len(forward) == 4
    for key in forward:
        assert abs(forward[key]["energy"] - backward[key]["energy"]) <= 0.05, key


def test_hidden_energy_does_not_depend_on_the_other_pairs_of_its_deck(tmp_path_factory):
    work = characterised("sg13g2_a221oi_1", tmp_path_factory.mktemp("aoi"))
    points = [point_at(work, "hidden", slew) for slew in (0.0186, 0.3294, 2.5074)]
    pairs = work.pairs("hidden")
    planned = [work.transient_job("hidden", pairs=[pair for pair in pairs if pair[0] == pin], points=points,
                                  name=f"aoi_hidden_{pin}") for pin in work.inputs]
    planned += [work.transient_job("hidden", pairs=[pair], points=points, name=f"aoi_hidden_alone_{number}")
                for number, pair in enumerate(pairs)]
    results = runner.run_jobs([job for job, _ in planned], jobs_n=2, build=work.build)
    found = [work.reduce("hidden", layout, values) for (_, layout), values in zip(planned, results)]
    shared = {key: record["energy"] for records in found[:len(work.inputs)] for key, record in records.items()}
    alone = {key: record["energy"] for records in found[len(work.inputs):] for key, record in records.items()}
    assert shared.keys() == alone.keys() and len(shared) == 118 * len(points)
    differences = {key: abs(shared[key] - alone[key]) for key in shared}
    worst = max(differences, key=differences.get)
    assert differences[worst] <= 0.05, (worst, shared[worst], alone[worst])


def test_half_step_moves_middle_energy_under_one_percent(buf):
    units = buf.header["units"]
    slew = buf.header["slews"][3] * units["time"] / 1e-9
    load = liberty.kit_load_index(CORNER, buf.cell.name)[3] * units["capacitance"] / 1e-12
    assert (slew, load) == (pytest.approx(0.3294), pytest.approx(0.5184))
    point = [((0, 0), slew, load)]
    ceiling = float(measure.MAX_STEP.removesuffix("p"))
    coarse = records(buf, "output", point, name="buf_middle_ceiling")
    fine = records(buf, "output", point, step=f"{ceiling / 2:g}p", name="buf_middle_half")
    assert coarse.keys() == fine.keys() and len(coarse) == 2
    for key in coarse:
        assert fine[key]["energy"] > 10
        assert abs(coarse[key]["energy"] - fine[key]["energy"]) < 0.01 * abs(fine[key]["energy"]), key


def halved(work, kind, point, name):
    ceiling = float(measure.MAX_STEP.removesuffix("p"))
    coarse = records(work, kind, [point], name=f"{name}_ceiling")
    fine = records(work, kind, [point], step=f"{ceiling / 2:g}p", name=f"{name}_half")
    assert coarse.keys() == fine.keys() and coarse
    return coarse, fine


def test_half_step_moves_hidden_energy_under_one_percent_or_a_tenth_of_a_femtojoule(nand):
    # the hidden events of the nominal setting, at the middle slew of the grid
    point = point_at(nand, "hidden", 0.3294)
    coarse, fine = halved(nand, "hidden", point, "nand_hidden_middle")
    for key in coarse:
        allowed = max(0.01 * abs(fine[key]["energy"]), 0.1)
        assert abs(coarse[key]["energy"] - fine[key]["energy"]) < allowed, key


def test_half_step_moves_three_state_figures_under_one_percent(tmp_path_factory):
    work = characterised("sg13g2_ebufn_2", tmp_path_factory.mktemp("ebufn"))
    (values,) = runner.run_jobs([work.released_job()], jobs_n=1, build=work.build)
    work.set_released(values)
    slew = 0.3294
    load = work.loads[len(work.loads) // 2]
    point = ((work.slews.index(slew), work.loads.index(load)), slew, load)
    coarse, fine = halved(work, "three_state", point, "ebufn_middle")
    for key, record in coarse.items():
        if "energy" in record:
            allowed = max(0.01 * abs(fine[key]["energy"]), 0.1)
            assert abs(record["energy"] - fine[key]["energy"]) < allowed, key
        timings = [(record["delay"], fine[key]["delay"])] if key[-1] == "disable_timing" else [
            (timing[name], fine[key]["outputs"][output][name])
            for output, timing in record["outputs"].items() for name in ("delay", "transition")]
        for got, reference in timings:
            assert abs(got - reference) < max(0.01 * abs(reference), 0.0005), key


# wrappers against the kit's transistors

WRAPPED = [("sg13g2_nand2b_2", "N0"), ("sg13g2_nand2b_2", "P0"), ("sg13g2_buf_8", "N1"),
           ("sg13g2_buf_8", "P1"), ("sg13g2_buf_8", "P0")]
KIT_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# nmos terminal voltages (gate, drain, source, bulk); pmos takes vdd less each
BIASES = {
    "saturation": (1.2, 1.2, 0.0, 0.0),
    "linear": (1.2, 0.05, 0.0, 0.0),
    "subthreshold": (0.3, 0.6, 0.0, 0.0),
    "off": (0.0, 1.2, 0.0, 0.0),
    "body": (0.9, 0.7, 0.3, 0.0),
    "reverse": (1.0, 0.0, 0.5, 0.0),
}
TERMINALS = "gdsb"
# a width shift of 1e-8 must stand out from the 1e-9 limit
SHIFT = 1e-8


def wrapper_block():
    template = decks.environment().get_template("cell.sp.j2")
    return "".join(template.blocks["wrappers"](template.new_context({})))


def wrapper_instances():
    cells = {}
    instances = []
    for cell_name, device_name in WRAPPED:
        cell = cells.setdefault(cell_name, netlist.read_cell(cell_name))
        device = cell.device(device_name)
        geometry = device.geometry
        parameters = (f"w={device.w:.6g} l={device.l:.6g} ng={device.ng} m={device.m}"
                      f" as={geometry['as']:.6g} ad={geometry['ad']:.6g}"
                      f" ps={geometry['ps']:.6g} pd={geometry['pd']:.6g}")
        stem = f"{cell_name.removeprefix('sg13g2_')}_{device_name}".lower()
        instances += [
            {"name": f"{stem}_wrapper", "model": netlist.WRAPPERS[device.kind], "parameters": parameters,
             "kind": device.kind, "device": device},
            {"name": f"{stem}_kit", "model": KIT_MODELS[device.kind], "parameters": parameters,
             "kind": device.kind, "device": device},
        ]
    device = instances[0]["device"]
    instances.append({"name": "shifted", "model": netlist.WRAPPERS[device.kind], "kind": device.kind,
                      "parameters": instances[0]["parameters"] + f" dw={device.w * SHIFT:.9g}",
                      "device": device})
    return instances


def wrapper_job(instances, wrappers):
    control = []
    expect = []
    for bias, voltages in BIASES.items():
        names = []
        for instance in instances:
            for terminal, voltage in zip(TERMINALS, voltages):
                level = voltage if instance["kind"] == "nmos" else VDD - voltage
                control.append(f"alter v{terminal}_{instance['name']} dc={level:.6g}")
        control.append("op")
        for instance in instances:
            for terminal in TERMINALS:
                name = f"{bias}_{terminal}_{instance['name']}"
                control.append(f"let {name} = i(v{terminal}_{instance['name']})")
                names.append(name)
        for start in range(0, len(names), 8):
            control.append("print " + " ".join(names[start:start + 8]))
        control.append("destroy all")
        expect += names
    deck = environment().get_template("wrappers.sp.j2").render(
        wrappers=wrappers, instances=instances, control=control)
    return Job("wrappers", deck, expect)


def relative(first, second):
    scale = max(abs(first), abs(second))
    return abs(first - second) / scale if scale else 0.0


@pytest.fixture(scope="module")
def wrapper_currents(tmp_path_factory):
    instances = wrapper_instances()
    return instances, runner.run_job(wrapper_job(instances, wrapper_block()),
                                     build=tmp_path_factory.mktemp("wrappers"))


@pytest.mark.parametrize("cell_name, device_name", WRAPPED)
def test_wrapper_gives_kit_currents(wrapper_currents, cell_name, device_name):
    instances, values = wrapper_currents
    stem = f"{cell_name.removeprefix('sg13g2_')}_{device_name}".lower()
    for bias in BIASES:
        for terminal in TERMINALS:
            wrapped = values[f"{bias}_{terminal}_{stem}_wrapper"]
            shipped = values[f"{bias}_{terminal}_{stem}_kit"]
            assert relative(wrapped, shipped) <= 1e-9, (bias, terminal, wrapped, shipped)
        drain = values[f"{bias}_d_{stem}_kit"]
        assert abs(drain) > 1e-14, (bias, drain)


def test_wrapper_set_holds_multi_finger_devices(wrapper_currents):
    instances, _ = wrapper_currents
    fingers = {(item["kind"], item["device"].ng) for item in instances}
    assert {("nmos", 1), ("pmos", 1), ("nmos", 8), ("pmos", 8)} <= fingers


def test_wrapper_comparison_sees_width_shift(wrapper_currents):
    instances, values = wrapper_currents
    stem = instances[0]["name"].removesuffix("_wrapper")
    for bias in ("saturation", "linear"):
        shifted = values[f"{bias}_d_shifted"]
        shipped = values[f"{bias}_d_{stem}_kit"]
        assert 1e-9 < relative(shifted, shipped) < 1e-7, (bias, shifted, shipped)


def test_wrapper_deck_without_wrappers_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt.*items_lv_nmos"):
        runner.run_job(wrapper_job(wrapper_instances(), ""), build=tmp_path)


# guards on the kit cells

def test_hidden_deck_refuses_output_edge(nand):
    moving = ("A_N", (("B", 1),))
    still = ("A_N", (("B", 0),))
    assert moving in nand.pairs("output") and still in nand.pairs("hidden")
    point = nand.points("hidden")[:1]
    job, layout = nand.transient_job("hidden", pairs=[moving], points=point, name="nand_hidden_moving")
    values = runner.run_job(job, build=nand.build)
    with pytest.raises(measure.MeasureError, match=r"^sg13g2_nand2b_2 hidden event A_N rise when B at slew .*: "
                                                   r"output Y reaches the output threshold"):
        nand.reduce("hidden", layout, values)

    found = records(nand, "hidden", point, pairs=[still], name="nand_hidden_still")
    assert set(found) == {(0, 0, "A_N", still[1], "rise"), (0, 0, "A_N", still[1], "fall")}


def test_short_slot_is_refused(buf, monkeypatch):
    point = [((0, 0), buf.slews[-1], buf.loads[-1])]
    assert buf.loads[-1] == max(buf.loads)
    monkeypatch.setattr(decks, "SETTLE_FIXED", 1e-12)
    monkeypatch.setattr(decks, "DRIVE_OHM_UM", 1e-3)
    # the longest ramp keeps every delay and transition inside the run, so only the settle check can stop it
    job, layout = buf.transient_job("output", points=point, name="buf_short_slot")
    timing = layout["names"][(0, 0)][2]
    assert timing["slot"] < 1.01 * timing["ramp"]
    values = runner.run_job(job, build=buf.build)
    with pytest.raises(measure.MeasureError, match="X ends at .*the slot is too short") as caught:
        buf.reduce("output", layout, values)
    assert caught.traceback[-1].name == "check_settled"

    monkeypatch.undo()
    found = records(buf, "output", point, name="buf_long_slot")
    assert len(found) == 2


def test_direct_deck_agrees_on_hidden_energy(nand, tmp_path):
    work = direct.plan_cell({"cell": nand.cell.name}, CORNER, tmp_path)
    dc = [work.dc_job("function"), work.dc_job("leakage")]
    for job in dc:
        job.name += ".direct"
    function, leakage = runner.run_jobs(dc, jobs_n=2, build=tmp_path)
    work.set_dc(function, leakage)

    point = point_at(nand, "hidden", 0.3294)
    nominal = records(nand, "hidden", [point], name="nand_hidden_middle")
    assert len(nominal) == 4
    for number, pair in enumerate(work.pairs("hidden")):
        job, layout = work.transient_job("hidden", pairs=[pair], points=[point], name=f"nand_direct_{number}")
        # the direct deck defines no subcircuit of its own, so the cell comes from the kit's netlist
        lines = [line.split() for line in job.deck.splitlines()]
        assert not any(len(words) > 1 and words[0].lower() == ".subckt" for words in lines)
        assert ".include sg13g2_stdcell.spice" in job.deck
        found = work.reduce("hidden", layout, runner.run_job(job, build=tmp_path))
        assert len(found) == 2
        for key, record in found.items():
            assert abs(record["energy"] - nominal[key]["energy"]) <= 0.05, key


def test_nominal_tolerances_resolve_the_fastest_edges(nand, monkeypatch):
    point = nand.points("output")[0]
    pairs = [pair for pair in nand.pairs("output") if pair[0] == "A_N"]
    fine = records(nand, "output", [point], pairs, step="1p", name="nand_fast_fine")
    nominal = records(nand, "output", [point], pairs, name="nand_fast_nominal")
    monkeypatch.setattr(measure, "NOMINAL_OPTIONS", "")
    loose = records(nand, "output", [point], pairs, name="nand_fast_loose")
    loose_errors = []
    for key, record in fine.items():
        for output, reference in record["outputs"].items():
            got = nominal[key]["outputs"][output]
            assert got["transition"] == pytest.approx(reference["transition"], rel=0.02), key
            assert got["delay"] == pytest.approx(reference["delay"], abs=0.0005), key
            loose_errors.append(abs(loose[key]["outputs"][output]["transition"] / reference["transition"] - 1))
    # the default tolerances at the same ceiling are what the options are there to mend
    assert max(loose_errors) > 0.10

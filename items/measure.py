# chosen by items bench (doc/samples/bench_typ.md); the default tolerances leave 60 % transition errors at the
# smallest load, and chgtol=1e-15 is what keeps the transition at 1 fF and the pin capacitance inside their bounds
MAX_STEP = "100p"
NOMINAL_OPTIONS = "reltol=1e-5 trtol=2 chgtol=1e-15"
STILL_SHARE = 0.10
SETTLE_SHARE = 0.01
# a driver that is on carries at least this into a holder set 10 % of vdd off its level, and one that is off
# carries less than this share of it at the end of the slot
DRIVEN_CURRENT = 1e-6
OFF_SHARE = 0.01
# the disable delay is timed to the driver carrying this share of its holder current
RELEASED_SHARE = 0.5


class MeasureError(RuntimeError):
    pass


def fmt(value):
    return f"{value:.9g}"


def slot_window(slot, timing):
    start = slot.index * timing["slot"]
    return start, start + timing["slot"]


def event_names(prefix, slot, outputs, moved, threshold_charge=False):
    names = {"qvdd": f"{prefix}_qvdd", "qvss": f"{prefix}_qvss", "qin": f"{prefix}_qin"}
    if threshold_charge:
        names["qthreshold"] = f"{prefix}_qt"
    for output in outputs:
        key = output.lower()
        names[f"qload_{output}"] = f"{prefix}_ql_{key}"
        names[f"end_{output}"] = f"{prefix}_end_{key}"
        names[f"max_{output}"] = f"{prefix}_max_{key}"
        names[f"min_{output}"] = f"{prefix}_min_{key}"
        if output in slot.hold:
            names[f"qhold_{output}"] = f"{prefix}_qh_{key}"
        if output in moved:
            names[f"delay_{output}"] = f"{prefix}_d_{key}"
            names[f"transition_{output}"] = f"{prefix}_t_{key}"
        if slot.role == "disable_timing" and output in slot.hold:
            names[f"delay_{output}"] = f"{prefix}_d_{key}"
            names[f"istart_{output}"] = f"{prefix}_is_{key}"
            names[f"iend_{output}"] = f"{prefix}_ie_{key}"
    return names


def disable_lines(slot, window, names, output, thresholds, vdd):
    """The disable delay runs from the input threshold to the holder current falling to half of its value at the
    edge, so it does not depend on the load. At a tenth of the current the delay jumped between neighbouring slews,
    because the coupling of the enable input through the output devices adds to the holder current during the
    ramp."""
    start, end = window
    key = names[f"istart_{output}"]
    ratio = f"{key}_ratio"
    input_level = thresholds[f"input_{slot.edge}"] * vdd
    return [
        f"meas tran {key} find i(vhold_{output}) at={fmt(start)}",
        f"meas tran {names['iend_' + output]} find i(vhold_{output}) at={fmt(end)}",
        f"let {ratio} = i(vhold_{output}) / {key}",
        f"meas tran {names['delay_' + output]} trig v({slot.pin}) val={fmt(input_level)} {slot.edge}=1"
        f" td={fmt(start)} targ {ratio} val={fmt(RELEASED_SHARE)} fall=1 td={fmt(start)}",
    ]


def charge_vectors(sources):
    """Running charge through each source, integrated by the trapezoid rule as the solver's own steps are.

    meas integ switches to Simpson's rules wherever neighbouring time steps are equal, which misreads the
    currents of the trapezoidal solver at the step ceiling: sg13g2_nand2b_2 B falling when !A_N at 0.0576 ns and
    0.6 pF gave 3.926 fJ against 3.860 fJ at a 1 ps ceiling, and the trapezoid gives 3.860 fJ."""
    return [f"let q_{source} = integ(i({source}))" for source in sources]


def charge_lines(name, source, start, end):
    return [
        f"meas tran {name}_from find q_{source} at={fmt(start)}",
        f"meas tran {name}_to find q_{source} at={fmt(end)}",
        f"let {name} = {name}_to - {name}_from",
    ]


def measure_lines(slot, timing, names, outputs, moved, thresholds, vdd):
    """moved: {output: 'rise'|'fall'} for the outputs that this slot's edge moves; the charges need the running
    charges of charge_vectors."""
    start, end = slot_window(slot, timing)
    window = f"from={fmt(start)} to={fmt(end)}"
    pin = slot.pin
    lines = charge_lines(names["qvdd"], "vdd", start, end)
    lines += charge_lines(names["qvss"], "vss", start, end)
    lines += charge_lines(names["qin"], f"v{pin}", start, end)
    if "qthreshold" in names:
        # the charge that the pin has taken when its own edge crosses the delay threshold
        key = names["qthreshold"]
        input_level = thresholds[f"input_{slot.edge}"] * vdd
        lines += [
            f"meas tran {key}_to find q_v{pin} when v({pin})={fmt(input_level)} {slot.edge}=1 td={fmt(start)}",
            f"let {key} = {key}_to - {names['qin']}_from",
        ]
    for output in outputs:
        lines += charge_lines(names["qload_" + output], f"vload_{output}", start, end)
        lines += [
            f"meas tran {names['end_' + output]} find v({output}) at={fmt(end)}",
            f"meas tran {names['max_' + output]} max v({output}) {window}",
            f"meas tran {names['min_' + output]} min v({output}) {window}",
        ]
        if output in slot.hold:
            lines += charge_lines(names["qhold_" + output], f"vhold_{output}", start, end)
        if slot.role == "disable_timing" and output in slot.hold:
            lines += disable_lines(slot, (start, end), names, output, thresholds, vdd)
        if output not in moved:
            continue
        edge = moved[output]
        input_level = thresholds[f"input_{slot.edge}"] * vdd
        output_level = thresholds[f"output_{edge}"] * vdd
        lower = thresholds[f"slew_lower_{edge}"] * vdd
        upper = thresholds[f"slew_upper_{edge}"] * vdd
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        lines += [
            f"meas tran {names['delay_' + output]} trig v({pin}) val={fmt(input_level)} {slot.edge}=1"
            f" td={fmt(start)} targ v({output}) val={fmt(output_level)} {edge}=1 td={fmt(start)}",
            f"meas tran {names['transition_' + output]} trig v({output}) val={fmt(first)} {edge}=1"
            f" td={fmt(start)} targ v({output}) val={fmt(second)} {edge}=1 td={fmt(start)}",
        ]
    return lines


def point_lines(timing, schedule, events, outputs, thresholds, vdd, prefix, usage=False, threshold_charge=False):
    """events: {slot.index: {output: edge}} for measured slots; returns (lines, {slot.index: names}).

    usage adds ngspice's count of Newton iterations and its analysis time of the transient, for the benchmark, and
    threshold_charge the charge that each measured input takes up to its delay threshold."""
    lines = [f"alterparam {key}={fmt(timing[key])}" for key in ("ramp", "slot", "load")]
    stop = schedule.count * timing["slot"] + 1e-12
    lines += ["reset", f"tran 10p {fmt(stop)} 0 {timing.get('step', MAX_STEP)}"]
    if usage:
        lines.append("rusage traniter trantime")
    sources = ["vdd", "vss"] + list(dict.fromkeys(f"v{slot.pin}" for slot in schedule.measured()))
    sources += [f"vload_{output}" for output in outputs]
    sources += list(dict.fromkeys(f"vhold_{output}" for slot in schedule.measured() for output in slot.hold))
    lines += charge_vectors(sources)
    slot_names = {}
    for slot in schedule.measured():
        moved = events[slot.index]
        names = event_names(f"{prefix}s{slot.index}", slot, outputs, moved, threshold_charge)
        lines += measure_lines(slot, timing, names, outputs, moved, thresholds, vdd)
        slot_names[slot.index] = names
    printed = [name for names in slot_names.values() for name in names.values()]
    for start in range(0, len(printed), 8):
        lines.append("print " + " ".join(printed[start:start + 8]))
    lines.append("destroy all")
    return lines, slot_names


def rail_energies(values, names, timing, moved, before, after, vdd, own=None):
    """Rail energies of one slot in J, (vdd rail, vss rail), each less its load share and its leakage.

    before and after are the (vdd, vss) leakage currents in A of the states around the edge. own gives the
    capacitance in F that the library writes on a moved output, whose charge a power engine counts with the
    load's, so it is taken off as well."""
    charge_vdd = -values[names["qvdd"]]
    charge_vss = values[names["qvss"]]
    for output, edge in moved.items():
        load = values[names[f"qload_{output}"]] + (own or {}).get(output, 0.0) * vdd * (1 if edge == "rise" else -1)
        if edge == "rise":
            charge_vdd -= load
        else:
            charge_vss += load
    edge_time = timing["ramp"] / 2
    rest = timing["slot"] - edge_time
    leak_vdd = vdd * (before[0] * edge_time + after[0] * rest)
    leak_vss = vdd * (before[1] * edge_time + after[1] * rest)
    return vdd * charge_vdd - leak_vdd, vdd * charge_vss - leak_vss


def internal_energy(vdd_rail, vss_rail):
    return (vdd_rail + vss_rail) / 2


def pin_capacitance(values, names, edge, vdd):
    charge = -values[names["qin"]]
    if edge == "fall":
        charge = -charge
    return charge / vdd


def threshold_capacitance(values, names, edge, vdd, thresholds):
    """Charge into the pin from the start of its edge to the delay threshold, over that part of the swing."""
    charge = -values[names["qthreshold"]]
    share = thresholds[f"input_{edge}"]
    if edge == "fall":
        charge, share = -charge, 1 - share
    return charge / (share * vdd)


def check_settled(values, names, output, expected, vdd, where):
    end = values[names[f"end_{output}"]]
    if abs(end - expected * vdd) > SETTLE_SHARE * vdd:
        raise MeasureError(f"{where}: {output} ends at {end:.4f} V, not within {SETTLE_SHARE:.0%} of vdd "
                           f"of {expected * vdd:.3f} V; the slot is too short")


def check_still(values, names, output, start_level, load, vdd, where, threshold=0.5):
    """Returns the peak move in V; the output is still when its net load charge and end level stay inside 10 %
    and it never reaches the output threshold (a share of vdd).

    Coupling from the cell's own input can lift a driven output above 10 % of vdd for a few picoseconds at the
    smallest load (sg13g2_a221oi_1 B1 gives 128 mV at 1 fF) while almost no charge stays on the load."""
    reference = start_level * vdd
    charge = values[names[f"qload_{output}"]]
    limit = STILL_SHARE * load * vdd
    end = values[names[f"end_{output}"]]
    highest = values[names[f"max_{output}"]]
    lowest = values[names[f"min_{output}"]]
    peak = max(abs(highest - reference), abs(lowest - reference))
    # a glitch through the threshold is a logic event, even when the output comes back
    crossed = highest >= threshold * vdd if start_level == 0 else lowest <= threshold * vdd
    if crossed:
        raise MeasureError(f"{where}: output {output} reaches the output threshold ({threshold:.0%} of vdd), "
                           "during an event that must leave it still")
    if abs(charge) > limit:
        raise MeasureError(f"{where}: output {output} took a net charge of {charge * 1e18:.1f} aC through its load, "
                           f"more than {STILL_SHARE:.0%} of C vdd ({limit * 1e18:.1f} aC), "
                           "during an event that must leave it still")
    if abs(end - reference) > STILL_SHARE * vdd:
        raise MeasureError(f"{where}: output {output} ends {abs(end - reference):.3f} V from its start level, "
                           f"more than {STILL_SHARE:.0%} of vdd, during an event that must leave it still")
    return peak


def check_released(values, names, output, level, vdd, where, thresholds):
    """A released output must not reach the first slew threshold away from the level its driver left, so it makes
    no transition. Coupling may push it beyond its rail (sg13g2_ebufn_2 Z to -0.134 V at the smallest load)."""
    if level == 0:
        limit = thresholds["slew_lower_rise"] * vdd
        reached = values[names[f"max_{output}"]] >= limit
    else:
        limit = thresholds["slew_upper_fall"] * vdd
        reached = values[names[f"min_{output}"]] <= limit
    if reached:
        raise MeasureError(f"{where}: released output {output} reaches the slew threshold at {limit:.3f} V, "
                           f"so it makes a transition after its driver lets go")


def check_held(values, names, output, level, load, capacitance, vdd, where):
    """Returns (move in V, charge in C) of a held output over one slot; the move is what the charge through the
    holder would give the unheld output (load plus its own capacitance with the driver off), and it must stay
    short of a full swing, which an edge that drives the output against its holder exceeds many times over.

    Each input edge of a disabled sg13g2_ebufn_2 pushes 3 fC to 3.7 fC through the holder, the channel charge of
    the output devices, and the opposite edge takes it back, so the 10 % bound is held by the net charge of the
    pair (check_held_pair). Unheld at the smallest load the same charge moves the bus by up to 0.60 V."""
    charge = values[names[f"qhold_{output}"]]
    move = abs(charge) / (load + capacitance)
    if move >= vdd:
        raise MeasureError(f"{where}: output {output}, held at {level * vdd:.2f} V, took {charge * 1e15:.2f} fC "
                           f"through its holder, which would move it {move:.3f} V unheld ({(load + capacitance) * 1e15:.2f} "
                           f"fF), a full swing or more, during an event that must leave it still")
    return move, charge


def check_held_pair(charges, output, load, capacitance, vdd):
    """charges: (charge in C, where) of the measured slots of one edge pair."""
    net = sum(charge for charge, _ in charges)
    limit = STILL_SHARE * (load + capacitance) * vdd
    if abs(net) > limit:
        where = charges[-1][1]
        raise MeasureError(f"{where}: output {output} took a net charge of {net * 1e15:.3f} fC through its holder "
                           f"over the rise and fall, more than the {limit * 1e15:.3f} fC that moves it "
                           f"{STILL_SHARE:.0%} of vdd unheld, during an event that must leave it still")

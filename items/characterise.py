import json
import math
import tomllib
from pathlib import Path

from items import decks, kit, liberty, logic, measure, netlist
from items.runner import Job

FJ = 1e15
GRID = Path(__file__).resolve().parents[1] / "data" / "grid.toml"
# delay and energy bend most between the smallest load and the kit's second one
FIRST_LOAD_PARTS = 4
# the Monte Carlo sigma point is this position of the kit's slew and load index
SIGMA_INDEX = 3


class CharacteriseError(RuntimeError):
    pass


def thresholds(header):
    return {**header["thresholds"], "share": header["slew_share"], "derate": header["derate"]}


def split_intervals(index):
    points = []
    for low, high in zip(index, index[1:]):
        points += [low, round((low + high) / 2, 9)]
    return points + [index[-1]]


def added_points(cell, axis, path=GRID):
    with open(path, "rb") as handle:
        content = tomllib.load(handle)
    unknown = set(content) - {"added"}
    if unknown:
        raise CharacteriseError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    known = set(netlist.cell_names())
    points = []
    for entry in content.get("added", []):
        if set(entry) != {"cell", "axis", "value", "reason"}:
            raise CharacteriseError(f"{path}: an added point needs exactly cell, axis, value and reason: {entry}")
        if entry["axis"] not in ("slew", "load"):
            raise CharacteriseError(f"{path}: unknown axis {entry['axis']!r}")
        if entry["cell"] not in known:
            raise CharacteriseError(f"{path}: {entry['cell']!r} is not a cell of the kit")
        if not isinstance(entry["value"], (int, float)) or isinstance(entry["value"], bool):
            raise CharacteriseError(f"{path}: value {entry['value']!r} is not a number")
        if not str(entry["reason"]).strip():
            raise CharacteriseError(f"{path}: the added point {entry['value']} of {entry['cell']} gives no reason")
        if entry["cell"] == cell and entry["axis"] == axis:
            points.append(float(entry["value"]))
    return points


def merge(index, added, what):
    merged = sorted(set(index) | set(added))
    for value in added:
        if not index[0] < value < index[-1] or value in index:
            raise CharacteriseError(f"added {what} point {value} is not inside the index {index} or repeats it")
    # Liberty is written with six significant digits, so closer points would repeat an index value
    for low, high in zip(merged, merged[1:]):
        if f"{low:.6g}" == f"{high:.6g}":
            raise CharacteriseError(f"{what} points {low} and {high} are the same at six digits")
    return merged


def split_first(index, parts=FIRST_LOAD_PARTS):
    low, high = index[0], index[1]
    ratio = (high / low) ** (1 / parts)
    inner = [float(f"{low * ratio ** step:.4g}") for step in range(1, parts)]
    return [low] + inner + list(index[1:])


def vector_key(vector, inputs):
    return tuple(vector[pin] for pin in inputs)


class Characterisation:
    def __init__(self, cell_name, corner_name, build=Path("build")):
        self.corner = kit.corner(corner_name)
        self.cell = netlist.read_cell(cell_name)
        self.header = liberty.read_header(corner_name)
        self.thresholds = thresholds(self.header)
        units = self.header["units"]
        self.kit_slews = [slew * units["time"] / 1e-9 for slew in self.header["slews"]]
        self.kit_loads = [load * units["capacitance"] / 1e-12 for load in liberty.kit_load_index(corner_name, cell_name)]
        self.slews = merge(split_intervals(self.kit_slews), added_points(cell_name, "slew"), "slew")
        # a three-state cell's index is set again once its output's own capacitance is measured (set_released)
        self.loads = merge(split_first(self.kit_loads), added_points(cell_name, "load"), "load")
        # the kit's own load index in this library's terms, the whole net for a three-state output
        self.index_loads = list(self.kit_loads)
        # a table's load is the whole net, and OpenSTA adds a three-state output's own capacitance to it
        self.own_capacitance = {}
        self.build = Path(build)
        self.table = None
        self.events = None
        self.leakage = None
        self.template = decks.cell_template(cell_name)
        self.shipped = False
        # mismatch of each device, {device: {"dvt", "dmu", "dl", "dw"}}, for a Monte Carlo deck
        self.offsets = {}

    def netlist_text(self):
        # the direct template includes the kit's own subcircuit instead
        if self.shipped:
            if self.offsets:
                raise CharacteriseError(f"{self.cell.name}: the kit's own subcircuit takes no mismatch offsets")
            return ""
        return netlist.wrapper_subckt(self.cell, self.offsets)

    @property
    def inputs(self):
        return self.cell.inputs

    @property
    def outputs(self):
        return self.cell.outputs

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def released_capacitance(self):
        """Capacitance in F of each three-state output with its driver off, which the held-output guard needs."""
        return {output: value * 1e-12 for output, value in self.own_capacitance.items()}

    @property
    def three_state_outputs(self):
        return [output for output in self.outputs if self.table and self.table.three_state(output)]

    def render(self, purpose, sources, control, ramp=1e-10, slot=1e-9, load=1e-15, options="", holders=None):
        return decks.render(
            self.template,
            cell=self.cell.name, corner=self.corner.name, purpose=purpose,
            section=self.corner.section, temp=self.corner.temp, vdd=self.vdd,
            ramp=measure.fmt(ramp), slot=measure.fmt(slot), load=measure.fmt(load),
            netlist=self.netlist_text(), cell_template=decks.cell_template(self.cell.name),
            sources=sources, outputs=self.outputs, ports=self.cell.ports, control=control, options=options,
            holders=holders or {},
        )

    # dc decks

    def dc_job(self, purpose, name=None):
        sources = [{"pin": pin, "value": "0"} for pin in self.inputs]
        control = []
        expect = []
        for number, vector in enumerate(logic.vectors(self.inputs)):
            control += [f"alter v{pin} dc={measure.fmt(value * self.vdd)}" for pin, value in vector.items()]
            control.append("op")
            if purpose == "function":
                names = {f"f{number}_{output.lower()}": f"v({output})" for output in self.outputs}
            else:
                names = {f"l{number}_vdd": "-i(vdd)", f"l{number}_vss": "i(vss)"}
            control += [f"let {name} = {expression}" for name, expression in names.items()]
            control.append("print " + " ".join(names))
            control.append("destroy all")
            expect += list(names)
        deck = self.render(purpose, sources, control)
        return Job(name or f"{self.cell.name}.{self.corner.name}.{purpose}", deck, expect)

    def set_dc(self, function_values, leakage_values):
        table = logic.TruthTable(self.inputs, self.outputs)
        leakage = {}
        for number, vector in enumerate(logic.vectors(self.inputs)):
            levels = {}
            for output in self.outputs:
                voltage = function_values[f"f{number}_{output.lower()}"]
                try:
                    levels[output] = logic.level(voltage, self.vdd)
                except logic.LogicError as error:
                    raise CharacteriseError(f"{self.cell.name} {logic.term(vector)}: {error}") from None
            table.add(vector, levels)
            leakage[vector_key(vector, self.inputs)] = (
                leakage_values[f"l{number}_vdd"], leakage_values[f"l{number}_vss"])
        table.check()
        self.table = table
        self.events = logic.events(table)
        self.leakage = leakage

    def leakage_power(self, leakage):
        """{when: leakage power in pW} of every input vector, from the current drawn from VDD."""
        return {logic.term(vector): leakage[vector_key(vector, self.inputs)][0] * self.vdd * 1e12
                for vector in logic.vectors(self.inputs)}

    def leakage_rows(self, values):
        """Monte Carlo rows of one leakage deck (dc_job("leakage")), {("", "", when, "", "leakage"): pW}."""
        leakage = {}
        for number, vector in enumerate(logic.vectors(self.inputs)):
            try:
                leakage[vector_key(vector, self.inputs)] = (values[f"l{number}_vdd"], values[f"l{number}_vss"])
            except KeyError as error:
                raise CharacteriseError(f"{self.cell.name}: the leakage deck gave no {error}") from None
        rows = {}
        for when, value in self.leakage_power(leakage).items():
            if not math.isfinite(value):
                raise CharacteriseError(f"{self.cell.name}: leakage when {when} is {value}")
            rows[("", "", when, "", "leakage")] = value
        return rows

    # transient decks

    def pairs(self, kind):
        seen = []
        for event in self.events:
            if event.kind == kind and (event.pin, event.side) not in seen:
                seen.append((event.pin, event.side))
        return seen

    def moved_outputs(self, pin, side, edge):
        moved = {}
        for event in self.events:
            if event.kind == "output" and event.pin == pin and event.side == side:
                rises = (event.sense == "positive_unate") == (edge == "rise")
                moved[event.output] = "rise" if rises else "fall"
        return moved

    def three_state_events(self, pairs):
        found = []
        for pin, side in pairs:
            for event in self.events:
                if event.kind == "three_state" and event.pin == pin and event.side == side:
                    enabling = 0 if event.sense == "negative_unate" else 1
                    found.append((pin, dict(side), event.output, event.level, enabling))
        return found

    def plan(self, kind, pairs, released_level=0):
        if kind == "three_state":
            events = self.three_state_events(pairs)
            plan = decks.three_state_schedule(self.inputs, events)
            moved = {slot.index: ({events[slot.pair][2]: "rise" if events[slot.pair][3] else "fall"}
                                  if slot.role == "enable" else {})
                     for slot in plan.measured()}
            return plan, moved
        # a hidden edge drives no output, so the stack nodes that it leaves floating are set by a conditioning slot
        plan = decks.schedule(self.inputs, [(pin, dict(side)) for pin, side in pairs], condition=kind == "hidden")
        if kind == "hidden":
            # a three-state output is held through every hidden slot, at its level before the slot (released_level
            # when released), so an edge that drives it shows as charge in the holder
            for slot in plan.slots:
                for output in self.three_state_outputs:
                    level = self.table.value(output, slot.before)
                    level = released_level if level == "Z" else level
                    slot.hold[output] = decks.Hold(level, level)
        # a hidden event moves nothing by definition, and the still guard holds it to that
        moved = {slot.index: self.moved_outputs(slot.pin, pairs[slot.pair][1], slot.edge) if kind == "output" else {}
                 for slot in plan.measured()}
        return plan, moved

    def capacitance_point(self):
        """The grid point whose edges give the written pin capacitance: the slowest slew, at the smallest load."""
        return len(self.slews) - 1, 0

    def points(self, kind):
        loads = self.loads[:1] if kind == "hidden" else self.loads
        return [((i, j), self.slews[i], loads[j]) for i in range(len(self.slews)) for j in range(len(loads))]

    def timing(self, slew, load, step=measure.MAX_STEP):
        """load is the table's, in pF; the deck's capacitor is that less the output's own capacitance where
        the library writes one."""
        ramp = slew * 1e-9 * self.thresholds["derate"] / self.thresholds["share"]
        own = max(self.own_capacitance.values(), default=0.0)
        external = (load - own) * 1e-12
        if external <= 0:
            raise CharacteriseError(f"{self.cell.name}: the load {load} pF is not above the output's own "
                                    f"{own} pF")
        return {"ramp": ramp, "slot": ramp + decks.settle_time(self.cell, external), "load": external, "step": step}

    # monte carlo

    def sigma_point(self):
        """(i, j, slew, load) of the Monte Carlo sigma point, the middle point of the kit's index."""
        slew = self.kit_slews[SIGMA_INDEX]
        load = self.index_loads[SIGMA_INDEX]
        if slew not in self.slews or load not in self.loads:
            raise CharacteriseError(f"{self.cell.name}: the sigma point {slew} ns, {load} pF is not on the grid")
        return self.slews.index(slew), self.loads.index(load), slew, load

    def monte_carlo_job(self, name, step=measure.MAX_STEP):
        """One deck that runs every event of the cell in turn at the sigma point, with self.offsets on its devices;
        hidden and three-state events run at the sigma point's load as well, which their one-axis tables do not
        index."""
        i, j, slew, load = self.sigma_point()
        parts = []
        for kind in ("three_state", "output", "hidden"):
            pairs = self.pairs(kind)
            if not pairs:
                continue
            for level in ((0, 1) if kind == "hidden" and self.three_state_outputs else (0,)):
                plan, moved = self.plan(kind, pairs, level)
                parts.append((kind, level, pairs, plan, moved))
        if not parts:
            raise CharacteriseError(f"{self.cell.name}: no event to run")
        joined, maps = decks.concatenate(self.inputs, [part[3] for part in parts])
        moved = {maps[number][index]: edges for number, part in enumerate(parts) for index, edges in part[4].items()}
        timing = self.timing(slew, load, step)
        control, slot_names = measure.point_lines(timing, joined, moved, self.outputs, self.thresholds, self.vdd,
                                                  "m")
        sources = [{"pin": pin, "value": joined.pwl(pin)} for pin in self.inputs]
        holders = {output: joined.holder(output) for output in self.outputs if joined.holder(output)}
        deck = self.render("monte_carlo", sources, control, ramp=timing["ramp"], slot=timing["slot"],
                           load=timing["load"], options=measure.NOMINAL_OPTIONS, holders=holders)
        expect = [name for group in slot_names.values() for name in group.values()]
        layouts = []
        for number, (kind, level, pairs, plan, plan_moved) in enumerate(parts):
            slots = [joined.slots[maps[number][slot.index]] for slot in plan.slots]
            layouts.append((kind, {
                "plan": decks.Schedule(list(self.inputs), slots), "pairs": pairs,
                "moved": {maps[number][index]: edges for index, edges in plan_moved.items()},
                "names": {(i, j): (slew, load, timing, slot_names)}, "released_level": level}))
        return Job(name, deck, expect), layouts

    def reduce_monte_carlo(self, layouts, values):
        """Records of one Monte Carlo deck by kind, the hidden events of a released output as the mean over the
        two bus levels."""
        records = {"three_state": {}, "output": {}, "hidden": {}, "hidden_vdd": {}}
        for kind, layout in layouts:
            target = "hidden_vdd" if kind == "hidden" and layout["released_level"] else kind
            records[target].update(self.reduce(kind, layout, values))
        if records["hidden_vdd"]:
            records["hidden"] = combine_held(records["hidden"], records["hidden_vdd"])
        del records["hidden_vdd"]
        return records

    # capacitance of a released output

    # the holder sweeps up and down twice in each slot, 1 ns apart, and the second cycle is measured, so that an
    # internal node behind a weakly-on device starts from where the sweeps leave it rather than from its DC level
    RELEASED_SLOT = 4.4e-9

    def released_vectors(self):
        return [(output, vector) for output in self.three_state_outputs for vector in logic.vectors(self.inputs)
                if self.table.value(output, vector) == "Z"]

    def released_job(self):
        """Each released output is swept from vss to vdd and back by its holder, once in every input vector that
        releases it, with no load."""
        found = self.released_vectors()
        if not found:
            return None
        slot = self.RELEASED_SLOT
        inputs = {pin: [("0", found[0][1][pin])] for pin in self.inputs}
        holders = {}
        control = ["reset", f"tran 1p {measure.fmt(len(found) * slot)} 0 10p"]
        control += measure.charge_vectors(list(dict.fromkeys(
            f"{source}_{output}" for output, _ in found for source in ("vhold", "vload"))))
        # every value below is printed per sweep
        expect = []
        for number, (output, vector) in enumerate(found):
            start = number * slot
            if number:
                for pin in self.inputs:
                    inputs[pin] += [(f"{start}", found[number - 1][1][pin]), (f"{start + 20e-12}", vector[pin])]
            level = holders.setdefault(output, [("0", 0)])
            for cycle in (0, 2e-9):
                level += [(f"{start + cycle + 300e-12}", 0), (f"{start + cycle + 400e-12}", 1),
                          (f"{start + cycle + 1300e-12}", 1), (f"{start + cycle + 1400e-12}", 0)]
            for step, (begin, end) in (("up", (2250e-12, 3250e-12)), ("down", (3250e-12, 4350e-12))):
                names = {key: f"c{number}_{step}_{key}" for key in ("qh", "ql", "v0", "v1")}
                control += measure.charge_lines(names["qh"], f"vhold_{output}", start + begin, start + end)
                control += measure.charge_lines(names["ql"], f"vload_{output}", start + begin, start + end)
                control += [
                    f"meas tran {names['v0']} find v({output}) at={measure.fmt(start + begin)}",
                    f"meas tran {names['v1']} find v({output}) at={measure.fmt(start + end)}",
                ]
                expect += list(names.values())
        control.append("print " + " ".join(expect))
        control.append("destroy all")
        sources = [{"pin": pin, "value": decks.pwl_text(points, "vdd")} for pin, points in inputs.items()]
        waveforms = {output: (decks.pwl_text(level, "vdd"), "dc 1") for output, level in holders.items()}
        deck = self.render("released", sources, control, load=1e-18, options=measure.NOMINAL_OPTIONS,
                           holders=waveforms)
        return Job(f"{self.cell.name}.{self.corner.name}.released", deck, expect)

    def set_released(self, values):
        """The largest capacitance over the releasing vectors and both sweeps, rounded to four digits in pF, is
        written to the library, and the load index becomes the kit's external loads plus it."""
        found = {}
        for number, (output, vector) in enumerate(self.released_vectors()):
            for step in ("up", "down"):
                name = f"c{number}_{step}"
                swing = values[f"{name}_v1"] - values[f"{name}_v0"]
                if abs(swing) < 0.9 * self.vdd:
                    raise CharacteriseError(f"{self.cell.name} {output} when {logic.term(vector)}: the holder "
                                            f"swept it by {swing:.3f} V only")
                charge = abs(values[f"{name}_qh"]) - abs(values[f"{name}_ql"])
                capacitance = charge / abs(swing)
                if not capacitance > 0:
                    raise CharacteriseError(f"{self.cell.name} {output} when {logic.term(vector)}: its "
                                            f"capacitance with the driver off is {capacitance * 1e15:.3f} fF")
                found.setdefault(output, []).append(capacitance)
        for output, values_of in found.items():
            self.own_capacitance[output] = float(f"{max(values_of) * 1e12:.4g}")
        kit_own = max(liberty.kit_pin_capacitance(self.corner.name, self.cell.name, output) for output in found)
        unit = self.header["units"]["capacitance"] / 1e-12
        external = [load - kit_own * unit for load in self.kit_loads]
        if external[0] <= 0:
            raise CharacteriseError(f"{self.cell.name}: the kit's first load {self.kit_loads[0]} pF is not above "
                                    f"its own output capacitance {kit_own * unit} pF")
        own = max(self.own_capacitance.values())
        totals = [float(f"{load + own:.6g}") for load in split_first([float(f"{load:.6g}") for load in external])]
        self.loads = merge(totals, added_points(self.cell.name, "load"), "load")
        self.index_loads = [float(f"{float(f'{load:.6g}') + own:.6g}") for load in external]

    def transient_job(self, kind, step=measure.MAX_STEP, pairs=None, points=None, name=None, released_level=0,
                      options=None, usage=False):
        pairs = pairs if pairs is not None else self.pairs(kind)
        points = points if points is not None else self.points(kind)
        if not pairs:
            return None, None
        plan, moved = self.plan(kind, pairs, released_level)
        sources = [{"pin": pin, "value": plan.pwl(pin)} for pin in self.inputs]
        holders = {output: plan.holder(output) for output in self.outputs if plan.holder(output)}
        control = []
        names = {}
        for label, slew, load in points:
            timing = self.timing(slew, load, step)
            lines, slot_names = measure.point_lines(
                timing, plan, moved, self.outputs, self.thresholds, self.vdd, "p" + "_".join(map(str, label)), usage,
                threshold_charge=kind != "hidden" and label == self.capacitance_point())
            control += lines
            names[label] = (slew, load, timing, slot_names)
        first = self.timing(points[0][1], points[0][2], step)
        deck = self.render(kind, sources, control, ramp=first["ramp"], slot=first["slot"], load=first["load"],
                           options=measure.NOMINAL_OPTIONS if options is None else options, holders=holders)
        expect = [name for _, _, _, slot_names in names.values() for group in slot_names.values()
                  for name in group.values()]
        layout = {"plan": plan, "pairs": pairs, "moved": moved, "names": names, "released_level": released_level}
        return Job(name or f"{self.cell.name}.{self.corner.name}.{kind}", deck, expect), layout

    def reduce(self, kind, layout, values):
        plan, pairs, moved = layout["plan"], layout["pairs"], layout["moved"]
        results = {}
        for label, (slew, load, timing, slot_names) in layout["names"].items():
            held = {}
            for slot in plan.measured():
                names = slot_names[slot.index]
                pin, side = pairs[slot.pair]
                step = slot.role if kind == "three_state" else slot.edge
                where = (f"{self.cell.name} {kind} event {pin} {step} when "
                         f"{logic.term(dict(side)) or '1'} at slew {slew} ns, load {load} pF")
                if slot.role == "disable_timing":
                    results[(*label, pin, side, "disable_timing")] = self.disable_timing(values, names, slot, where)
                    continue
                edges = moved[slot.index]
                peaks = {}
                for output in self.outputs:
                    before = self.table.value(output, slot.before)
                    after = self.table.value(output, slot.after)
                    threshold = self.thresholds["output_rise" if before == 0 else "output_fall"]
                    if output in edges:
                        measure.check_settled(values, names, output, after, self.vdd, where)
                    elif output in slot.hold:
                        capacitance = self.released_capacitance.get(output)
                        if capacitance is None:
                            raise CharacteriseError(f"{where}: the capacitance of {output} with its driver off is "
                                                    "not measured yet, so the held-output guard cannot judge it")
                        level = slot.hold[output].start
                        peaks[output], charge = measure.check_held(
                            values, names, output, level, timing["load"], capacitance, self.vdd, where)
                        held.setdefault((slot.pair, output), []).append((charge, where))
                    elif slot.role == "disable":
                        # once its driver lets go the output floats, and it must stay where the driver left it
                        measure.check_released(values, names, output, before, self.vdd, where, self.thresholds)
                    else:
                        peaks[output] = measure.check_still(values, names, output, before, timing["load"],
                                                            self.vdd, where, threshold)
                leak_before = self.leakage[vector_key(slot.before, self.inputs)]
                leak_after = self.leakage[vector_key(slot.after, self.inputs)]
                vdd_rail, vss_rail = measure.rail_energies(
                    values, names, timing, edges, leak_before, leak_after, self.vdd,
                    {output: self.own_capacitance.get(output, 0.0) * 1e-12 for output in edges})
                record = {
                    "edge": slot.edge,
                    "energy": measure.internal_energy(vdd_rail, vss_rail) * FJ,
                    "vdd_rail": vdd_rail * FJ,
                    "vss_rail": vss_rail * FJ,
                    "capacitance": measure.pin_capacitance(values, names, slot.edge, self.vdd) * 1e12,
                    "outputs": {},
                    "peaks": peaks,
                }
                if "qthreshold" in names:
                    record["threshold_capacitance"] = measure.threshold_capacitance(
                        values, names, slot.edge, self.vdd, self.thresholds) * 1e12
                for output, edge in edges.items():
                    record["outputs"][output] = {
                        "edge": edge,
                        "delay": values[names[f"delay_{output}"]] * 1e9,
                        "transition": values[names[f"transition_{output}"]] * 1e9 / self.thresholds["derate"],
                    }
                results[(*label, pin, side, slot.role if kind == "three_state" else slot.edge)] = record
            for (_, output), charges in held.items():
                measure.check_held_pair(charges, output, timing["load"], self.released_capacitance[output],
                                        self.vdd)
        return results

    def disable_timing(self, values, names, slot, where):
        (output,) = slot.hold
        start = values[names[f"istart_{output}"]]
        end = values[names[f"iend_{output}"]]
        # the driver must carry the holder current before the edge and none after it
        if abs(start) < measure.DRIVEN_CURRENT:
            raise measure.MeasureError(f"{where}: {output} carries {start * 1e6:.3f} uA into its holder before the "
                                       "disable edge, so its driver is not on")
        if abs(end) > measure.OFF_SHARE * abs(start):
            raise measure.MeasureError(f"{where}: {output} still carries {end / start:.1%} of its holder current at "
                                       "the end of the slot, so its driver does not turn off")
        return {
            "edge": slot.edge,
            "output": output,
            "level": self.table.value(output, slot.before),
            "delay": values[names[f"delay_{output}"]] * 1e9,
        }

    # assembly

    def three_state_tables(self, records):
        """Timing groups of each three-state output, and one internal_power group on the enable pin per side state.

        Liberty reads the enable arc's rise tables for Z to 1 and its fall tables for Z to 0, and the disable arc's
        rise tables for 0 to Z and its fall tables for 1 to Z; where several side states give one of them, the
        slower is kept. The energy sits on the enable pin, because OpenSTA weights an output group by the
        output's toggles, which a released output does not make: the enabling edge's table holds the enable and
        the other the disable, both at the smallest load, so each group's rise plus fall is one whole cycle."""
        shape = lambda: [[None] * len(self.loads) for _ in self.slews]
        arcs = {}
        powers = []
        for event in (event for event in self.events if event.kind == "three_state"):
            enable_edge = "rise" if event.level == 1 else "fall"
            disable_edge = "rise" if event.level == 0 else "fall"
            enabling = "fall" if event.sense == "negative_unate" else "rise"
            disabling = "rise" if enabling == "fall" else "fall"
            disable_sense = "positive_unate" if event.sense == "negative_unate" else "negative_unate"
            for timing_type, sense, names in (("three_state_enable", event.sense, TIMING_NAMES),
                                              ("three_state_disable", disable_sense, TIMING_NAMES)):
                arcs.setdefault((event.output, event.pin, timing_type), {
                    "pin": event.output, "related_pin": event.pin, "when": "", "sense": sense,
                    "timing_type": timing_type, **{name: shape() for name in names}})
            power = {"pin": event.pin, "when": event.when, "output": event.output,
                     "rise_energy": [None] * len(self.slews), "fall_energy": [None] * len(self.slews)}
            for (i, j, pin, side, role), record in records.items():
                if pin != event.pin or side != event.side:
                    continue
                if role == "enable":
                    timing = arcs[(event.output, event.pin, "three_state_enable")]
                    edge, found = enable_edge, record["outputs"][event.output]
                    if j == 0:
                        power[f"{enabling}_energy"][i] = record["energy"]
                elif role == "disable_timing":
                    # the transition is set from the other arcs into the output (disable_transitions)
                    timing = arcs[(event.output, event.pin, "three_state_disable")]
                    edge, found = disable_edge, {"delay": record["delay"]}
                elif role == "disable":
                    if j == 0:
                        power[f"{disabling}_energy"][i] = record["energy"]
                    continue
                else:
                    continue
                for name, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
                    if key not in found:
                        continue
                    current = timing[name][i][j]
                    timing[name][i][j] = found[key] if current is None else max(current, found[key])
            powers.append(power)
        return list(arcs.values()), powers

    def result(self, output_records, hidden_records, three_state_records=None):
        three_state_records = three_state_records or {}
        # an enable pin is timed by its enable and disable edges
        timed = dict(output_records)
        timed.update({key: record for key, record in three_state_records.items() if key[4] in ("enable", "disable")})
        switching = pin_capacitances(self.cell.name, self.inputs, timed)
        capacitance = pin_capacitances(self.cell.name, self.inputs, timed, "threshold_capacitance",
                                       self.capacitance_point())
        arcs = []
        for pin, side in self.pairs("output"):
            for event in self.events:
                if event.kind != "output" or event.pin != pin or event.side != side:
                    continue
                tables = {name: [[None] * len(self.loads) for _ in self.slews]
                          for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                       "rise_energy", "fall_energy")}
                for (i, j, record_pin, record_side, _), record in output_records.items():
                    if record_pin != pin or record_side != side or event.output not in record["outputs"]:
                        continue
                    edge = record["outputs"][event.output]["edge"]
                    tables[f"cell_{edge}"][i][j] = record["outputs"][event.output]["delay"]
                    tables[f"{edge}_transition"][i][j] = record["outputs"][event.output]["transition"]
                    tables[f"{edge}_energy"][i][j] = record["energy"]
                arcs.append({"pin": event.output, "related_pin": pin, "when": event.when,
                             "sense": event.sense, "timing_type": "combinational", **tables})
        hidden = []
        for pin, side in self.pairs("hidden"):
            rise = [None] * len(self.slews)
            fall = [None] * len(self.slews)
            for (i, j, record_pin, record_side, edge), record in hidden_records.items():
                if record_pin == pin and record_side == side:
                    (rise if edge == "rise" else fall)[i] = record["energy"]
            hidden.append({"pin": pin, "when": logic.term(dict(side)), "rise_energy": rise, "fall_energy": fall})
        three_state_arcs, three_state_power = self.three_state_tables(three_state_records)
        output_capacitance = {output: {"rise": value, "fall": value} for output, value in self.own_capacitance.items()}
        disable_transitions(arcs + three_state_arcs)
        arcs += three_state_arcs
        moves = [(volts, key) for key, record in hidden_records.items() for volts in record["peaks"].values()]
        peak = None
        if moves:
            volts, (i, _, pin, side, edge) = max(moves, key=lambda move: move[0])
            peak = {"volts": volts, "pin": pin, "edge": edge, "when": logic.term(dict(side)) or "1",
                    "slew": self.slews[i], "load": self.loads[0]}
        spreads = [(abs(record["spread"]), record["spread"], key) for key, record in hidden_records.items()
                   if "spread" in record]
        spread = None
        if spreads:
            _, value, (i, _, pin, side, edge) = max(spreads, key=lambda item: item[0])
            spread = {"fj": value, "pin": pin, "edge": edge, "when": logic.term(dict(side)) or "1",
                      "slew": self.slews[i]}
        leakage = [{"when": when, "value": value} for when, value in self.leakage_power(self.leakage).items()]
        data = {
            "cell": self.cell.name, "corner": self.corner.name, "vdd": self.vdd, "temp": self.corner.temp,
            "area": self.cell.area, "ports": self.cell.ports, "directions": self.cell.directions,
            "supplies": {"VDD": "primary_power", "VSS": "primary_ground"},
            "function": {output: self.table.function(output) for output in self.outputs},
            "three_state": {output: self.table.three_state(output) for output in self.outputs
                            if self.table.three_state(output)},
            "leakage": leakage, "capacitance": capacitance, "switching_capacitance": switching,
            "slews": self.slews, "loads": self.loads, "kit_slews": self.kit_slews, "kit_loads": self.kit_loads,
            "arcs": arcs, "hidden": hidden, "hidden_peak": peak, "held_spread": spread,
            "three_state_power": three_state_power, "output_capacitance": output_capacitance,
        }
        check_complete(data)
        return data


def monte_carlo_rows(records):
    """Figures of one Monte Carlo deck, {(pin, related_pin, when, edge, kind): value}, in fJ, ns and pF.

    Energy rows sit where the library writes the energy: an output event on its output with the input as related
    pin and the output's edge, a hidden, enable or disable event on its input with the input's edge. A delay or
    transition row takes the output's edge, and a disable delay the edge of Liberty's disable tables (rise for 0
    to Z). The switching capacitance of an edge (the whole charge over the swing) is the mean over the output,
    enable and disable events of that pin. An energy row is the cell's own energy, as the library's groups hold it."""
    rows = {}
    charges = {}

    def put(key, value):
        if key in rows:
            raise CharacteriseError(f"two Monte Carlo figures for {key}")
        if value is None or not math.isfinite(value):
            raise CharacteriseError(f"Monte Carlo figure {key} is {value}")
        rows[key] = value

    for (_, _, pin, side, edge), record in records["output"].items():
        when = logic.term(dict(side))
        for output, moved in record["outputs"].items():
            put((output, pin, when, moved["edge"], "output_energy"), record.get("energy"))
            put((output, pin, when, moved["edge"], "delay"), moved["delay"])
            put((output, pin, when, moved["edge"], "transition"), moved["transition"])
        charges.setdefault((pin, record["edge"]), []).append(record["capacitance"])
    for (_, _, pin, side, edge), record in records["hidden"].items():
        put((pin, "", logic.term(dict(side)), edge, "hidden_energy"), record.get("energy"))
    for (_, _, pin, side, role), record in records["three_state"].items():
        when = logic.term(dict(side))
        if role == "disable_timing":
            released = "rise" if record["level"] == 0 else "fall"
            put((record["output"], pin, when, released, "disable_delay"), record["delay"])
            continue
        put((pin, "", when, record["edge"], f"{role}_energy"), record.get("energy"))
        charges.setdefault((pin, record["edge"]), []).append(record["capacitance"])
        for output, moved in record["outputs"].items():
            put((output, pin, when, moved["edge"], "enable_delay"), moved["delay"])
            put((output, pin, when, moved["edge"], "enable_transition"), moved["transition"])
    for (pin, edge), found in charges.items():
        put((pin, "", "", edge, "switching_capacitance"), None if None in found else sum(found) / len(found))
    return rows


def disable_transitions(arcs):
    """A released output stays where its driver left it (measure.check_released), so a disable makes no
    transition. OpenSTA merges the slews of every arc at an output, the largest into the max and the smallest
    into the min, so a disable table holds the smaller of the data and enable transitions of the same edge at each
    point, which moves neither. A current fall time here slowed a data path by 108 %, and 0 made a min path 18 %
    short."""
    for disable in (arc for arc in arcs if arc["timing_type"] == "three_state_disable"):
        others = [arc for arc in arcs if arc["pin"] == disable["pin"]
                  and arc["timing_type"] in ("combinational", "three_state_enable")]
        if not others:
            raise CharacteriseError(f"{disable['pin']} has a disable arc and no arc that drives it")
        for name in ("rise_transition", "fall_transition"):
            disable[name] = [[min(arc[name][i][j] for arc in others) for j in range(len(row))]
                             for i, row in enumerate(disable[name])]


def combine_held(low, high):
    """Hidden records of a cell whose output is released, run with the bus held at vss (low) and at vdd (high):
    the energy is the mean of the two, because a when can't name the level of the bus, and each record keeps the
    larger move and the spread."""
    if set(low) != set(high):
        raise CharacteriseError("the hidden runs at vss and at vdd hold different events")
    combined = {}
    for key, record in low.items():
        other = high[key]
        merged = dict(record)
        for name in ("energy", "vdd_rail", "vss_rail", "capacitance"):
            merged[name] = (record[name] + other[name]) / 2
        merged["spread"] = other["energy"] - record["energy"]
        merged["peaks"] = {output: max(value, other["peaks"].get(output, value))
                           for output, value in record["peaks"].items()}
        combined[key] = merged
    return combined


def pin_capacitances(cell, inputs, output_records, key="capacitance", point=(0, 0)):
    """Mean of key over the output, enable and disable events of each pin and edge at point; a pin is timed when its
    edge moves, enables or disables an output, so only those events set its capacitance."""
    capacitance = {}
    for pin in inputs:
        capacitance[pin] = {}
        for edge in ("rise", "fall"):
            found = [record.get(key)
                     for (i, j, record_pin, _, _), record in output_records.items()
                     if (i, j) == point and record_pin == pin and record["edge"] == edge]
            if not found:
                raise CharacteriseError(f"{cell}: no output or enable event measures the {key.replace('_', ' ')} "
                                        f"of {pin}")
            if any(value is None or not math.isfinite(value) for value in found):
                raise CharacteriseError(f"{cell}: an event of {pin} {edge} has no {key.replace('_', ' ')}")
            capacitance[pin][edge] = sum(found) / len(found)
    return capacitance


TIMING_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_NAMES = ("rise_energy", "fall_energy")


def check_complete(data):
    names_of = {"combinational": TIMING_NAMES + ENERGY_NAMES, "three_state_enable": TIMING_NAMES,
                "three_state_disable": TIMING_NAMES}
    entries = [(arc, names_of[arc["timing_type"]], "" if arc["timing_type"] == "combinational"
                else f" {arc['timing_type']}") for arc in data["arcs"]]
    for entry, names, kind in entries:
        label = f"{data['cell']} {entry['related_pin']}->{entry['pin']}{kind} when {entry['when'] or '1'}"
        for name in names:
            if name not in entry:
                raise CharacteriseError(f"{label}: no {name} table")
            for row in entry[name]:
                for value in row:
                    if value is None or not math.isfinite(value):
                        raise CharacteriseError(f"{label}: {name} has a hole")
    groups = [(group, f"{group['pin']} when {group['when']}: hidden ") for group in data["hidden"]]
    groups += [(group, f"{group['pin']} enable and disable when {group['when']}: ")
               for group in data["three_state_power"]]
    for group, label in groups:
        for name in ENERGY_NAMES:
            if name not in group:
                raise CharacteriseError(f"{data['cell']} {label}no {name} table")
            if any(value is None or not math.isfinite(value) for value in group[name]):
                raise CharacteriseError(f"{data['cell']} {label}{name} has a hole")


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1))
    temporary.replace(path)

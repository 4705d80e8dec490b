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
        self.loads = merge(split_first(self.kit_loads), added_points(cell_name, "load"), "load")
        self.build = Path(build)
        self.table = None
        self.events = None
        self.leakage = None
        self.template = decks.cell_template(cell_name)
        self.shipped = False

    def netlist_text(self):
        # the direct template includes the kit's own subcircuit instead
        return "" if self.shipped else netlist.wrapper_subckt(self.cell)

    @property
    def inputs(self):
        return self.cell.inputs

    @property
    def outputs(self):
        return self.cell.outputs

    @property
    def vdd(self):
        return self.corner.vdd

    def render(self, purpose, sources, control, ramp=1e-10, slot=1e-9, load=1e-15, options=""):
        return decks.render(
            self.template,
            cell=self.cell.name, corner=self.corner.name, purpose=purpose,
            section=self.corner.section, temp=self.corner.temp, vdd=self.vdd,
            ramp=measure.fmt(ramp), slot=measure.fmt(slot), load=measure.fmt(load),
            netlist=self.netlist_text(),
            sources=sources, outputs=self.outputs, ports=self.cell.ports, control=control, options=options,
        )

    # dc decks

    def dc_job(self, purpose):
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
        return Job(f"{self.cell.name}.{self.corner.name}.{purpose}", deck, expect)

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

    def points(self, kind):
        loads = self.loads if kind == "output" else self.loads[:1]
        return [((i, j), self.slews[i], loads[j]) for i in range(len(self.slews)) for j in range(len(loads))]

    def timing(self, slew, load, step=measure.MAX_STEP):
        ramp = slew * 1e-9 * self.thresholds["derate"] / self.thresholds["share"]
        load = load * 1e-12
        return {"ramp": ramp, "slot": ramp + decks.settle_time(self.cell, load), "load": load, "step": step}

    def transient_job(self, kind, step=measure.MAX_STEP, pairs=None, points=None, name=None):
        pairs = pairs if pairs is not None else self.pairs(kind)
        points = points if points is not None else self.points(kind)
        if not pairs:
            return None, None
        plan = decks.schedule(self.inputs, [(pin, dict(side)) for pin, side in pairs])
        # a hidden event moves nothing by definition, and the still guard holds it to that
        moved = {slot.index: self.moved_outputs(slot.pin, pairs[slot.pair][1], slot.edge) if kind == "output" else {}
                 for slot in plan.measured()}
        sources = [{"pin": pin, "value": plan.pwl(pin)} for pin in self.inputs]
        control = []
        names = {}
        for label, slew, load in points:
            timing = self.timing(slew, load, step)
            lines, slot_names = measure.point_lines(
                timing, plan, moved, self.outputs, self.thresholds, self.vdd, "p" + "_".join(map(str, label)))
            control += lines
            names[label] = (slew, load, timing, slot_names)
        first = self.timing(points[0][1], points[0][2], step)
        deck = self.render(kind, sources, control, ramp=first["ramp"], slot=first["slot"], load=first["load"],
                           options=measure.NOMINAL_OPTIONS)
        expect = [name for _, _, _, slot_names in names.values() for group in slot_names.values()
                  for name in group.values()]
        layout = {"plan": plan, "pairs": pairs, "moved": moved, "names": names}
        return Job(name or f"{self.cell.name}.{self.corner.name}.{kind}", deck, expect), layout

    def reduce(self, kind, layout, values):
        plan, pairs, moved = layout["plan"], layout["pairs"], layout["moved"]
        results = {}
        for label, (slew, load, timing, slot_names) in layout["names"].items():
            for slot in plan.measured():
                names = slot_names[slot.index]
                pin, side = pairs[slot.pair]
                where = (f"{self.cell.name} {kind} event {pin} {slot.edge} when "
                         f"{logic.term(dict(side)) or '1'} at slew {slew} ns, load {load} pF")
                edges = moved[slot.index]
                peaks = {}
                for output in self.outputs:
                    before = self.table.value(output, slot.before)
                    after = self.table.value(output, slot.after)
                    if output in edges:
                        measure.check_settled(values, names, output, after, self.vdd, where)
                    else:
                        threshold = self.thresholds["output_rise" if before == 0 else "output_fall"]
                        peaks[output] = measure.check_still(values, names, output, before, timing["load"],
                                                            self.vdd, where, threshold)
                leak_before = self.leakage[vector_key(slot.before, self.inputs)]
                leak_after = self.leakage[vector_key(slot.after, self.inputs)]
                vdd_rail, vss_rail = measure.rail_energies(
                    values, names, timing, edges, leak_before, leak_after, self.vdd)
                record = {
                    "energy": measure.internal_energy(vdd_rail, vss_rail) * FJ,
                    "vdd_rail": vdd_rail * FJ,
                    "vss_rail": vss_rail * FJ,
                    "capacitance": measure.pin_capacitance(values, names, slot.edge, self.vdd) * 1e12,
                    "outputs": {},
                    "peaks": peaks,
                }
                for output, edge in edges.items():
                    record["outputs"][output] = {
                        "edge": edge,
                        "delay": values[names[f"delay_{output}"]] * 1e9,
                        "transition": values[names[f"transition_{output}"]] * 1e9 / self.thresholds["derate"],
                    }
                results[(*label, pin, side, slot.edge)] = record
        return results

    # assembly

    def result(self, output_records, hidden_records):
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
        capacitance = pin_capacitances(self.cell.name, self.inputs, output_records)
        moves = [(volts, key) for key, record in hidden_records.items() for volts in record["peaks"].values()]
        peak = None
        if moves:
            volts, (i, _, pin, side, edge) = max(moves, key=lambda move: move[0])
            peak = {"volts": volts, "pin": pin, "edge": edge, "when": logic.term(dict(side)) or "1",
                    "slew": self.slews[i], "load": self.loads[0]}
        leakage = []
        for vector in logic.vectors(self.inputs):
            current = self.leakage[vector_key(vector, self.inputs)][0]
            leakage.append({"when": logic.term(vector), "value": current * self.vdd * 1e12})
        data = {
            "cell": self.cell.name, "corner": self.corner.name, "vdd": self.vdd, "temp": self.corner.temp,
            "area": self.cell.area, "ports": self.cell.ports, "directions": self.cell.directions,
            "supplies": {"VDD": "primary_power", "VSS": "primary_ground"},
            "function": {output: self.table.function(output) for output in self.outputs},
            "three_state": {output: self.table.three_state(output) for output in self.outputs
                            if self.table.three_state(output)},
            "leakage": leakage, "capacitance": capacitance,
            "slews": self.slews, "loads": self.loads, "kit_slews": self.kit_slews, "kit_loads": self.kit_loads,
            "arcs": arcs, "hidden": hidden, "hidden_peak": peak,
        }
        check_complete(data)
        return data


def pin_capacitances(cell, inputs, output_records):
    # a pin is timed when its edge moves an output, so only those events set its capacitance
    capacitance = {}
    for pin in inputs:
        capacitance[pin] = {}
        for edge in ("rise", "fall"):
            found = [record["capacitance"]
                     for (i, j, record_pin, _, record_edge), record in output_records.items()
                     if i == 0 and j == 0 and record_pin == pin and record_edge == edge]
            if not found:
                raise CharacteriseError(f"{cell}: no output event measures the capacitance of {pin}")
            capacitance[pin][edge] = sum(found) / len(found)
    return capacitance


def check_complete(data):
    for arc in data["arcs"]:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
            for row in arc[name]:
                for value in row:
                    if value is None or not math.isfinite(value):
                        raise CharacteriseError(f"{data['cell']} {arc['related_pin']}->{arc['pin']} "
                                                f"when {arc['when'] or '1'}: {name} has a hole")
    for group in data["hidden"]:
        for name in ("rise_energy", "fall_energy"):
            if any(value is None or not math.isfinite(value) for value in group[name]):
                raise CharacteriseError(f"{data['cell']} {group['pin']} when {group['when']}: hidden {name} has a hole")


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1))
    temporary.replace(path)

import argparse
import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from items import kit, liberty, logic, pending, spec, verdicts
from items.table import TableError, interpolate, interpolate2

ENERGY_CLASSES = (
    "output rise",
    "output fall",
    "hidden rise",
    "hidden fall",
    "three-state enable",
    "three-state disable",
)
TIMING_CLASSES = ("cell rise", "cell fall", "rise transition", "fall transition")
TIMING_NAMES = {
    "cell_rise": "cell rise",
    "cell_fall": "cell fall",
    "rise_transition": "rise transition",
    "fall_transition": "fall transition",
}
COLUMNS = (
    "class", "cell", "pin", "related_pin", "when", "kit_when", "table", "slew", "load",
    "ours", "kit", "error", "ours_table", "kit_table", "table_error",
    "ours_input", "kit_input", "ours_input_group", "kit_input_group", "ours_own",
)
LIMITS = spec.LIMITS
CHECK = "kit"


def relative(ours, reference):
    if reference == 0:
        return 0.0 if ours == 0 else math.inf
    return abs(ours - reference) / abs(reference)


@dataclass
class Point:
    kind: str
    cell: str
    pin: str
    related_pin: str
    when: str
    kit_when: str
    table: str
    slew: float
    load: float | None
    ours_table: float
    kit_table: float
    ours_input: float = 0.0
    kit_input: float = 0.0
    ours_input_group: str = "none"
    kit_input_group: str = "none"
    # the charge of a three-state output's own capacitance, which the library leaves to the net
    ours_own: float = 0.0

    @property
    def ours(self):
        return self.ours_table + self.ours_own + self.ours_input

    @property
    def kit(self):
        return self.kit_table + self.kit_input

    @property
    def error(self):
        return relative(self.ours, self.kit)

    @property
    def table_error(self):
        return relative(self.ours_table + self.ours_own, self.kit_table)

    def describe(self):
        load = "" if self.load is None else f" load {self.load:.6g}"
        related = f"<-{self.related_pin}" if self.related_pin else ""
        text = f"{self.cell} {self.pin}{related} when {self.when!r} slew {self.slew:.6g}{load}: "
        own = f" + own {self.ours_own:.6g}" if self.ours_own else ""
        if self.ours_input or self.kit_input:
            return text + (
                f"ours {self.ours:.6g} ({self.ours_table:.6g}{own} + {self.ours_input:.6g}) "
                f"kit {self.kit:.6g} ({self.kit_table:.6g} + {self.kit_input:.6g})"
            )
        if own:
            return text + f"ours {self.ours:.6g} ({self.ours_table:.6g}{own}) kit {self.kit:.6g}"
        return text + f"ours {self.ours:.6g} kit {self.kit:.6g}"


@dataclass
class Summary:
    points: int
    median: float | None
    table_median: float | None
    worst: Point | None


@dataclass
class Group:
    cell: str
    pin: str
    direction: str
    related_pin: str
    when: str
    kind: str
    timing_type: str
    tables: dict = field(default_factory=dict)

    def label(self):
        related = f" related_pin {self.related_pin}" if self.related_pin else ""
        return f"{self.cell} pin {self.pin}{related} when {self.when!r} {self.kind}"

    def table(self, name):
        if name not in self.tables:
            raise liberty.LibertyError(f"{self.label()} has no {name} table")
        return self.tables[name]


@dataclass
class Result:
    limit: float
    points: list = field(default_factory=list)
    summaries: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    events: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)
    absent: frozenset = frozenset()

    @property
    def passed(self):
        return not self.errors and not self.misses

    def count(self, cell, kind, compared):
        # a cell left out of the library is judged on its own and stays out of the class medians
        pooled = [] if cell in self.absent else [self.events]
        for counts in (*pooled, self.cells[cell]["events"]):
            entry = counts.setdefault(kind, [0, 0])
            entry[1] += 1
            entry[0] += int(compared)

    def fail(self, cell, message):
        if cell not in self.absent:
            self.errors.append(message)
        self.cells[cell]["errors"].append(message)


# reading

def groups_of(records, where):
    groups = {}
    for record in records:
        key = tuple(record[name] for name in ("cell", "pin", "related_pin", "when", "group", "timing_type"))
        group = groups.get(key)
        if group is None:
            group = groups[key] = Group(
                record["cell"], record["pin"], record["direction"], record["related_pin"], record["when"],
                record["group"], record["timing_type"],
            )
        if record["table"] in group.tables:
            raise liberty.LibertyError(f"{where}: {group.label()} {record['table']} is given twice")
        group.tables[record["table"]] = record
    return list(groups.values())


def pin_facts(path, cells):
    facts = {}
    for cell in liberty.parse(path).get_groups("cell"):
        name = liberty.text(cell.args[0]) if cell.args else ""
        if name not in cells:
            continue
        pins = {}
        for pin in cell.get_groups("pin"):
            pins[liberty.text(pin.args[0]) if pin.args else ""] = {
                "direction": liberty.text(liberty.single(pin, "direction")),
                "function": liberty.text(liberty.single(pin, "function")),
                "three_state": liberty.text(liberty.single(pin, "three_state")),
                **{name: liberty.text(liberty.single(pin, name))
                   for name in ("capacitance", "rise_capacitance", "fall_capacitance")},
            }
        facts[name] = pins
    return facts


def voltage_unit(path):
    found = liberty.single(liberty.parse(path), "voltage_unit")
    if found is None:
        raise liberty.LibertyError(f"{path}: no voltage_unit")
    return liberty.scale(found, "v", f"{path} voltage_unit")


def inputs_of(pins):
    return [name for name, pin in pins.items() if pin["direction"] == "input"]


# side states and the default-group rule

def state_text(state):
    return logic.term(state) or "no side input"


def holds(when, state):
    open_names = liberty.expression_names(when) - set(state)
    if open_names:
        raise liberty.LibertyError(f"when {when!r} names {', '.join(sorted(open_names))}, which is not a side input")
    return bool(liberty.evaluate(liberty.parse_expression(when), state))


def side_states(when, side):
    states = [vector for vector in logic.vectors(side) if holds(when, vector)]
    if not states:
        raise liberty.LibertyError(f"when {when!r} holds in no side state")
    return states


def choose(candidates, state):
    held = [group for group in candidates if group.when and holds(group.when, state)]
    if len(held) > 1:
        whens = ", ".join(repr(group.when) for group in held)
        raise liberty.LibertyError(f"{len(held)} groups hold in {state_text(state)}: {whens}")
    if held:
        return held[0]
    defaults = [group for group in candidates if not group.when]
    if len(defaults) > 1:
        raise liberty.LibertyError(f"{len(defaults)} groups without when")
    return defaults[0] if defaults else None


def choose_all(candidates, states, what):
    # a side state of ours that spans several kit conditions has no single counterpart
    chosen = {id(group): group for group in (choose(candidates, state) for state in states)}
    if len(chosen) > 1:
        raise liberty.LibertyError(f"the {what} groups split the side state")
    return next(iter(chosen.values()))


def input_edge(function, pin, states, output_edge):
    unknown = liberty.expression_names(function) - set(states[0]) - {pin}
    if unknown:
        raise liberty.LibertyError(f"the function {function!r} names {', '.join(sorted(unknown))}, not an input")
    node = liberty.parse_expression(function)
    edges = set()
    for state in states:
        low = bool(liberty.evaluate(node, {**state, pin: False}))
        high = bool(liberty.evaluate(node, {**state, pin: True}))
        if low == high:
            raise liberty.LibertyError(f"an edge of {pin} leaves the function {function!r} in {state_text(state)}")
        if high:
            edges.add(output_edge)
        else:
            edges.add("fall" if output_edge == "rise" else "rise")
    if len(edges) > 1:
        raise liberty.LibertyError(f"{pin} is unate both ways over the side state")
    return edges.pop()


def group_name(group):
    if group is None:
        return "none"
    return group.when or "default"


# points

def same_load(load):
    return load


def grid_points(ours, reference, convert=same_load):
    """convert maps a kit load to the library's load of the same net."""
    if reference["index_1"] is None:
        raise liberty.LibertyError("the kit table is scalar")
    if (ours["index_2"] is None) != (reference["index_2"] is None):
        raise liberty.LibertyError("ours and the kit's table differ in axes")
    if reference["index_2"] is None:
        for i, slew in enumerate(reference["index_1"]):
            value = interpolate(ours["index_1"], ours["values"], slew)
            yield float(slew), None, value, float(reference["values"][i])
        return
    for i, slew in enumerate(reference["index_1"]):
        for j, load in enumerate(reference["index_2"]):
            value = interpolate2(ours["index_1"], ours["index_2"], ours["values"], slew, convert(load))
            yield float(slew), float(load), value, float(reference["values"][i, j])


def input_part(group, table, slew):
    if group is None:
        return 0.0
    record = group.table(table)
    if record["index_1"] is None or record["index_2"] is not None:
        raise liberty.LibertyError(f"{group.label()} {table} is not a table over slew alone")
    return interpolate(record["index_1"], record["values"], slew)


class Comparison:
    def __init__(self, ours, reference, facts, kit_facts, vdd=None):
        """vdd is in the library's voltage unit, and only a three-state output needs it."""
        self.facts = facts
        self.kit_facts = kit_facts
        self.vdd = vdd
        self.ours = self.index(ours)
        self.reference = self.index(reference)

    @staticmethod
    def index(groups):
        found = {}
        for group in groups:
            key = (group.cell, group.pin, group.related_pin, group.kind, group.timing_type)
            found.setdefault(key, []).append(group)
        return found

    def input_groups(self, found, cell, pin):
        return found.get((cell, pin, "", "internal_power", ""), [])

    def check_functions(self, cell):
        pins = self.facts[cell]
        inputs = inputs_of(pins)
        for name, pin in pins.items():
            if pin["direction"] not in ("output", "inout"):
                continue
            theirs = self.kit_facts.get(cell, {}).get(name, {}).get("function", "")
            if not pin["function"] or not theirs:
                raise liberty.LibertyError(f"{cell} pin {name} has no function in one of the libraries")
            if not liberty.equivalent(pin["function"], theirs, inputs):
                raise liberty.LibertyError(
                    f"{cell} pin {name}: our function {pin['function']!r} is not the kit's {theirs!r}"
                )

    def side(self, group, pin):
        inputs = inputs_of(self.facts[group.cell])
        if pin not in inputs:
            raise liberty.LibertyError(f"{pin} is not an input of {group.cell}")
        return [name for name in inputs if name != pin]

    def timing(self, group):
        states = side_states(group.when, self.side(group, group.related_pin))
        key = (group.cell, group.pin, group.related_pin, "timing", group.timing_type)
        match = choose_all(self.reference.get(key, []), states, "kit timing")
        if match is None:
            raise liberty.LibertyError("no kit counterpart")
        for table, record in group.tables.items():
            convert = self.load_map(group.cell, group.pin, table)
            points = [
                Point(TIMING_NAMES[table], group.cell, group.pin, group.related_pin, group.when, match.when, table,
                      slew, load, ours, theirs)
                for slew, load, ours, theirs in grid_points(record, match.table(table), convert)
            ]
            yield TIMING_NAMES[table], points

    def output(self, group):
        states = side_states(group.when, self.side(group, group.related_pin))
        key = (group.cell, group.pin, group.related_pin, "internal_power", "")
        match = choose_all(self.reference.get(key, []), states, "kit output")
        if match is None:
            raise liberty.LibertyError("no kit counterpart")
        function = self.facts[group.cell][group.pin]["function"]
        own_input = choose_all(self.input_groups(self.ours, group.cell, group.related_pin), states, "our input-pin")
        kit_input = choose_all(self.input_groups(self.reference, group.cell, group.related_pin), states,
                               "kit input-pin")
        for table, record in group.tables.items():
            edge = "rise" if table == "rise_power" else "fall"
            paired = f"{input_edge(function, group.related_pin, states, edge)}_power"
            points = []
            convert = self.load_map(group.cell, group.pin, table)
            own = self.own_charge(group.cell, group.pin, edge)
            for slew, load, ours, theirs in grid_points(record, match.table(table), convert):
                points.append(Point(
                    f"output {edge}", group.cell, group.pin, group.related_pin, group.when, match.when, table,
                    slew, load, ours, theirs,
                    ours_input=input_part(own_input, paired, slew),
                    kit_input=input_part(kit_input, paired, slew),
                    ours_input_group=group_name(own_input),
                    kit_input_group=group_name(kit_input),
                    ours_own=own,
                ))
            yield f"output {edge}", points

    def load_map(self, cell, pin, table):
        """Kit load to the library's for a three-state output, whose indexes are both the whole net: the kit's
        with its own capacitance of the table's edge, the library's with its single one."""
        ours = self.facts[cell][pin]
        if not ours.get("three_state"):
            return same_load
        edge = "rise" if "rise" in table else "fall"
        theirs = self.kit_facts.get(cell, {}).get(pin, {})
        kit_own = theirs.get(f"{edge}_capacitance") or theirs.get("capacitance")
        own = ours.get(f"{edge}_capacitance") or ours.get("capacitance")
        if not kit_own or not own:
            raise liberty.LibertyError(f"{cell} pin {pin}: a three-state output needs its capacitance in both "
                                       "libraries")
        return lambda load: load - float(kit_own) + float(own)

    def own_charge(self, cell, pin, edge):
        """Half of vdd squared times the library's own capacitance of a three-state output for an edge that moves
        it, in the library's energy unit, and 0 for any other output. The library leaves that charge to the net,
        as OpenSTA counts it there, while the kit's tables keep it."""
        facts = self.facts[cell][pin]
        if not facts.get("three_state"):
            return 0.0
        own = facts.get(f"{edge}_capacitance") or facts.get("capacitance")
        if not own:
            raise liberty.LibertyError(f"{cell} pin {pin}: a three-state output needs its own capacitance")
        if self.vdd is None:
            raise liberty.LibertyError(f"{cell} pin {pin}: the conversion of a three-state output needs vdd")
        return 0.5 * self.vdd ** 2 * float(own)

    def enabled(self, cell, pin):
        """Outputs of cell whose three-state condition names pin."""
        return [name for name, facts in self.facts[cell].items()
                if facts.get("three_state") and pin in liberty.expression_names(facts["three_state"])]

    def three_state(self, group):
        """Enable and disable energy on an enable pin's own group.

        The enabling edge's table is the enable and the other one the disable. The kit adds to the enable its
        output table of the enabled output's edge, at the kit's smallest load, because our group is measured
        there; the kit's output tables count on the enable alone, because a released output neither rises nor
        falls. The kit's sg13g2_ebufn_2 agrees: its TE_B rise_power follows our disable energy over slew, dip
        below zero included, while its Z fall_power for TE_B grows to 156 fJ at the largest load."""
        outputs = self.enabled(group.cell, group.pin)
        if len(outputs) != 1:
            raise liberty.LibertyError(f"{group.pin} enables {len(outputs)} outputs")
        output = outputs[0]
        states = side_states(group.when, self.side(group, group.pin))
        facts = self.facts[group.cell][output]
        function = liberty.parse_expression(facts["function"])
        levels = {bool(liberty.evaluate(function, state)) for state in states}
        if len(levels) != 1:
            raise liberty.LibertyError(f"the enabled {output} is not one level over {group.when!r}")
        disabling = self.disabling_edges(group.cell, output, group.pin, states)
        if None in disabling:
            raise liberty.LibertyError(f"an edge of {group.pin} does not enable {output} over {group.when!r}")
        if len(disabling) != 1:
            raise liberty.LibertyError(f"{group.pin} enables {output} on both edges over {group.when!r}")
        disabling = disabling.pop()
        enabled_edge = "rise" if levels.pop() else "fall"
        enabled_table = f"{enabled_edge}_power"
        key = (group.cell, output, group.pin, "internal_power", "")
        kit_output = choose_all(self.reference.get(key, []), states, "kit enable")
        kit_input = choose_all(self.input_groups(self.reference, group.cell, group.pin), states, "kit input-pin")
        if kit_input is None and kit_output is None:
            raise liberty.LibertyError("no kit counterpart")
        for table, record in group.tables.items():
            edge = "rise" if table == "rise_power" else "fall"
            enable = edge != disabling
            kind = "three-state enable" if enable else "three-state disable"
            # a disable leaves the output where it was
            own = self.own_charge(group.cell, output, enabled_edge) if enable else 0.0
            points = []
            for slew in self.kit_slews(kit_input, kit_output, enabled_table):
                ours = interpolate(record["index_1"], record["values"], slew)
                theirs = input_part(kit_input, table, slew)
                part = 0.0
                if enable and kit_output is not None:
                    reference = kit_output.table(enabled_table)
                    part = interpolate2(reference["index_1"], reference["index_2"], reference["values"], slew,
                                        reference["index_2"][0])
                # the pin groups are the tables here, and the kit's output table of an enable is the other part
                points.append(Point(kind, group.cell, group.pin, "", group.when, group_name(kit_input), table, slew,
                                    None, ours, theirs, kit_input=part,
                                    kit_input_group=group_name(kit_output) if enable else "none", ours_own=own))
            yield kind, points

    def disabling_edges(self, cell, output, pin, states):
        """The edges of pin that release output over the side states, None for a state where pin does not."""
        condition = liberty.parse_expression(self.facts[cell][output]["three_state"])
        edges = set()
        for state in states:
            low, high = (bool(liberty.evaluate(condition, {**state, pin: value})) for value in (0, 1))
            edges.add(None if low == high else "rise" if high else "fall")
        return edges

    @staticmethod
    def kit_slews(kit_input, kit_output, table):
        source = kit_input.table("rise_power") if kit_input is not None else kit_output.table(table)
        return [float(slew) for slew in source["index_1"]]

    def hidden(self, group):
        states = side_states(group.when, self.side(group, group.pin))
        match = choose_all(self.input_groups(self.reference, group.cell, group.pin), states, "kit input-pin")
        for table, record in group.tables.items():
            kind = "hidden rise" if table == "rise_power" else "hidden fall"
            if match is None:
                yield kind, None
                continue
            points = [
                Point(kind, group.cell, group.pin, "", group.when, match.when, table, slew, load, ours, theirs)
                for slew, load, ours, theirs in grid_points(record, match.table(table))
            ]
            yield kind, points

    def kind_of(self, group, table):
        outputs = self.enabled(group.cell, group.pin) if group.direction == "input" else []
        if group.kind == "internal_power" and outputs:
            states = list(logic.vectors(self.side(group, group.pin)))
            disabling = self.disabling_edges(group.cell, outputs[0], group.pin, states) - {None}
            edge = "rise" if table == "rise_power" else "fall"
            # a group that failed on a malformed condition is counted with the enables; its error fails the run
            return "three-state disable" if disabling == {edge} else "three-state enable"
        return kind_of(group, table)

    def run(self, group):
        if group.kind == "timing":
            return self.timing(group)
        if group.direction == "input":
            if self.enabled(group.cell, group.pin):
                return self.three_state(group)
            return self.hidden(group)
        return self.output(group)


def kind_of(group, table):
    if group.kind == "timing":
        return TIMING_NAMES[table]
    edge = "rise" if table == "rise_power" else "fall"
    return f"hidden {edge}" if group.direction == "input" else f"output {edge}"


def summarise(points):
    summaries = {}
    for kind in ENERGY_CLASSES + TIMING_CLASSES:
        members = [point for point in points if point.kind == kind]
        if not members:
            summaries[kind] = Summary(0, None, None, None)
            continue
        errors = [point.error for point in members]
        tables = [point.table_error for point in members]
        worst = max(members, key=lambda point: point.error)
        summaries[kind] = Summary(len(members), float(np.median(errors)), float(np.median(tables)), worst)
    return summaries


def gate(summaries, events, limit, every_class=True):
    """Misses of the energy classes; every_class=False lets a class that the kit can't total go uncompared."""
    misses = []
    for kind in ENERGY_CLASSES:
        compared, total = events.get(kind, (0, 0))
        if total and not compared and every_class:
            misses.append(f"{kind}: nothing compared (0/{total} events)")
        summary = summaries[kind]
        if summary.points and not summary.median <= limit:
            misses.append(f"{kind}: median {100 * summary.median:.2f} % exceeds {100 * limit:.2f} %")
    if not any(summaries[kind].points for kind in ENERGY_CLASSES):
        misses.append("no energy point was compared")
    return misses


def worst_class(summaries):
    worst = None
    for kind in ENERGY_CLASSES:
        summary = summaries[kind]
        if summary.points and (worst is None or summary.median > summaries[worst].median):
            worst = kind
    return worst


def cell_verdicts(result):
    cells = {}
    for cell, entry in sorted(result.cells.items()):
        if not entry["in_kit"]:
            cells[cell] = ("error", "not in the kit Liberty")
            continue
        if entry["errors"]:
            count = len(entry["errors"])
            cells[cell] = ("error", f"{count} error{'s' if count > 1 else ''}, first: {entry['errors'][0]}")
            continue
        summaries = summarise([point for point in result.points if point.cell == cell])
        if not any(summaries[kind].points for kind in ENERGY_CLASSES):
            cells[cell] = ("error", "no energy point was compared")
            continue
        # the direct check covers the events that the kit has no group for
        misses = gate(summaries, entry["events"], result.limit, every_class=False)
        worst = worst_class(summaries)
        parts = [f"worst {worst} median {100 * summaries[worst].median:.2f} %",
                 f"energy medians {class_medians(result, cell, ENERGY_CLASSES)}"]
        uncompared = [f"{kind} not compared (0/{total} events)" for kind, (compared, total)
                      in sorted(entry["events"].items()) if kind in ENERGY_CLASSES and total and not compared]
        cells[cell] = ("miss" if misses else "pass", "; ".join(parts + misses + uncompared))
    return cells


def class_medians(result, cell, kinds):
    summaries = summarise([point for point in result.points if point.cell == cell])
    shown = [f"{kind} {100 * summaries[kind].median:.2f} %" for kind in kinds if summaries[kind].points]
    return ", ".join(shown) or "none compared"


def timing_medians(result, cell):
    return class_medians(result, cell, TIMING_CLASSES)


def converted(result, cell):
    return any(point.ours_own for point in result.points if point.cell == cell)


def compare_kit(library_path, corner_name, hist_dir, limit, kit_path=None, absent=()):
    """absent: cells left out of the library, judged per cell and kept out of the class medians."""
    limit = float(limit)
    if not math.isfinite(limit) or limit < 0:
        raise ValueError(f"kit median limit {limit} is not a non-negative number")
    result = Result(limit=limit, absent=frozenset(absent))

    records = liberty.read_tables(library_path)
    if not records:
        raise liberty.LibertyError(f"{library_path}: no tables")
    kit_path = Path(kit_path) if kit_path else kit.liberty_path(corner_name)
    cells = set(liberty.cell_names(library_path))
    kit_cells = set(liberty.cell_names(kit_path))
    ours = groups_of(records, library_path)
    reference = groups_of(liberty.read_tables(kit_path, cells=cells), kit_path)
    vdd = kit.corner(corner_name).vdd / voltage_unit(library_path)
    comparison = Comparison(ours, reference, pin_facts(library_path, cells), pin_facts(kit_path, cells & kit_cells),
                            vdd)

    for cell in sorted(cells):
        result.cells[cell] = {"in_kit": cell in kit_cells, "events": {}, "errors": []}
        if cell not in kit_cells:
            result.notes.append(f"{cell} is not in the kit Liberty, not compared")
            continue
        try:
            comparison.check_functions(cell)
        except liberty.LibertyError as error:
            result.fail(cell, str(error))

    missing = {}
    for group in ours:
        if not result.cells[group.cell]["in_kit"]:
            continue
        try:
            compared = list(comparison.run(group))
        except (liberty.LibertyError, TableError) as error:
            for table in group.tables:
                result.count(group.cell, comparison.kind_of(group, table), False)
            result.fail(group.cell, f"{group.label()}: {error}")
            continue
        for kind, points in compared:
            result.count(group.cell, kind, points is not None)
            if points is not None:
                result.points.extend(points)
        if any(points is None for _, points in compared):
            missing.setdefault((group.cell, group.pin), []).append(group.when)

    for (cell, pin), whens in sorted(missing.items()):
        if len(whens) <= 4:
            events = "the hidden events when " + ", ".join(repr(when) for when in whens)
        else:
            events = f"{len(whens)} hidden side states"
        result.notes.append(f"{cell} pin {pin}: the kit has no input-pin group for {events}, not compared")
    pooled = [point for point in result.points if point.cell not in result.absent]
    result.summaries = summarise(pooled)
    result.misses = gate(result.summaries, result.events, limit)
    if hist_dir is not None:
        write_points(result.points, Path(hist_dir))
        write_classes(result, Path(hist_dir))
        draw(result.summaries, pooled, Path(hist_dir))
    return result


# output

def write_points(points, hist_dir):
    hist_dir.mkdir(parents=True, exist_ok=True)
    with open(hist_dir / "kit_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in points:
            writer.writerow(
                [
                    point.kind, point.cell, point.pin, point.related_pin, point.when, point.kit_when, point.table,
                    f"{point.slew:.6g}", "" if point.load is None else f"{point.load:.6g}",
                    f"{point.ours:.6g}", f"{point.kit:.6g}", f"{point.error:.6g}",
                    f"{point.ours_table:.6g}", f"{point.kit_table:.6g}", f"{point.table_error:.6g}",
                    f"{point.ours_input:.6g}", f"{point.kit_input:.6g}",
                    point.ours_input_group, point.kit_input_group, f"{point.ours_own:.6g}",
                ]
            )


def write_classes(result, hist_dir):
    """kit_classes.json: the class table of the run, for the report."""
    classes = {}
    for kind in ENERGY_CLASSES + TIMING_CLASSES:
        summary = result.summaries[kind]
        compared, total = result.events.get(kind, (0, 0))
        classes[kind] = {
            "gated": kind in ENERGY_CLASSES, "events": [compared, total], "points": summary.points,
            "median": summary.median, "table_median": summary.table_median,
            "worst": summary.worst.describe() if summary.points else None,
            "worst_error": summary.worst.error if summary.points else None,
        }
    content = {"limit": result.limit, "left_out": sorted(result.absent), "classes": classes}
    hist_dir.mkdir(parents=True, exist_ok=True)
    (hist_dir / "kit_classes.json").write_text(json.dumps(content, indent=1))


def slug(kind):
    return kind.replace(" ", "_").replace("-", "_")


def draw(summaries, points, hist_dir):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hist_dir.mkdir(parents=True, exist_ok=True)
    for kind, summary in summaries.items():
        # drop a histogram left by an earlier run
        target = hist_dir / f"kit_{slug(kind)}.png"
        target.unlink(missing_ok=True)
        if not summary.points:
            continue
        errors = np.array([100 * point.error for point in points if point.kind == kind])
        shown = errors[np.isfinite(errors)]
        figure, axes = plt.subplots(figsize=(6, 4))
        if shown.size:
            # widen a flat spread, which numpy can't split into bins
            low, high = float(shown.min()), float(shown.max())
            if high - low < 1e-6 * max(1.0, abs(high)):
                low, high = low - 0.5, high + 0.5
            axes.hist(shown, bins=min(40, max(5, shown.size // 4)), range=(low, high))
        title = f"{kind}: median {100 * summary.median:.1f} %, {summary.points} points"
        if shown.size < errors.size:
            title += f", {errors.size - shown.size} against a zero kit value"
        axes.set_title(title)
        axes.set_xlabel("event energy error against the kit (%)" if kind in ENERGY_CLASSES
                        else "error against the kit (%)")
        axes.set_ylabel("points")
        figure.tight_layout()
        figure.savefig(target, dpi=100)
        plt.close(figure)


def table(result):
    lines = [
        f"{'class':<20} {'events':>7} {'points':>6} {'events %':>9} {'tables %':>9} {'worst %':>9}  "
        f"{'gate':<13} worst point"
    ]
    for kind in ENERGY_CLASSES + TIMING_CLASSES:
        summary = result.summaries[kind]
        compared, total = result.events.get(kind, (0, 0))
        events = f"{compared}/{total}"
        if kind in TIMING_CLASSES:
            status = "not gated"
        elif not total:
            status = "no events"
        elif not summary.points:
            status = "FAIL compared"
        else:
            status = "pass" if summary.median <= result.limit else "FAIL"
        if not summary.points:
            lines.append(f"{kind:<20} {events:>7} {0:>6} {'-':>9} {'-':>9} {'-':>9}  {status:<13}")
            continue
        lines.append(
            f"{kind:<20} {events:>7} {summary.points:>6} {100 * summary.median:>9.2f} "
            f"{100 * summary.table_median:>9.2f} {100 * summary.worst.error:>9.2f}  "
            f"{status:<13} {summary.worst.describe()}"
        )
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--hist", type=Path, default=Path("build/hist"), help="folder for histograms and points")
    parser.add_argument("--lib", type=Path, default=None, help="written Liberty (default build/items_CORNER.lib)")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder for the verdict file")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="specification limits file")
    parser.add_argument("--pending", type=Path, default=pending.PENDING, help="pending list naming left-out cells")


def read_limit(path):
    try:
        return spec.number("kit", "median", path)
    except spec.SpecError as error:
        raise liberty.LibertyError(str(error)) from None


def main(args=None):
    if args is None or isinstance(args, (list, tuple)):
        parser = argparse.ArgumentParser(prog="items compare --against kit")
        add_arguments(parser)
        args = parser.parse_args(args)
    corner_name = getattr(args, "corner", None) or "typ"
    build = Path(getattr(args, "build", None) or "build")
    library_path = getattr(args, "lib", None) or build / f"items_{corner_name}.lib"
    hist_dir = getattr(args, "hist", None) or Path("build/hist")
    limits = getattr(args, "limits", None) or LIMITS

    try:
        kit.corner(corner_name)

        # a verdict of an earlier run must not outlive a failed one
        verdicts.verdict_path(build, corner_name, CHECK).unlink(missing_ok=True)

        limit = read_limit(limits)
        absent = pending.absent_cells(pending.read(getattr(args, "pending", None) or pending.PENDING), corner_name)
        if not Path(library_path).is_file():
            print(f"{library_path} is missing; run `items lib --corner {corner_name} -o {library_path}` first")
            return 1
        result = compare_kit(library_path, corner_name, hist_dir, limit, absent=absent)
    except (liberty.LibertyError, kit.KitError, TableError, pending.PendingError, ValueError, OSError) as error:
        print(f"compare against kit failed: {error}")
        return 1

    print(table(result))
    cells = cell_verdicts(result)
    print("per cell, not gated (the gate is the class median over the library's cells; a left-out cell's "
          "verdict is the pending list's):")
    for cell, (state, figure) in cells.items():
        left_out = f" (left out as items:liberty:{cell}/{corner_name}/present)" if cell in result.absent else ""
        print(f"cell {cell:<18} {state:<5} {figure}{left_out}")
        own = " (three-state output energy with its own charge added, as the kit counts it)" if converted(
            result, cell) else ""
        print(f"     {'':<18} energy medians: {class_medians(result, cell, ENERGY_CLASSES)}{own}")
        print(f"     {'':<18} timing medians: {timing_medians(result, cell)}")
    for note in result.notes:
        print(f"note: {note}")
    for error in result.errors:
        print(f"error: {error}")
    for miss in result.misses:
        print(f"miss: {miss}")
    path = verdicts.write(build, corner_name, CHECK, cells)
    print(f"histograms and kit_points.csv in {hist_dir}, verdicts in {path}")
    verdict = "passed" if result.passed else "FAILED"
    print(f"kit comparison {verdict} (limit {100 * limit:.0f} % median of event energy totals)")
    return 0 if result.passed else 1

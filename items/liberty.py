import copy
import functools
import itertools
import math
import os
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from items import kit

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
ENERGY_KEYS = {"rise_power": "rise_energy", "fall_power": "fall_energy"}

UNITS = {
    "time": ("time_unit", "s"),
    "capacitance": ("capacitive_load_unit", "f"),
    "voltage": ("voltage_unit", "v"),
    "leakage": ("leakage_power_unit", "w"),
}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
THRESHOLDS = {
    f"{kind}_{edge}": f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
}
HEADER = {
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "in_place_swap_mode",
    *THRESHOLDS.values(),
}
REQUIRED = {"delay_model", "slew_derate_from_library", "nom_voltage", *THRESHOLDS.values()} | {
    attribute for attribute, _ in UNITS.values()
}
SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


class LibertyError(RuntimeError):
    pass


def text(value):
    if value is None:
        return ""
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def number(value):
    return f"{float(value):.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


# parsing

def parse(path):
    path = Path(path)
    try:
        stat = path.stat()
    except OSError:
        raise LibertyError(f"{path} is missing") from None
    return _parse(str(path.resolve()), stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=8)
def _parse(name, mtime, size):
    try:
        content = Path(name).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{name} can't be read: {error}") from None

    # liberty-parser raises many kinds of exception on bad input
    try:
        library = parse_liberty(content)
    except Exception as error:
        raise LibertyError(f"{name} does not parse: {type(error).__name__}: {error}") from None
    if not isinstance(library, Group) or library.group_name != "library":
        raise LibertyError(f"{name} holds no library group")
    return library


def numbers(value, where):
    parts = value if isinstance(value, list) else [value]
    joined = ",".join(text(part).replace("\\\n", "") for part in parts)
    try:
        result = [float(item) for item in joined.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {joined!r}") from None
    if not all(math.isfinite(value) for value in result):
        raise LibertyError(f"{where}: a value is not finite: {joined!r}")
    return result


def single(group, key):
    values = group.get_attributes(key)
    if len(values) > 1:
        name = text(group.args[0]) if group.args else ""
        raise LibertyError(f"{group.group_name} ({name}) holds {key} {len(values)} times")
    return values[0] if values else None


def rows(value, where):
    parts = value if isinstance(value, list) else [value]
    return [numbers(part, where) for part in parts]


def scale(value, base, where):
    if isinstance(value, list):
        if len(value) != 2:
            raise LibertyError(f"{where}: unit {value!r} is not (number, unit)")
        value = f"{text(value[0])}{text(value[1])}"
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]+)\s*", text(value))
    if not match or not match.group(2).lower().endswith(base):
        raise LibertyError(f"{where}: unit {text(value)!r} is not in {base}")
    prefix = match.group(2).lower()[: -len(base)]
    if prefix not in PREFIXES:
        raise LibertyError(f"{where}: unknown prefix in unit {text(value)!r}")
    return float(match.group(1)) * PREFIXES[prefix]


def templates(library, where):
    result = {}
    for group in library.groups:
        if group.group_name not in ("lu_table_template", "power_lut_template"):
            continue
        name = text(group.args[0]) if group.args else ""
        variables = []
        indexes = []
        for position in (1, 2, 3):
            variable = single(group, f"variable_{position}")
            if variable is None:
                break
            variables.append(text(variable))
            index = single(group, f"index_{position}")
            indexes.append(None if index is None else numbers(index, f"{where} template {name} index_{position}"))
        result[name] = {"kind": group.group_name, "variables": variables, "indexes": indexes}
    return result


# kit header

def kit_library(corner_name):
    return parse(kit.liberty_path(corner_name))


def read_header(corner_name):
    return copy.deepcopy(_header(corner_name))


@functools.lru_cache(maxsize=None)
def _header(corner_name):
    path = kit.liberty_path(corner_name)
    library = kit_library(corner_name)

    # simple attributes, never the wire-load ones
    attributes = []
    for attribute in library.attributes:
        name = attribute.name
        if "wire_load" in name:
            continue
        if name in HEADER or name.startswith("default_"):
            attributes.append((name, copy.deepcopy(attribute.value)))
    found = {name for name, _ in attributes}
    missing = sorted(REQUIRED - found)
    if missing:
        raise LibertyError(f"{path}: header lacks {', '.join(missing)}")
    values = dict(attributes)

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise LibertyError(f"{path}: expected one operating_conditions group, found {len(conditions)}")

    units = {key: scale(values[attribute], base, f"{path} {attribute}") for key, (attribute, base) in UNITS.items()}
    units["energy"] = units["capacitance"] * units["voltage"] ** 2

    thresholds = {}
    for key, attribute in THRESHOLDS.items():
        try:
            thresholds[key] = float(text(values[attribute])) / 100
        except ValueError:
            raise LibertyError(f"{path}: {attribute} is not a number") from None
    shares = {
        edge: round(thresholds[f"slew_upper_{edge}"] - thresholds[f"slew_lower_{edge}"], 12)
        for edge in ("rise", "fall")
    }
    if shares["rise"] != shares["fall"] or shares["rise"] <= 0:
        raise LibertyError(f"{path}: rise and fall slew thresholds differ or are empty: {shares}")

    table_templates = templates(library, str(path))
    delay = table_templates.get(DELAY_TEMPLATE)
    if delay is None or not delay["indexes"] or delay["indexes"][0] is None:
        raise LibertyError(f"{path}: template {DELAY_TEMPLATE} with an index_1 is missing")

    try:
        derate = float(text(values["slew_derate_from_library"]))
    except ValueError:
        raise LibertyError(f"{path}: slew_derate_from_library is not a number") from None

    return {
        "library": text(library.args[0]) if library.args else "",
        "attributes": attributes,
        "operating_conditions": copy.deepcopy(conditions[0]),
        "templates": table_templates,
        "units": units,
        "thresholds": thresholds,
        "slews": list(delay["indexes"][0]),
        "slew_share": shares["rise"],
        "derate": derate,
    }


def kit_load_index(corner_name, cell):
    path = kit.liberty_path(corner_name)
    records = read_tables(path, cells={cell})
    if not records:
        raise LibertyError(f"{path}: cell {cell} is missing or has no tables")
    for record in records:
        if record["group"] == "timing":
            if record["index_2"] is None:
                raise LibertyError(f"{path}: {cell} pin {record['pin']} {record['table']} has no index_2")
            return [float(value) for value in record["index_2"]]
    raise LibertyError(f"{path}: cell {cell} has no timing table")


def kit_pin_capacitance(corner_name, cell, pin, attribute="rise_capacitance"):
    """A pin's capacitance in the kit's Liberty, in its capacitive load unit."""
    library = kit_library(corner_name)
    where = f"{kit.liberty_path(corner_name)}: {cell} pin {pin}"
    for group in library.get_groups("cell"):
        if group.args and text(group.args[0]) == cell:
            for found in group.get_groups("pin"):
                if found.args and text(found.args[0]) == pin:
                    value = single(found, attribute)
                    if value is None:
                        raise LibertyError(f"{where} has no {attribute}")
                    try:
                        return float(text(value))
                    except ValueError:
                        raise LibertyError(f"{where}: {attribute} {text(value)!r} is not a number") from None
            raise LibertyError(f"{where} is missing")
    raise LibertyError(f"{where}: the cell is missing")


# table reading

def cell_names(path):
    return [text(cell.args[0]) for cell in parse(path).get_groups("cell") if cell.args]


def read_tables(path, cells=None):
    library = parse(path)
    where = str(path)
    library_templates = templates(library, where)
    records = []
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0]) if cell.args else ""
        if cells is not None and cell_name not in cells:
            continue
        for pin in cell.get_groups("pin"):
            pin_name = text(pin.args[0]) if pin.args else ""
            direction = text(single(pin, "direction"))
            for kind in ("timing", "internal_power"):
                for group in pin.get_groups(kind):
                    for table in group.groups:
                        if table.group_name not in TIMING_TABLES + POWER_TABLES:
                            continue
                        label = f"{where}: {cell_name} pin {pin_name} {kind} {table.group_name}"
                        record = {
                            "cell": cell_name,
                            "pin": pin_name,
                            "direction": direction,
                            "related_pin": text(single(group, "related_pin")),
                            "when": text(single(group, "when")),
                            "timing_type": timing_type(group) if kind == "timing" else "",
                            "group": kind,
                            "table": table.group_name,
                        }
                        record.update(table_values(table, library_templates, label))
                        records.append(record)
    return records


def timing_type(group):
    return text(single(group, "timing_type")) or "combinational"


def table_values(table, library_templates, label):
    template_name = text(table.args[0]) if table.args else ""
    values = single(table, "values")
    if values is None:
        raise LibertyError(f"{label}: no values")
    data = rows(values, label)

    if template_name == "scalar":
        if len(data) != 1 or len(data[0]) != 1:
            raise LibertyError(f"{label}: a scalar table holds {sum(map(len, data))} values")
        return {"index_1": None, "index_2": None, "values": np.array(data[0][0])}

    template = library_templates.get(template_name)
    if template is None:
        raise LibertyError(f"{label}: template {template_name!r} is not defined")
    variables = template["variables"]
    if not variables or variables[0] not in SLEW_VARIABLES or len(variables) > 2:
        raise LibertyError(f"{label}: template {template_name} has axes {variables}, expected slew first")
    if len(variables) == 2 and variables[1] not in LOAD_VARIABLES:
        raise LibertyError(f"{label}: template {template_name} has axes {variables}, expected load second")

    indexes = []
    for position in range(len(variables)):
        own = single(table, f"index_{position + 1}")
        index = numbers(own, label) if own is not None else template["indexes"][position]
        if index is None:
            raise LibertyError(f"{label}: no index_{position + 1} in the table or its template")
        indexes.append(np.array(index))

    if len(indexes) == 1:
        if len(data) != 1 or len(data[0]) != len(indexes[0]):
            raise LibertyError(f"{label}: values do not match index_1 of {len(indexes[0])} points")
        return {"index_1": indexes[0], "index_2": None, "values": np.array(data[0])}
    if len(data) != len(indexes[0]) or any(len(line) != len(indexes[1]) for line in data):
        raise LibertyError(
            f"{label}: values do not match the {len(indexes[0])} by {len(indexes[1])} index"
        )
    return {"index_1": indexes[0], "index_2": indexes[1], "values": np.array(data)}


# boolean expressions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'&*|+^()]))")


def tokens(expression):
    result = []
    position = 0
    content = expression.rstrip()
    while position < len(content):
        match = TOKEN.match(content, position)
        if not match:
            raise LibertyError(f"can't read expression {expression!r} at {content[position:]!r}")
        name, constant, operator = match.groups()
        if name:
            result.append(("name", name))
        elif constant:
            result.append(("const", constant == "1"))
        else:
            result.append(("op", operator))
        position = match.end()

    # juxtaposed operands mean AND
    joined = []
    for token in result:
        if joined:
            previous = joined[-1]
            ends = previous[0] in ("name", "const") or previous[1] in (")", "'")
            starts = token[0] in ("name", "const") or token[1] in ("(", "!")
            if ends and starts:
                joined.append(("op", "&"))
        joined.append(token)
    return joined


class ExpressionParser:
    def __init__(self, expression):
        self.expression = expression
        self.tokens = tokens(expression)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, message):
        raise LibertyError(f"expression {self.expression!r}: {message}")

    def parse(self):
        if not self.tokens:
            return ("const", True)
        node = self.either()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return node

    def either(self):
        node = self.both()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.exclusive()
        while self.peek() in (("op", "&"), ("op", "*")):
            self.take()
            node = ("and", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.unary()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self.either()
            if self.take() != ("op", ")"):
                self.fail("missing ')'")
            return node
        self.fail("operand expected" if kind is None else f"operand expected before {value!r}")


def parse_expression(expression):
    return ExpressionParser(text(expression)).parse()


def expression_names(expression):
    def walk(node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(walk(child) for child in node[1:]))

    return walk(parse_expression(expression))


def evaluate(node, vector):
    kind = node[0]
    if kind == "name":
        return vector[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return not evaluate(node[1], vector)
    left = evaluate(node[1], vector)
    right = evaluate(node[2], vector)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def equivalent(expr_a, expr_b, pins):
    pins = list(pins)
    first = parse_expression(expr_a)
    second = parse_expression(expr_b)
    unknown = (expression_names(expr_a) | expression_names(expr_b)) - set(pins)
    if unknown:
        raise LibertyError(f"{expr_a!r} or {expr_b!r} names {', '.join(sorted(unknown))}, not among {pins}")
    for states in itertools.product((False, True), repeat=len(pins)):
        vector = dict(zip(pins, states))
        if evaluate(first, vector) != evaluate(second, vector):
            return False
    return True


# library writing

def require(data, key, where):
    if key not in data:
        raise LibertyError(f"{where}: {key} is missing")
    return data[key]


def finite(value, where):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise LibertyError(f"{where}: {value!r} is not finite")
    return result


def checked(values, shape, where):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: not a regular table of numbers") from None
    if array.shape != shape:
        raise LibertyError(f"{where}: shape {array.shape}, expected {shape}")
    holes = np.argwhere(~np.isfinite(array))
    if holes.size:
        raise LibertyError(f"{where}: hole at {tuple(int(i) for i in holes[0])}")
    return array


def increasing(values, where):
    try:
        size = len(values)
    except TypeError:
        raise LibertyError(f"{where}: not a list of numbers") from None
    array = checked(values, (size,), where)
    if size < 2 or np.any(np.diff(array) <= 0):
        raise LibertyError(f"{where}: not a strictly increasing index of two or more points")
    return array


class Writer:
    def __init__(self, header, corner):
        self.header = header
        self.corner = corner
        units = header["units"]
        self.time = 1e-9 / units["time"]
        self.capacitance = 1e-12 / units["capacitance"]
        self.energy = 1e-15 / units["energy"]
        self.leakage = 1e-12 / units["leakage"]
        self.templates = {}
        self.supplies = {}

    def template(self, kind, name, variables, indexes):
        if name not in self.templates:
            group = Group(kind, args=[name])
            for position, variable in enumerate(variables, 1):
                group.attributes.append(Attribute(f"variable_{position}", variable))
            for position, index in enumerate(indexes, 1):
                group.attributes.append(Attribute(f"index_{position}", [EscapedString(row(index))]))
            self.templates[name] = group
        return name

    def delay_template(self, slews, loads):
        name = f"items_delay_{len(slews)}x{len(loads)}"
        variables = ["input_net_transition", "total_output_net_capacitance"]
        return self.template("lu_table_template", name, variables, [slews, loads])

    def power_template(self, slews, loads):
        name = f"items_power_{len(slews)}x{len(loads)}"
        variables = ["input_transition_time", "total_output_net_capacitance"]
        return self.template("power_lut_template", name, variables, [slews, loads])

    def passive_template(self, slews):
        name = f"items_passive_{len(slews)}"
        return self.template("power_lut_template", name, ["input_transition_time"], [slews])

    def table(self, kind, template, indexes, values):
        group = Group(kind, args=[template])
        for position, index in enumerate(indexes, 1):
            group.attributes.append(Attribute(f"index_{position}", [EscapedString(row(index))]))
        lines = values if values.ndim == 2 else [values]
        group.attributes.append(Attribute("values", [EscapedString(row(line)) for line in lines]))
        return group

    def cell(self, data):
        name = text(require(data, "cell", "measurement"))
        if require(data, "corner", name) != self.corner.name:
            raise LibertyError(f"{name}: measured at corner {data['corner']}, not {self.corner.name}")
        if abs(finite(require(data, "vdd", name), f"{name} vdd") - self.corner.vdd) > 1e-9:
            raise LibertyError(f"{name}: vdd {data['vdd']} differs from the corner's {self.corner.vdd}")

        ports = require(data, "ports", name)
        directions = require(data, "directions", name)
        supplies = require(data, "supplies", name)
        power = [pin for pin, kind in supplies.items() if kind == "primary_power"]
        ground = [pin for pin, kind in supplies.items() if kind == "primary_ground"]
        if len(power) != 1 or len(ground) != 1 or len(supplies) != 2:
            raise LibertyError(f"{name}: supplies must be one primary_power and one primary_ground: {supplies}")
        power, ground = power[0], ground[0]
        self.supplies[power] = self.corner.vdd
        self.supplies[ground] = 0.0

        signals = [port for port in ports if port not in supplies]
        for port in signals:
            if directions.get(port) not in ("input", "output", "inout"):
                raise LibertyError(f"{name}: port {port} has direction {directions.get(port)!r}")
        outputs = [port for port in signals if directions[port] in ("output", "inout")]
        inputs = [port for port in signals if directions[port] == "input"]

        slews = increasing(require(data, "slews", name), f"{name} slews") * self.time
        loads = increasing(require(data, "loads", name), f"{name} loads") * self.capacitance

        group = Group("cell", args=[name])
        group.attributes.append(Attribute("area", number(finite(require(data, "area", name), f"{name} area"))))

        # leakage per state
        leakage = require(data, "leakage", name)
        if not leakage:
            raise LibertyError(f"{name}: no leakage vectors")
        states = []
        for entry in leakage:
            value = finite(require(entry, "value", f"{name} leakage"), f"{name} leakage") * self.leakage
            states.append((text(require(entry, "when", f"{name} leakage")), value))
        group.attributes.append(Attribute("cell_leakage_power", number(np.mean([value for _, value in states]))))
        for when, value in states:
            state = Group("leakage_power")
            if when:
                state.attributes.append(Attribute("when", EscapedString(when)))
            state.attributes.append(Attribute("value", number(value)))
            state.attributes.append(Attribute("related_pg_pin", power))
            group.groups.append(state)

        for pin, kind in ((power, "primary_power"), (ground, "primary_ground")):
            supply = Group("pg_pin", args=[pin])
            supply.attributes.append(Attribute("voltage_name", pin))
            supply.attributes.append(Attribute("pg_type", kind))
            group.groups.append(supply)

        arcs = require(data, "arcs", name)
        hidden = require(data, "hidden", name)
        for entry in arcs:
            if require(entry, "pin", f"{name} arc") not in outputs:
                raise LibertyError(f"{name}: arc output {entry['pin']!r} is not an output")
            if require(entry, "related_pin", f"{name} arc") not in inputs:
                raise LibertyError(f"{name}: arc input {entry['related_pin']!r} is not an input")
        for entry in hidden:
            if require(entry, "pin", f"{name} hidden") not in inputs:
                raise LibertyError(f"{name}: hidden pin {entry['pin']!r} is not an input")

        functions = require(data, "function", name)
        three_state = data.get("three_state") or {}
        three_state_power = data.get("three_state_power") or []
        output_capacitance = data.get("output_capacitance") or {}
        for entry in three_state_power:
            if require(entry, "pin", f"{name} three-state power") not in inputs:
                raise LibertyError(f"{name}: enable and disable energy on {entry['pin']!r}, which is not an input")
        for pin in outputs:
            group.groups.append(
                self.output(name, pin, directions[pin], functions, three_state, arcs, slews, loads, (power, ground),
                            output_capacitance)
            )
        capacitance = require(data, "capacitance", name)
        for pin in inputs:
            # the enable and disable energy of an enable pin is an input-pin group with its side state, as a
            # hidden group is
            groups = hidden + [{key: require(entry, key, f"{name} three-state power")
                                for key in ("pin", "when", *ENERGY_KEYS.values())} for entry in three_state_power]
            group.groups.append(self.input(name, pin, capacitance, groups, slews, power, ground))
        return group

    def output(self, name, pin, direction, functions, three_state, arcs, slews, loads, supplies,
               output_capacitance=None):
        power, ground = supplies
        shape = (len(slews), len(loads))
        group = Group("pin", args=[pin])
        group.attributes.append(Attribute("direction", direction))
        group.attributes.append(Attribute("function", EscapedString(text(require(functions, pin, f"{name} function")))))
        if three_state.get(pin):
            group.attributes.append(Attribute("three_state", EscapedString(text(three_state[pin]))))
            # a three-state output drives a bus, so its own capacitance with the driver off is a load
            values = require(output_capacitance or {}, pin, f"{name} capacitance of three-state output")
            label = f"{name} {pin} capacitance with its driver off"
            rise = finite(require(values, "rise", label), f"{label} rise") * self.capacitance
            fall = finite(require(values, "fall", label), f"{label} fall") * self.capacitance
            group.attributes.append(Attribute("capacitance", number((rise + fall) / 2)))
            group.attributes.append(Attribute("rise_capacitance", number(rise)))
            group.attributes.append(Attribute("fall_capacitance", number(fall)))
        group.attributes.append(Attribute("related_power_pin", power))
        group.attributes.append(Attribute("related_ground_pin", ground))
        group.attributes.append(Attribute("max_capacitance", number(loads[-1])))

        delay = self.delay_template(slews, loads)
        energy = self.power_template(slews, loads)
        timings = []
        powers = []
        for arc in (entry for entry in arcs if entry["pin"] == pin):
            related = text(arc["related_pin"])
            when = text(require(arc, "when", f"{name} arc {pin}<-{related}"))
            label = f"{name}: pin {pin} related_pin {related} when {when!r}"

            timing = Group("timing")
            timing.attributes.append(Attribute("related_pin", EscapedString(related)))
            timing.attributes.append(Attribute("timing_sense", text(require(arc, "sense", label))))
            timing.attributes.append(Attribute("timing_type", text(require(arc, "timing_type", label))))
            if when:
                timing.attributes.append(Attribute("when", EscapedString(when)))
            for kind in TIMING_TABLES:
                values = checked(require(arc, kind, f"{label} timing"), shape, f"{label} timing {kind}")
                timing.groups.append(self.table(kind, delay, [slews, loads], values * self.time))
            timings.append(timing)
            if arc["timing_type"] != "combinational":
                # the energy of enable and disable edges is on the enable pin (Writer.input)
                continue

            internal = Group("internal_power")
            internal.attributes.append(Attribute("related_pin", EscapedString(related)))
            if when:
                internal.attributes.append(Attribute("when", EscapedString(when)))
            internal.attributes.append(Attribute("related_pg_pin", power))
            for kind, key in ENERGY_KEYS.items():
                values = checked(require(arc, key, f"{label} internal_power"), shape, f"{label} internal_power {kind}")
                internal.groups.append(self.table(kind, energy, [slews, loads], values * self.energy))
            powers.append(internal)

        group.groups.extend(timings + powers)
        return group

    def input(self, name, pin, capacitance, hidden, slews, power, ground):
        group = Group("pin", args=[pin])
        group.attributes.append(Attribute("direction", "input"))
        group.attributes.append(Attribute("related_power_pin", power))
        group.attributes.append(Attribute("related_ground_pin", ground))
        values = require(capacitance, pin, f"{name} capacitance")
        rise = finite(require(values, "rise", f"{name} {pin} capacitance"), f"{name} {pin} rise capacitance")
        fall = finite(require(values, "fall", f"{name} {pin} capacitance"), f"{name} {pin} fall capacitance")
        rise, fall = rise * self.capacitance, fall * self.capacitance
        group.attributes.append(Attribute("capacitance", number((rise + fall) / 2)))
        group.attributes.append(Attribute("rise_capacitance", number(rise)))
        group.attributes.append(Attribute("fall_capacitance", number(fall)))
        group.attributes.append(Attribute("max_transition", number(slews[-1])))

        passive = self.passive_template(slews)
        for entry in (entry for entry in hidden if entry["pin"] == pin):
            when = text(require(entry, "when", f"{name} hidden {pin}"))
            label = f"{name}: pin {pin} hidden internal_power when {when!r}"
            if not when:
                raise LibertyError(f"{label}: a hidden group needs its when")
            internal = Group("internal_power")
            internal.attributes.append(Attribute("when", EscapedString(when)))
            internal.attributes.append(Attribute("related_pg_pin", power))
            for kind, key in ENERGY_KEYS.items():
                values = checked(require(entry, key, label), (len(slews),), f"{label} {kind}")
                internal.groups.append(self.table(kind, passive, [slews], values * self.energy))
            group.groups.append(internal)
        return group


def write_library(cells, corner_name, path, command=None, note=None):
    corner = kit.corner(corner_name)
    header = read_header(corner_name)
    writer = Writer(header, corner)

    names = [text(data.get("cell")) for data in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyError(f"cells given twice: {', '.join(repeated)}")
    if not cells:
        raise LibertyError("no cells to write")
    cell_groups = [writer.cell(data) for data in cells]

    library = Group("library", args=[f"items_{corner_name}"])
    for name, value in header["attributes"]:
        library.attributes.append(Attribute(name, value))
    for supply, voltage in writer.supplies.items():
        library.attributes.append(Attribute("voltage_map", [supply, number(voltage)]))
    library.groups = [header["operating_conditions"], *writer.templates.values(), *cell_groups]

    # write then rename, so a reader never sees half a library
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    command = command or f"items lib --corner {corner_name}"
    remark = f"/* {note} */\n" if note else ""
    partial.write_text(f"/* generated by {command} */\n{remark}{library}\n")
    partial.replace(path)
    return path

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty

from items import kit, liberty, runner, spec
from items.measure import fmt
from items.netlist import NetlistError, subckt_block

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "tests" / "cases" / "paths" / "designs.toml"
TOP = "paths"
SCRIPT = ROOT / "tcl" / "paths.tcl"
LIMITS = spec.LIMITS

CELLS = ("sg13g2_nand2b_2", "sg13g2_buf_8", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_a221oi_1")
MINIMUM_CELLS = 3
STAGES = (2, 5)
# abc maps onto these gates, and the technology map makes each one cell
ABC_GATES = "NAND,ORNOT,XNOR,MUX,AOI3,AOI4"
CELL_MAP = ROOT / "yosys" / "cells_map.v"
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}

# stimulus and time step, ns; each edge has WINDOW, or STAGE_WINDOW a stage where that is longer, after its ramp
# to reach the far end and settle
SETTLE = 0.5
WINDOW = 3.0
STAGE_WINDOW = 0.6
STEP = 0.01
# output rails before and after an edge, share of vdd
RAIL = 0.01


class PathsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    verilog: Path
    top: str
    mapped: bool
    slews: tuple
    load: float
    ends: tuple
    stages: tuple
    tied: dict = field(default_factory=dict)


@dataclass
class Library:
    name: str
    cells: dict
    thresholds: dict
    others: list = field(default_factory=list)


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    inputs: list
    outputs: list
    instances: list
    counts: Counter = field(default_factory=Counter)


@dataclass
class Stage:
    instance: str
    input: str
    output: str
    net: str


@dataclass
class TimedPath:
    name: str
    input: str
    output: str
    stages: list
    side: dict
    edges: dict

    @property
    def label(self):
        return " > ".join([self.input, *(stage.instance for stage in self.stages), self.output])

    def input_edge(self, output_edge):
        return FLIP[output_edge] if self.edges[self.output] == "fall" else output_edge


@dataclass
class Row:
    path: str
    edge: str
    sta: float
    spice: float
    error: float
    passed: bool
    design: str = ""
    slew: float = 0.0
    # past the specification's bound (relative) and within its wider bound, which passes
    wide: bool = False


@dataclass
class Proof:
    design: str
    passed: bool
    text: str


@dataclass
class PathsResult:
    rows: list
    limit: float
    wider: float
    counts: dict
    untimed: list = field(default_factory=list)
    proofs: list = field(default_factory=list)

    @property
    def worst(self):
        return worst_row(self.rows)

    @property
    def passed(self):
        return bool(self.rows) and all(row.passed for row in self.rows) and all(proof.passed for proof in self.proofs)


# designs

DESIGN_KEYS = {"name", "verilog", "top", "mapped", "slews_ns", "load_pf", "stages"}


def read_designs(path=DESIGNS):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("design")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathsError(f"cannot read the path designs {path}: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise PathsError(f"{path} lists no [[design]]")
    designs = []
    for entry in entries:
        label = f"{path} design {entry.get('name', len(designs) + 1)}"
        missing = DESIGN_KEYS - set(entry)
        extra = set(entry) - DESIGN_KEYS - {"ends", "tied"}
        if missing or extra:
            raise PathsError(f"{label}: missing {sorted(missing)}, unknown {sorted(extra)}")
        slews, stages, ends, tied = entry["slews_ns"], entry["stages"], entry.get("ends", []), entry.get("tied", {})
        numbers = [*slews, entry["load_pf"], *stages] if isinstance(slews, list) and isinstance(stages, list) else []
        if not numbers or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers):
            raise PathsError(f"{label}: slews_ns, load_pf and stages must be numbers")
        if not slews or min(slews) <= 0 or entry["load_pf"] < 0:
            raise PathsError(f"{label}: needs a positive slew and a load of at least 0")
        if len(stages) != 2 or not 1 <= stages[0] <= stages[1] or any(int(value) != value for value in stages):
            raise PathsError(f"{label}: stages must be a least and a most count of stages")
        if not isinstance(entry["mapped"], bool) or not isinstance(ends, list) \
                or not all(isinstance(end, str) for end in ends):
            raise PathsError(f"{label}: mapped must be true or false and ends a list of outputs")
        if not isinstance(tied, dict) or any(value not in (0, 1) or isinstance(value, bool) for value in tied.values()):
            raise PathsError(f"{label}: tied must map inputs to 0 or 1")
        verilog = path.parent / entry["verilog"]
        if not verilog.is_file():
            raise PathsError(f"{label}: {verilog} is missing")
        designs.append(Design(str(entry["name"]), verilog, str(entry["top"]), entry["mapped"],
                              tuple(float(slew) for slew in slews), float(entry["load_pf"]), tuple(ends),
                              (int(stages[0]), int(stages[1])), {name: bool(value) for name, value in tied.items()}))
    names = [design.name for design in designs]
    if len(set(names)) != len(names):
        raise PathsError(f"{path} names a design twice")
    return designs


# liberty functions

@lru_cache(maxsize=None)
def compile_function(text):
    """Liberty function text to a callable over a dict of pin values."""
    if not text.strip():
        raise PathsError("empty function")
    try:
        tree = liberty.parse_expression(text)
    except liberty.LibertyError as error:
        raise PathsError(f"cannot read function {text!r}: {error}") from None
    return lambda values: liberty.evaluate(tree, values)


# library

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


def plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"Liberty file {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PathsError(f"cannot parse {path}: {error}") from None
    thresholds = {}
    for key in THRESHOLDS:
        value = library.get(key)
        if value is None:
            raise PathsError(f"{path} has no {key}")
        thresholds[key] = float(plain(value))
    # liberty's own default
    derate = library.get("slew_derate_from_library")
    thresholds["slew_derate_from_library"] = 1.0 if derate is None else float(plain(derate))
    cells, others = {}, []
    for group in library.get_groups("cell"):
        name = plain(group.args[0])
        inputs, outputs = [], {}
        for pin in group.get_groups("pin"):
            direction = plain(pin.get("direction", ""))
            if direction == "input":
                inputs.append(plain(pin.args[0]))
            elif direction == "output" and pin.get("function") is not None and pin.get("three_state") is None:
                outputs[plain(pin.args[0])] = plain(pin.get("function"))
                compile_function(outputs[plain(pin.args[0])])
            else:
                outputs = {}
                break
        if outputs:
            cells[name] = {"inputs": inputs, "outputs": outputs}
        else:
            others.append(name)
    if not cells:
        raise PathsError(f"{path} holds no combinational cells")
    return Library(plain(library.args[0]), cells, thresholds, others)


# mapped netlist

def read_netlist(data, library, cells=CELLS, top=TOP, minimum=MINIMUM_CELLS):
    """Yosys JSON of the mapped design to a Netlist in topological order; minimum is the least number of cell
    kinds that it must use."""
    try:
        return netlist_from_json(data, library, cells, top, minimum)
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        raise PathsError(f"garbled mapped netlist ({type(error).__name__}: {error})") from None


def netlist_from_json(data, library, cells, top, minimum):
    modules = data.get("modules", {})
    if top not in modules:
        raise PathsError(f"mapped netlist has no module {top}")
    module = modules[top]
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise PathsError(f"port {name} is a bus, the path check takes single-bit ports")
        bit = port["bits"][0]
        if isinstance(bit, str):
            raise PathsError(f"port {name} is tied to constant {bit}")
        if bit in names:
            raise PathsError(f"ports {names[bit]} and {name} share one net")
        names[bit] = name
    for name, net in module.get("netnames", {}).items():
        if len(net["bits"]) == 1 and isinstance(net["bits"][0], int):
            names.setdefault(net["bits"][0], name)

    def net(bit):
        if bit in ("0", "1"):
            return bit
        if isinstance(bit, str):
            raise PathsError(f"undefined net value {bit!r} in the mapped netlist")
        return names.get(bit, f"n{bit}")

    inputs = [name for name, port in module["ports"].items() if port["direction"] == "input"]
    outputs = [name for name, port in module["ports"].items() if port["direction"] == "output"]
    if len(inputs) + len(outputs) != len(module["ports"]):
        raise PathsError("the path check takes input and output ports only")
    instances = []
    for name, cell in module.get("cells", {}).items():
        kind = cell["type"]
        if kind.startswith("$"):
            raise PathsError(f"netlist is not mapped: {name} is a {kind}")
        if kind in library.others:
            raise PathsError(f"{name} is a {kind}, which is not a plain combinational cell")
        if kind not in library.cells:
            raise PathsError(f"{name} is a {kind}, which is not in library {library.name}")
        if kind not in cells:
            raise PathsError(f"{name} is a {kind}, which is not in the cell list")
        connections = cell["connections"]
        expected = set(library.cells[kind]["inputs"]) | set(library.cells[kind]["outputs"])
        if set(connections) != expected:
            raise PathsError(f"{name} ({kind}) connects {sorted(connections)}, the library has {sorted(expected)}")
        if any(len(bits) != 1 for bits in connections.values()):
            raise PathsError(f"{name} has a bus pin")
        instances.append(Instance(name, kind, {pin: net(bits[0]) for pin, bits in connections.items()}))
    counts = Counter(instance.cell for instance in instances)
    if len(counts) < minimum:
        raise PathsError(f"mapped netlist uses {len(counts)} cells ({', '.join(sorted(counts)) or 'none'}),"
                         f" the check needs {minimum}")
    netlist = Netlist(inputs, outputs, instances, counts)
    netlist.instances = order(netlist, library)
    return netlist


def order(netlist, library):
    """Instances in topological order; fails on a loop, a floating input or a bad output."""
    driven = set(netlist.inputs)
    for instance in netlist.instances:
        for pin in library.cells[instance.cell]["outputs"]:
            net = instance.pins[pin]
            if net in driven or net in ("0", "1"):
                raise PathsError(f"net {net} has more than one driver")
            driven.add(net)
    for name in netlist.outputs:
        if name not in driven:
            raise PathsError(f"output {name} has no driver")
        if name in netlist.inputs:
            raise PathsError(f"output {name} is wired to an input")
    ready = set(netlist.inputs) | {"0", "1"}
    remaining = list(netlist.instances)
    result = []
    while remaining:
        progress = []
        for instance in remaining:
            nets = [instance.pins[pin] for pin in library.cells[instance.cell]["inputs"]]
            floating = [net for net in nets if net not in driven and net not in ("0", "1")]
            if floating:
                raise PathsError(f"{instance.name} input net {floating[0]} has no driver")
            if all(net in ready for net in nets):
                progress.append(instance)
        if not progress:
            raise PathsError(f"combinational loop through {', '.join(i.name for i in remaining)}")
        for instance in progress:
            result.append(instance)
            remaining.remove(instance)
            ready.update(instance.pins[pin] for pin in library.cells[instance.cell]["outputs"])
    return result


def evaluate(netlist, library, inputs):
    """Every net's value for one input vector; the instances must be in topological order."""
    values = {"0": False, "1": True, **inputs}
    for instance in netlist.instances:
        cell = library.cells[instance.cell]
        try:
            pins = {pin: values[instance.pins[pin]] for pin in cell["inputs"]}
        except KeyError as error:
            raise PathsError(f"{instance.name} reads net {error} before it is driven") from None
        for pin, text in cell["outputs"].items():
            values[instance.pins[pin]] = compile_function(text)(pins)
    return values


# paths

def routes(netlist, library, stages_range=STAGES, ends=()):
    """Every structural route from an input to an output (to one of ends, where given), as (input, output,
    stages)."""
    maximum = stages_range[1]
    loads = {}
    for instance in netlist.instances:
        for pin in library.cells[instance.cell]["inputs"]:
            loads.setdefault(instance.pins[pin], []).append((instance, pin))
    found = []

    def walk(start, net, stages):
        if net in netlist.outputs and stages and (not ends or net in ends):
            found.append((start, net, list(stages)))
        if len(stages) > maximum and loads.get(net):
            label = " > ".join([start, *(stage.instance for stage in stages)])
            raise PathsError(f"route {label} runs past {maximum} stages, the design must keep"
                             f" {stages_range[0]} to {maximum}")
        for instance, pin in loads.get(net, []):
            for output in library.cells[instance.cell]["outputs"]:
                stages.append(Stage(instance.name, pin, output, instance.pins[output]))
                walk(start, instance.pins[output], stages)
                stages.pop()

    for name in netlist.inputs:
        walk(name, name, [])
    return found


def sensitise(netlist, library, start, stages, tied=None):
    """First side vector, in port order, under which the route's stages toggle and no side pin does; the tied
    inputs keep their values."""
    tied = tied or {}
    instances = {instance.name: instance for instance in netlist.instances}
    side = [name for name in netlist.inputs if name != start and name not in tied]
    for vector in product((False, True), repeat=len(side)):
        state = {**tied, **dict(zip(side, vector))}
        low = evaluate(netlist, library, {**state, start: False})
        high = evaluate(netlist, library, {**state, start: True})
        for stage in stages:
            instance = instances[stage.instance]
            others = [instance.pins[pin] for pin in library.cells[instance.cell]["inputs"] if pin != stage.input]
            if any(low[net] != high[net] for net in others) or low[stage.net] == high[stage.net]:
                break
        else:
            edges = {start: "rise"}
            edges.update({stage.net: "rise" if high[stage.net] else "fall" for stage in stages})
            return state, edges
    return None


def depends(netlist, library, start, end, tied=None):
    tied = tied or {}
    side = [name for name in netlist.inputs if name != start and name not in tied]
    for vector in product((False, True), repeat=len(side)):
        state = {**tied, **dict(zip(side, vector))}
        if evaluate(netlist, library, {**state, start: False})[end] != \
                evaluate(netlist, library, {**state, start: True})[end]:
            return True
    return False


def timed_paths(netlist, library, stages_range=STAGES, ends=(), tied=None):
    """Routes that one side vector sensitises alone, and the labels of the routes that none does. tied maps
    inputs to the values that they keep, and no route starts there."""
    tied = tied or {}
    missing = [end for end in ends if end not in netlist.outputs] + [name for name in tied if name not in netlist.inputs]
    if missing:
        raise PathsError(f"the netlist has no port {missing[0]} to end a path or to tie")
    paths, untimed, pairs = [], [], set()
    found = [route for route in routes(netlist, library, stages_range, ends) if route[0] not in tied]
    for start, end, stages in found:
        label = " > ".join([start, *(stage.instance for stage in stages), end])
        sensitised = sensitise(netlist, library, start, stages, tied)
        if sensitised is None:
            untimed.append(label)
            continue
        if not stages_range[0] <= len(stages) <= stages_range[1]:
            raise PathsError(f"path {label} has {len(stages)} stages, the design must keep"
                             f" {stages_range[0]} to {stages_range[1]}")
        side, edges = sensitised
        paths.append(TimedPath(f"p{len(paths) + 1}", start, end, stages, side, edges))
        pairs.add((start, end))
    for start, end, _ in found:
        if (start, end) not in pairs and depends(netlist, library, start, end, tied):
            raise PathsError(f"output {end} depends on input {start}, but no route between them"
                             f" is sensitised alone")
    if not paths:
        raise PathsError("the mapped netlist has no sensitisable path from an input to an output")
    return paths, untimed


# tools

def tool(name):
    found = shutil.which(name)
    if not found:
        raise PathsError(f"{name} is not on PATH")
    return found


def run(command, folder, log, env=None, check=True):
    """The finished process, its output written to folder/log; a non-zero exit fails unless check is off."""
    label = Path(command[0]).name
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise PathsError(f"{label} could not start: {error}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if check and done.returncode != 0:
        message = (done.stderr.strip() or done.stdout.strip()).splitlines()
        raise PathsError(f"{label} failed with exit code {done.returncode}, see {folder / log}: "
                         f"{message[-1] if message else 'no output'}")
    return done


def map_cells(path=CELL_MAP):
    """The cells that the technology map instantiates."""
    try:
        return sorted(set(re.findall(r"\b(sg13g2_\w+)\s+_TECHMAP_REPLACE_", Path(path).read_text())))
    except OSError as error:
        raise PathsError(f"cannot read the technology map {path}: {error}") from None


def synthesise(liberty, library, folder, design, cells=CELLS):
    """The design's netlist on the library's cells: mapped by ABC from its RTL, or read as it instantiates them."""
    yosys = tool("yosys")
    if design.mapped:
        missing = [cell for cell in map_cells() if cell not in library.cells or cell not in cells]
        if missing:
            raise PathsError(f"the mapping of {design.name} needs {', '.join(missing)}, which library "
                             f"{library.name} or the cell list lacks")
    script = [
        f"read_liberty -lib {liberty}",
        f"read_verilog {design.verilog.resolve()}",
        f"hierarchy -check -top {design.top}",
    ]
    if design.mapped:
        # abc -liberty maps onto a library without an inverter wrongly, leaving a wire where it wants one
        script += [
            "proc; opt; techmap; opt",
            f"abc -g {ABC_GATES}",
            "opt_clean -purge",
            f"techmap -map {CELL_MAP}",
            "opt_clean -purge",
        ]
    script += [
        "rename -enumerate",
        "stat",
        "write_verilog -noattr mapped.v",
        "write_json mapped.json",
    ]
    (folder / "map.ys").write_text("\n".join(script) + "\n")
    # abc hangs unless its scratch folder is /tmp
    run([yosys, "-q", "-s", "map.ys"], folder, "yosys.log", {**os.environ, "TMPDIR": "/tmp"})
    try:
        data = json.loads((folder / "mapped.json").read_text())
    except (OSError, ValueError) as error:
        raise PathsError(f"cannot read the mapped netlist: {error}") from None
    return read_netlist(data, library, cells, design.top, MINIMUM_CELLS if design.mapped else 1)


# equivalence of a mapped netlist with its RTL

PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "proof did fail"
COUNTER = re.compile(r"^\s*\\in_(\w+)\s+\S+\s+\S+\s+(\S+)\s*$")


def prove(design, folder, corner_name, liberty):
    """Proofs with Yosys's SAT solver that the mapped netlist in folder computes the RTL of design, once with the
    cell functions of the kit's Liberty of the corner as cell models and once with those of the written library;
    the verdict fails where either proof fails."""
    try:
        models = {"kit": kit.liberty_path(corner_name), "library": Path(liberty).resolve()}
    except kit.KitError as error:
        raise PathsError(str(error)) from None
    proofs = [prove_with(design, folder, name, path) for name, path in models.items()]
    failed = [proof for proof in proofs if not proof.passed]
    if failed:
        return failed[0]
    return Proof(design.name, True, "the mapped netlist computes the RTL's function with the kit's and with the "
                                    "library's cell functions (Yosys SAT proofs of the miter)")


def prove_with(design, folder, name, models):
    yosys = tool("yosys")
    script = [
        f"read_verilog {design.verilog.resolve()}",
        "proc",
        f"rename {design.top} gold",
        f"read_liberty -ignore_miss_func {models}",
        "read_verilog mapped.v",
        f"rename {design.top} gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -show-ports miter",
    ]
    (folder / f"prove_{name}.ys").write_text("\n".join(script) + "\n")
    # a failed proof exits non-zero, and its verdict is read from the log
    done = run([yosys, "-s", f"prove_{name}.ys"], folder, f"prove_{name}.log", {**os.environ, "TMPDIR": "/tmp"},
               check=False)
    proof = proof_verdict(design.name, done.stdout + done.stderr, done.returncode, folder / f"prove_{name}.log")
    return Proof(proof.design, proof.passed, f"{proof.text}, with the {name}'s cell functions")


def proof_verdict(name, output, returncode, log):
    proved, disproved = PROVED in output, DISPROVED in output
    if proved and not disproved and returncode == 0:
        return Proof(name, True, "the mapped netlist computes the RTL's function (Yosys SAT proof of the miter)")
    if disproved and not proved and returncode != 0:
        inputs = []
        for line in output.splitlines():
            if match := COUNTER.match(line):
                inputs.append(f"{match.group(1)}={match.group(2)}")
        if not inputs:
            raise PathsError(f"the equivalence proof of {name} failed without a counterexample, see {log}")
        return Proof(name, False, f"the mapped netlist differs from the RTL, for example at {' '.join(inputs)}")
    raise PathsError(f"the equivalence proof of {name} neither passed nor failed (exit code {returncode}), see {log}")


# opensta

SETTINGS = re.compile(r"^settings input_slew_ns (\S+)$")
LOAD = re.compile(r"^load (\S+) (\S+)$")
PATH = re.compile(r"^path (\w+) (rise|fall)$")
POINT = re.compile(r"^point (\S+) ([v^]) (\S+)$")
ARRIVAL = re.compile(r"^arrival (\w+) (rise|fall) (\S+)$")
MISSING = re.compile(r"^missing (\w+) (rise|fall)$")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise PathsError(f"cannot parse STA report line {line!r}") from None
    if not math.isfinite(value):
        raise PathsError(f"STA report line {line!r} holds no finite number")
    return value


def parse_report(text, paths, settings):
    """OpenSTA report to the arrival of every path and output edge, ns, after checking that the script applied
    settings (the input slew in ns and the load of each output in pF)."""
    slew, loads = None, {}
    sections = {}
    current = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Warning"):
            continue
        if done:
            raise PathsError(f"STA report continues after its end: {line!r}")
        if match := SETTINGS.match(line):
            slew = number(match.group(1), line)
        elif match := LOAD.match(line):
            loads[match.group(1)] = number(match.group(2), line)
        elif match := PATH.match(line):
            current = match.groups()
            if current in sections:
                raise PathsError(f"STA report repeats {current[0]} {current[1]}")
            sections[current] = [None, []]
        elif match := POINT.match(line):
            if current is None:
                raise PathsError(f"STA report point outside a path: {line!r}")
            sections[current][1].append((match.group(1), "rise" if match.group(2) == "^" else "fall"))
            number(match.group(3), line)
        elif match := ARRIVAL.match(line):
            if current != match.groups()[:2]:
                raise PathsError(f"STA report arrival out of place: {line!r}")
            sections[current][0] = number(match.group(3), line)
            current = None
        elif match := MISSING.match(line):
            raise PathsError(f"OpenSTA found no timing path for {match.group(1)} {match.group(2)}")
        elif line == "done":
            done = True
        else:
            raise PathsError(f"cannot parse STA report line {line!r}")
    if not done:
        raise PathsError("STA report has no end line, the script stopped early")
    if slew is None or not math.isclose(slew, settings["slew"], rel_tol=1e-9):
        raise PathsError(f"STA report gives the input slew {slew} ns, the check set {settings['slew']} ns")
    for port, load in settings["loads"].items():
        if port not in loads or not math.isclose(loads[port], load, rel_tol=1e-9, abs_tol=1e-12):
            raise PathsError(f"STA report gives output {port} a load of {loads.get(port)} pF, the check set {load} pF")
    if set(loads) != set(settings["loads"]):
        raise PathsError(f"STA report loads {sorted(set(loads) - set(settings['loads']))}, which the check did not")
    arrivals = {}
    for path in paths:
        for edge in EDGES:
            arrival, points = sections.get((path.name, edge), (None, []))
            if arrival is None:
                raise PathsError(f"STA report has no arrival for {path.name} ({path.label}) {edge}")
            expected = expected_points(path, edge)
            if points != expected:
                raise PathsError(f"OpenSTA timed {path.name} {edge} along {points}, expected {expected}")
            arrivals[(path.name, edge)] = arrival
    return arrivals


def expected_points(path, edge):
    start = path.input_edge(edge)

    def polarity(net):
        return path.edges[net] if start == "rise" else FLIP[path.edges[net]]

    points = [(path.input, start)]
    previous = path.input
    for stage in path.stages:
        points.append((f"{stage.instance}/{stage.input}", polarity(previous)))
        points.append((f"{stage.instance}/{stage.output}", polarity(stage.net)))
        previous = stage.net
    points.append((path.output, polarity(path.output)))
    return points


def braced(text):
    return "{" + str(text) + "}"


def side_arcs(path, netlist, library):
    """(instance, pin, output) of every arc into a path stage from an input that the side vector holds."""
    instances = {instance.name: instance for instance in netlist.instances}
    arcs = []
    for stage in path.stages:
        cell = instances[stage.instance].cell
        arcs += [(stage.instance, pin, stage.output) for pin in library.cells[cell]["inputs"] if pin != stage.input]
    return arcs


def time_paths(liberty, folder, paths, netlist, library, settings, top=TOP):
    """settings: the input slew in ns and the load of every output in pF."""
    sta = tool("sta")
    loads = " ".join(f"{port} {fmt(load)}" for port, load in settings["loads"].items())
    lines = [
        f"set liberty {braced(Path(liberty).resolve())}",
        f"set netlist {braced((folder / 'mapped.v').resolve())}",
        f"set top {top}",
        f"set input_slew_ns {fmt(settings['slew'])}",
        f"set loads {braced(loads)}",
        "set paths {",
    ]
    for path in paths:
        side = " ".join(f"{name} {int(value)}" for name, value in path.side.items())
        held = " ".join(" ".join(arc) for arc in side_arcs(path, netlist, library))
        for edge in EDGES:
            lines.append(f"  {{{path.name} {edge} {path.input} {path.output} {{{side}}} {{{held}}}}}")
    lines += ["}", f"source {braced(SCRIPT)}"]
    (folder / "paths_run.tcl").write_text("\n".join(lines) + "\n")
    done = run([sta, "-no_init", "-no_splash", "-exit", "paths_run.tcl"], folder, "sta.log")
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise PathsError(f"OpenSTA reported {errors[0]}")
    return parse_report(done.stdout, paths, settings)


# ngspice



def subckt_ports(cells):
    try:
        text = kit.cell_views()["spice"].read_text()
        return {cell: subckt_block(text, cell)[0].split()[2:] for cell in cells}
    except (OSError, NetlistError, kit.KitError) as error:
        raise PathsError(f"cannot read the kit's subcircuits: {error}") from None


def ramp_ns(slew, thresholds, edge):
    share = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew * thresholds["slew_derate_from_library"] / share


def spice_nodes(netlist):
    nodes = {"0": "0", "1": "vdd"}
    seen = {}
    nets = set(netlist.inputs) | set(netlist.outputs)
    nets.update(net for instance in netlist.instances for net in instance.pins.values())
    for net in sorted(nets - {"0", "1"}):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net) or net.lower() in ("vdd", "gnd"):
            raise PathsError(f"net name {net!r} cannot be a SPICE node")
        if net.lower() in seen:
            raise PathsError(f"nets {seen[net.lower()]} and {net} differ only in case, which ngspice ignores")
        seen[net.lower()] = net
        nodes[net] = net
    return nodes


def deck(path, netlist, library, ports, settings, corner):
    """settings: the input slew in ns and the load of every output in pF."""
    vdd = corner.vdd
    thresholds = library.thresholds
    nodes = spice_nodes(netlist)
    ramps = {edge: ramp_ns(settings["slew"], thresholds, edge) for edge in EDGES}
    span = max(ramps.values()) + max(WINDOW, STAGE_WINDOW * len(path.stages))
    first, second = SETTLE, SETTLE + span
    rise = first + ramps["rise"]
    fall = second + ramps["fall"]
    lines = [
        f"* items check paths {path.name} ({path.label}) at {corner.name}",
        f".lib cornerMOSlv.lib {corner.section}",
        ".include sg13g2_stdcell.spice",
        ".option num_threads=1",
        f".temp {corner.temp}",
        f"vdd vdd 0 {vdd}",
        f"v_{path.input} {path.input} 0 pwl(0 0 {first}n 0 {rise:.6g}n {vdd} {second}n {vdd} {fall:.6g}n 0)",
    ]
    lines += [f"v_{name} {name} 0 {vdd if value else 0}" for name, value in path.side.items()]
    for instance in netlist.instances:
        connections = []
        for port in ports[instance.cell]:
            if port in instance.pins:
                connections.append(nodes[instance.pins[port]])
            elif port in ("VDD", "VSS"):
                connections.append("vdd" if port == "VDD" else "0")
            else:
                raise PathsError(f"{instance.cell} port {port} is neither a Liberty pin nor a supply")
        lines.append(f"x{instance.name} {' '.join(connections)} {instance.cell}")
    if set(settings["loads"]) != set(netlist.outputs):
        raise PathsError(f"the loads name {sorted(settings['loads'])}, the netlist's outputs are {netlist.outputs}")
    lines += [f"c_{name} {name} 0 {fmt(settings['loads'][name])}p" for name in netlist.outputs
              if settings["loads"][name] > 0]
    lines.append(f".tran {STEP}n {fmt(SETTLE + 2 * span)}n 0 {STEP}n")
    expect = []
    for edge in EDGES:
        start = path.input_edge(edge)
        moment = first if start == "rise" else second
        trigger = thresholds[f"input_threshold_pct_{start}"] / 100 * vdd
        target = thresholds[f"output_threshold_pct_{edge}"] / 100 * vdd
        lines += [
            f".meas tran delay_{edge} trig v({path.input}) val={trigger:.6g} td={moment}n {start}=1"
            f" targ v({path.output}) val={target:.6g} td={moment}n {edge}=1",
            f".meas tran before_{edge} find v({path.output}) at={moment - STEP:.6g}n",
            f".meas tran after_{edge} find v({path.output}) at={moment + span - STEP:.6g}n",
        ]
        expect += [f"delay_{edge}", f"before_{edge}", f"after_{edge}"]
    lines.append(".end")
    return "\n".join(lines) + "\n", expect


def delays(name, values, vdd, source):
    """Path delays in ns from one deck's measurements, after checking the output's rails around each edge."""
    for edge in EDGES:
        for key in (f"delay_{edge}", f"before_{edge}", f"after_{edge}"):
            if not math.isfinite(values.get(key, math.nan)):
                raise PathsError(f"ngspice left {key} unmeasured in {source}")
        before, after = values[f"before_{edge}"], values[f"after_{edge}"]
        low, high = (before, after) if edge == "rise" else (after, before)
        if abs(low) > RAIL * vdd or abs(high - vdd) > RAIL * vdd:
            raise PathsError(f"{name} output is off its rails around the {edge} edge"
                             f" ({before:.3f} V before, {after:.3f} V after) in {source}")
    return {edge: values[f"delay_{edge}"] * 1e9 for edge in EDGES}


def simulate_paths(runs, corner, build, jobs=None):
    """runs: (key, paths, netlist, library, settings, folder); one ngspice run a path, all in one batch. Returns
    {key: [delays of each path]}."""
    work, places = [], []
    for key, paths, netlist, library, settings, folder in runs:
        ports = subckt_ports(sorted(netlist.counts))
        for path in paths:
            text, expect = deck(path, netlist, library, ports, settings, corner)
            source = folder / f"{path.name}.sp"
            source.write_text(text)
            work.append(runner.Job(f"paths.{folder.parent.name}.{folder.name}.{path.name}", text, expect))
            places.append((key, path.name, source))
    try:
        found = runner.run_jobs(work, jobs_n=jobs, build=build, label="paths")
    except runner.SimulationError as error:
        raise PathsError(str(error)) from None
    result = {}
    for (key, name, source), values in zip(places, found):
        result.setdefault(key, []).append(delays(name, values, corner.vdd, source))
    return result


# comparison

def limit():
    """(relative, wider_relative) of [paths]: the specification's bound over whole timed paths, and its wider
    bound for the class of their stage arcs, which may be twice the bound at most."""
    try:
        relative = spec.number("paths", "relative", LIMITS)
        wider = spec.number("paths", "wider_relative", LIMITS)
    except spec.SpecError as error:
        raise PathsError(str(error)) from None
    if not (math.isfinite(relative) and 0 < relative <= wider <= 2 * relative):
        raise PathsError(f"{LIMITS}: [paths] wider_relative {wider:g} must lie between relative {relative:g} and "
                         f"twice it")
    return relative, wider


def compare(path, edge, sta, spice, relative, wider, design="", slew=0.0):
    """A path edge passes within the wider bound, and is marked wide where it is past the bound itself."""
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (sta, spice))
    if not (numbers and math.isfinite(sta) and math.isfinite(spice)) or spice <= 0:
        raise PathsError(f"{design} {path} {edge}: cannot compare STA {sta} ns with ngspice {spice} ns")
    error = (sta - spice) / spice
    passed = abs(error) <= wider
    return Row(path, edge, sta, spice, error, passed, design, slew, passed and abs(error) > relative)


def worst_row(rows):
    return max(rows, key=lambda row: abs(row.error), default=None)


def check_paths(liberty_path, corner_name="typ", build=Path("build"), cells=CELLS, jobs=None, designs=DESIGNS):
    relative, wider = limit()
    designs = read_designs(designs)
    try:
        corner = kit.corner(corner_name)
        kit.ngspice()
    except kit.KitError as error:
        raise PathsError(str(error)) from None
    for name in ("yosys", "sta"):
        tool(name)
    library = read_library(liberty_path)
    folder = Path(build) / "paths"
    # no deck or netlist of an earlier run may stand in for this one
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    runs, timed, counts, untimed, proofs = [], {}, {}, [], []
    for design in designs:
        place = folder / design.name
        place.mkdir()
        netlist = synthesise(Path(liberty_path).resolve(), library, place, design, cells)
        if design.mapped:
            proofs.append(prove(design, place, corner_name, liberty_path))
        paths, missed = timed_paths(netlist, library, design.stages, design.ends, design.tied)
        counts[design.name] = netlist.counts
        untimed += [f"{design.name}: {label}" for label in missed]
        for number, slew in enumerate(design.slews):
            loads = {name: 0.0 if name in design.ends else design.load for name in netlist.outputs}
            settings = {"slew": slew, "loads": loads}
            run_folder = place / f"slew{number + 1}"
            run_folder.mkdir()
            shutil.copy(place / "mapped.v", run_folder / "mapped.v")
            arrivals = time_paths(liberty_path, run_folder, paths, netlist, library, settings, design.top)
            runs.append(((design.name, slew), paths, netlist, library, settings, run_folder))
            timed[(design.name, slew)] = arrivals
    simulated = simulate_paths(runs, corner, Path(build), jobs)
    rows = []
    for (key, paths, *_) in runs:
        for path, delay in zip(paths, simulated[key]):
            rows += [compare(path.label, edge, timed[key][(path.name, edge)], delay[edge], relative, wider, *key)
                     for edge in EDGES]
    return PathsResult(rows, relative, wider, counts, untimed, proofs)


def standing(row, result):
    """How a row stands: within the bound, past it and within the wider bound, or a miss."""
    if not row.passed:
        return f"  miss, past the wider bound of {100 * result.wider:g} %"
    if row.wide:
        return f"  past the specification's {100 * result.limit:g} %, within its wider bound"
    return ""


def table(result):
    rows = [Row("path", "", 0, 0, 0, True, "design"), *result.rows]
    width = max(len(row.path) for row in rows)
    named = max(len(row.design) for row in rows)
    lines = [f"{'design':<{named}}  slew ns  {'path':<{width}}  edge  STA ns  ngspice ns  error %"]
    for row in result.rows:
        lines.append(f"{row.design:<{named}}  {row.slew:7.4g}  {row.path:<{width}}  {row.edge:<4}  {row.sta:6.4f}"
                     f"  {row.spice:10.4f}  {100 * row.error:+7.2f}{standing(row, result)}")
    return "\n".join(lines)


def main(args=None):
    parser = argparse.ArgumentParser(prog="items check paths",
                                     description="time whole paths with OpenSTA and with ngspice")
    parser.add_argument("--lib", type=Path, default=Path("build/items_typ.lib"))
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=None)
    options = parser.parse_args(args)
    try:
        result = check_paths(options.lib, options.corner, options.build, jobs=options.jobs)
    except PathsError as error:
        print(f"items check paths: {error}", file=sys.stderr)
        return 1
    for name, counts in result.counts.items():
        print(f"cells of {name}: " + ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items())))
    for proof in result.proofs:
        print(f"equivalence of {proof.design}: {'pass' if proof.passed else 'miss'}, {proof.text}")
    for label in result.untimed:
        print(f"not compared, no side vector sensitises it alone: {label}")
    print(table(result))
    worst = result.worst
    print(f"worst path: {worst.design} at {worst.slew:g} ns, {worst.path} {worst.edge}, {100 * worst.error:+.2f} %"
          f" against the specification's {100 * result.limit:g} % and its wider bound of {100 * result.wider:g} %"
          f" for the stage arcs of whole timed paths")
    wide = [row for row in result.rows if row.wide]
    print(f"past the specification's {100 * result.limit:g} % and within its wider bound of "
          f"{100 * result.wider:g} %: {len(wide)} of {len(result.rows)} path edges")
    for row in wide:
        print(f"past {100 * result.limit:g} %: {row.design} at {row.slew:g} ns, {row.path} {row.edge}, "
              f"{100 * row.error:+.2f} %")
    misses = [row for row in result.rows if not row.passed]
    if misses:
        print(f"items check paths: {len(misses)} of {len(result.rows)} path edges miss the wider bound of "
              f"{100 * result.wider:g} %", file=sys.stderr)
    unproved = [proof.design for proof in result.proofs if not proof.passed]
    if unproved:
        print(f"items check paths: the mapped netlist of {', '.join(unproved)} does not compute its RTL",
              file=sys.stderr)
    return 1 if misses or unproved else 0

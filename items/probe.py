import math
import re
from dataclasses import dataclass
from pathlib import Path

from items import decks, kit, netlist, runner

MODEL = "psp103va"
CELL = "sg13g2_inv_1"
KINDS = ("nmos", "pmos")
TEMPLATE = "probe.sp.j2"

# the flow's offsets: instance parameter, wrapper parameter, step, unit
FLOW = {
    "delvto": ("dvt", 0.01, "V"),
    "factuo": ("dmu", 0.02, ""),
    "l": ("dl", 2e-9, "m"),
    "w": ("dw", 4e-9, "m"),
}
# the direct subcircuit takes these four as its own parameters, like the wrapper
GEOMETRY = ("as", "ad", "ps", "pd")
DIRECT = {
    "sa": (0.5e-6, "m"),
    "sb": (0.5e-6, "m"),
    "sd": (0.2e-6, "m"),
    "sc": (1e-6, "m"),
    "sca": (0.1, ""),
    "scb": (0.1, ""),
    "scc": (0.1, ""),
    "xgw": (0.1e-6, "m"),
    "nrs": (1.0, ""),
    "nrd": (1.0, ""),
    "jw": (0.1e-6, "m"),
    "delvtoedge": (0.01, "V"),
    "factuoedge": (0.02, ""),
    "absource": (0.25e-12, "m2"),
    "lssource": (1e-6, "m"),
    "lgsource": (1e-6, "m"),
    "abdrain": (0.25e-12, "m2"),
    "lsdrain": (1e-6, "m"),
    "lgdrain": (1e-6, "m"),
    "as": (0.25e-12, "m2"),
    "ps": (1e-6, "m"),
    "ad": (0.25e-12, "m2"),
    "pd": (1e-6, "m"),
}
LEFT_OUT = {
    "m": "multiplier, changes the device count",
    "_mfactor": "multiplier, changes the device count",
    "mult": "number of devices in parallel, changes the device count",
    "nf": "number of fingers, splits the device into parallel parts",
    "ngcon": "number of gate contacts, a layout count that the kit fixes at 2",
    "temp": "temperature, not a device offset",
    "dt": "temperature offset, not a device offset",
    "dta": "temperature offset, not a device offset",
    "trise": "temperature offset, not a device offset",
}

# a flow offset that moves the current by less than this share counts as no effect
FLOOR = 1e-3
# measured over estimated effect, allowed off 1
BOUND = 0.2
# the direct baseline must carry the wrapper's current to this share
PARITY = 1e-9
# a step read back from the instance must match to this share of the step
READBACK = 1e-3

# bias points, gate-source and drain-source magnitudes in V; None stands for vdd
ON = (None, None)
LOW = (0.7, None)
HIGH = (1.0, None)
MIDDLE = ((LOW[0] + HIGH[0]) / 2, None)
LINEAR = (0.6, 0.05)
BIASES = {"on": ON, "low": LOW, "high": HIGH, "middle": MIDDLE, "linear": LINEAR}

# print carries 7 digits unless told, too few for a change near 1e-7
DIGITS = "set numdgt=15"

ROW = re.compile(r"^\s*(\d+),\s*(\w+),\s*(in|out|inout),\s*(\S.*?)\s*$")
HEADER = "id#, Name, Dir, Description"
SECTION = "Instance Parameters"


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameter:
    number: int
    name: str
    direction: str
    description: str


@dataclass
class Row:
    parameter: str
    route: str
    step: float
    unit: str
    changes: dict


@dataclass
class Comparison:
    kind: str
    effect: str
    bias: str
    measured: float
    estimate: float

    @property
    def ratio(self):
        return self.measured / self.estimate if self.estimate else math.nan


@dataclass
class Result:
    devices: dict
    rows: list
    left: list
    compared: list
    fits: dict
    currents: dict


# devhelp

def parse_devhelp(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == SECTION]
    if not starts:
        raise ProbeError(f"devhelp printed no {SECTION} section")
    if len(starts) > 1:
        raise ProbeError(f"devhelp printed {len(starts)} {SECTION} sections")
    start = starts[0]
    if start + 1 >= len(lines) or lines[start + 1].strip() != HEADER:
        raise ProbeError(f"the {SECTION} section does not start with {HEADER!r}")

    parameters = []
    for line in lines[start + 2:]:
        if not line.strip():
            break
        match = ROW.match(line)
        if not match:
            raise ProbeError(f"unparsed line in the {SECTION} section: {line!r}")
        parameters.append(Parameter(int(match.group(1)), match.group(2), match.group(3), match.group(4)))
    else:
        raise ProbeError(f"the {SECTION} section does not end with a blank line")

    if not parameters:
        raise ProbeError(f"the {SECTION} section lists no parameter")
    names = [parameter.name for parameter in parameters]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ProbeError(f"the {SECTION} section lists {', '.join(twice)} more than once")
    return parameters


def candidates(parameters):
    return [parameter.name for parameter in parameters if parameter.direction in ("in", "inout")]


def sort_out(names):
    """Splits the candidates into the flow's, the directly stepped and the left-out ones."""
    known = set(FLOW) | set(DIRECT) | set(LEFT_OUT)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ProbeError(f"{MODEL} offers {', '.join(unknown)}, which the probe neither steps nor leaves out")
    stale = sorted(known - set(names))
    if stale:
        raise ProbeError(f"the probe names {', '.join(stale)}, which {MODEL} does not offer")
    flow = [name for name in FLOW if name in names]
    direct = [name for name in names if name in DIRECT]
    left = [name for name in names if name in LEFT_OUT]
    return flow, direct, left


# decks

def pick_devices(cell_name=CELL):
    cell = netlist.read_cell(cell_name)
    picked = {}
    for kind in KINDS:
        found = [device for device in cell.devices if device.kind == kind]
        if not found:
            raise ProbeError(f"{cell_name} has no {kind} device")
        picked[kind] = found[0]
    return picked


def bias_voltages(kind, bias, vdd):
    """Gate and drain voltages for a bias; the pmos source and bulk sit at vdd."""
    gate, drain = (vdd if value is None else value for value in bias)
    if kind == "nmos":
        return gate, drain
    return vdd - gate, vdd - drain


def direct_name(kind, parameter=None):
    return f"items_direct_{kind}" + (f"_{parameter}" if parameter else "")


def instance_text(device, values=None, value=None):
    geometry = {**device.geometry, **(values or {})}
    text = (f"w={device.w:.9g} l={device.l:.9g} ng={device.ng} m={device.m}"
            + "".join(f" {key}={geometry[key]:.9g}" for key in GEOMETRY))
    return text + (f" value={value:.9g}" if value is not None else "")


def render(kind, device, corner, purpose, flow, direct, nominal, control):
    """flow: wrapper sites stepped by FLOW; direct: parameters stepped on the model instance from nominal."""
    supply = "VSS" if kind == "nmos" else "VDD"
    offsets = {"base": {}}
    offsets.update({FLOW[name][0]: {FLOW[name][0]: FLOW[name][1]} for name in flow})
    wrapped = list(offsets)
    devices = [netlist.Device(site, kind, f"d_{site}", "g", supply, supply, device.w, device.l, device.ng, device.m,
                              dict(device.geometry)) for site in wrapped]
    ports = [f"d_{site}" for site in wrapped] + ["g", supply]
    cell = netlist.Cell(f"items_probe_{kind}", ports, {}, devices)
    text = netlist.wrapper_subckt(cell, offsets)

    subckts = [{"name": direct_name(kind), "parameter": None}]
    instances = [{"site": "direct", "subckt": direct_name(kind), "parameters": instance_text(device)}]
    for name in direct:
        step = DIRECT[name][0]
        value = nominal[name] + step
        if name in GEOMETRY:
            instances.append({"site": f"direct_{name}", "subckt": direct_name(kind),
                              "parameters": instance_text(device, {name: value})})
            continue
        subckts.append({"name": direct_name(kind, name), "parameter": name})
        instances.append({"site": f"direct_{name}", "subckt": direct_name(kind, name),
                          "parameters": instance_text(device, value=value)})

    return decks.render(
        TEMPLATE, cell=cell.name, corner=corner.name, purpose=purpose, section=corner.section, options="",
        temp=corner.temp, vdd=corner.vdd, ramp=0, slot=0, load=0, netlist=text, ports=ports, control=control,
        kind=kind, direct=subckts, sites=wrapped + [instance["site"] for instance in instances],
        instances=instances, supply=supply,
    )


def bias_lines(kind, bias, vdd, sites, label):
    sign = 1 if kind == "nmos" else -1
    gate, drain = bias_voltages(kind, BIASES[bias], vdd)
    lines = [f"alter vgate dc = {gate:.9g}", f"alter vdrain dc = {drain:.9g}", "op"]
    names = []
    for site in sites:
        name = f"{label}_{site}"
        lines += [f"let {name} = {sign}*i(vsense_{site})", f"print {name}"]
        names.append(name)
    return lines, names


def model_job(kind, device, corner, direct_names):
    """Lists the model's instance parameters and reads the nominal value of each stepped one."""
    control = [DIGITS] + ([f"devhelp -csv {MODEL}"] if kind == "nmos" else [])
    lines, expect = bias_lines(kind, "on", corner.vdd, ["base", "direct"], "on")
    control += lines
    for name in direct_names:
        control += [f"let nominal_{name} = @n.xdirect.n1[{name}]", f"print nominal_{name}"]
        expect.append(f"nominal_{name}")
    deck = render(kind, device, corner, "model", [], [], {}, control)
    return runner.Job(f"probe_model_{kind}", deck, expect)


def current_job(kind, device, corner, flow, direct, nominal):
    wrapped = ["base"] + [FLOW[name][0] for name in flow]
    sites = wrapped + ["direct"] + [f"direct_{name}" for name in direct]
    control, expect = [DIGITS], []
    plan = {
        "on": sites,
        "low": ["base"],
        "high": ["base"],
        "middle": ["base", FLOW["delvto"][0]],
        "linear": ["base", FLOW["factuo"][0]],
    }
    for bias, chosen in plan.items():
        lines, names = bias_lines(kind, bias, corner.vdd, chosen, bias)
        control += lines
        expect += names

    # each step is read back from its instance, so that a step the model ignores is not taken for no effect
    readings = [(FLOW[name][0], f"xdut.x{FLOW[name][0]}", "xdut.xbase", name) for name in flow]
    readings += [(f"direct_{name}", f"xdirect_{name}", "xdirect", name) for name in direct]
    for site, stepped, plain, name in readings:
        control += [f"let stepped_{site} = @n.{stepped}.n1[{name}]", f"print stepped_{site}",
                    f"let plain_{site} = @n.{plain}.n1[{name}]", f"print plain_{site}"]
        expect += [f"stepped_{site}", f"plain_{site}"]
    deck = render(kind, device, corner, "currents", flow, direct, nominal, control)
    return runner.Job(f"probe_currents_{kind}", deck, expect)


def check_steps(kind, values, flow, direct):
    steps = [(FLOW[name][0], name, FLOW[name][1]) for name in flow]
    steps += [(f"direct_{name}", name, DIRECT[name][0]) for name in direct]
    for site, name, step in steps:
        held = values[f"stepped_{site}"] - values[f"plain_{site}"]
        if not abs(held - step) <= READBACK * abs(step):
            raise ProbeError(f"{kind} {name}: the stepped instance holds {values[f'stepped_{site}']:.7g} against "
                             f"{values[f'plain_{site}']:.7g}, not a step of {step:g}")


# figures

def positive(values, name):
    value = values[name]
    if not math.isfinite(value) or value <= 0:
        raise ProbeError(f"{name} is {value:g} A; a drain current must be positive")
    return value


def change(values, label, site, reference):
    return positive(values, f"{label}_{site}") / positive(values, f"{label}_{reference}") - 1


def threshold_fit(low, low_current, high, high_current):
    """Threshold and gain of the square law sqrt(Id) = sqrt(k) (Vgs - Vt) through two points."""
    slope = (math.sqrt(high_current) - math.sqrt(low_current)) / (high - low)
    if not slope > 0:
        raise ProbeError(f"the current does not grow from {low} V to {high} V, so the square law can't be fitted")
    threshold = low - math.sqrt(low_current) / slope
    return threshold, slope ** 2


def delvto_estimate(threshold, gate, step):
    overdrive = gate - threshold
    if not overdrive > step:
        raise ProbeError(f"the gate overdrive at {gate} V is {overdrive:.3g} V, too small for a {step} V step")
    return ((overdrive - step) / overdrive) ** 2 - 1


def comparisons(kind, values):
    threshold, gain = threshold_fit(LOW[0], positive(values, "low_base"), HIGH[0], positive(values, "high_base"))
    vt_site, vt_step, _ = FLOW["delvto"]
    mu_site, mu_step, _ = FLOW["factuo"]
    return [
        Comparison(kind, "delvto", "middle", change(values, "middle", vt_site, "base"),
                   delvto_estimate(threshold, MIDDLE[0], vt_step)),
        Comparison(kind, "factuo", "linear", change(values, "linear", mu_site, "base"), mu_step),
    ], threshold, gain


def rows_of(flow, direct, currents):
    rows = []
    for name in flow:
        site, step, unit = FLOW[name]
        rows.append(Row(name, f"wrapper {site}", step, unit,
                        {kind: change(values, "on", site, "base") for kind, values in currents.items()}))
    for name in direct:
        step, unit = DIRECT[name]
        rows.append(Row(name, "instance", step, unit,
                        {kind: change(values, "on", f"direct_{name}", "direct") for kind, values in currents.items()}))
    return rows


def parity(currents):
    for kind, values in currents.items():
        gap = change(values, "on", "direct", "base")
        if abs(gap) > PARITY:
            raise ProbeError(f"{kind}: the direct instance carries {gap:+.3g} of the wrapper's current, "
                             "so the two do not describe the same device")


def moves(change_value):
    return math.isfinite(change_value) and abs(change_value) >= FLOOR


def judge(rows, compared):
    failures = []
    for row in rows:
        if not row.route.startswith("wrapper"):
            continue
        for kind, value in row.changes.items():
            if not moves(value):
                failures.append(f"{kind} {row.parameter} moves the current by {percent(value)}, "
                                f"below the floor of {percent(FLOOR)}")
    for item in compared:
        ratio = item.ratio
        if not math.isfinite(ratio) or abs(ratio - 1) > BOUND:
            failures.append(f"{item.kind} {item.effect}: measured {percent(item.measured)} against an estimate of "
                            f"{percent(item.estimate)}, a ratio of {ratio:.3f}, outside 1 ± {BOUND:g}")
    return failures


# text

def percent(value):
    if value == 0:
        return "0 %"
    return f"{100 * value:+.3g} %"


def step_text(step, unit):
    if unit == "V":
        return f"{step * 1e3:+g} mV"
    if unit == "m" and abs(step) >= 1e-6:
        return f"{step * 1e6:+g} µm"
    if unit == "m":
        return f"{step * 1e9:+g} nm"
    if unit == "m2":
        return f"{step * 1e12:+g} µm²"
    return f"{step:+g}"


def voltage_text(value, vdd):
    return f"{vdd if value is None else value:g} V"


def markdown(corner, result, failures):
    nmos, pmos = result.devices["nmos"], result.devices["pmos"]
    on = f"|Vgs| = |Vds| = {corner.vdd:g} V"
    lines = [
        f"# Instance parameters of {MODEL}",
        "",
        f"Measured by `items probe` at {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C) on the "
        f"devices of {CELL}: {nmos.name} (nmos, W {nmos.w * 1e6:g} µm, L {nmos.l * 1e6:g} µm) and {pmos.name} "
        f"(pmos, W {pmos.w * 1e6:g} µm, L {pmos.l * 1e6:g} µm). Each parameter is stepped alone, and the change is "
        f"that of the drain current at {on}. The flow's four go through the wrapper, the others through a "
        f"direct instance of the model. A parameter moves the current when the change reaches "
        f"{percent(FLOOR)[1:]}.",
        "",
        "| parameter | route | step | nmos change | nmos moves | pmos change | pmos moves |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in result.rows:
        cells = [row.parameter, row.route, step_text(row.step, row.unit)]
        for kind in KINDS:
            value = row.changes[kind]
            cells += [percent(value), "yes" if moves(value) else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Left out:", "", "| parameter | reason |", "|---|---|"]
    lines += [f"| {name} | {LEFT_OUT[name]} |" for name in result.left]

    low, high, middle = (voltage_text(bias[0], corner.vdd) for bias in (LOW, HIGH, MIDDLE))
    linear_gate, linear_drain = (voltage_text(value, corner.vdd) for value in LINEAR)
    lines += [
        "",
        f"The delvto estimate fits the square law sqrt(Id) = sqrt(k) (Vgs - Vt) to the current at |Vgs| = {low} and "
        f"{high} with |Vds| = {corner.vdd:g} V, and predicts the change of a {step_text(FLOW['delvto'][1], 'V')} "
        f"step at the middle, {middle}. The factuo estimate is the step itself, "
        f"{step_text(FLOW['factuo'][1], '')}, against the change at |Vgs| = {linear_gate} and "
        f"|Vds| = {linear_drain}, in the linear region. Each ratio must lie within 1 ± {BOUND:g}. The pmos "
        "voltages, currents and threshold are magnitudes.",
        "",
        "| device | effect | Vt (V) | k (A/V²) | measured | estimate | measured/estimate |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in result.compared:
        threshold, gain = result.fits[item.kind]
        fit = [f"{threshold:.4f}", f"{gain:.4g}"] if item.effect == "delvto" else ["-", "-"]
        lines.append(f"| {item.kind} | {item.effect} | {' | '.join(fit)} | {percent(item.measured)} | "
                     f"{percent(item.estimate)} | {item.ratio:.3f} |")
    lines.append("")
    if failures:
        lines += ["Verdict: FAIL", ""] + [f"* {failure}" for failure in failures]
    else:
        lines.append("Verdict: pass")
    return "\n".join(lines) + "\n"


# command

def measure(corner, build, jobs=None):
    devices = pick_devices()

    models = runner.run_fresh([model_job(kind, devices[kind], corner, DIRECT) for kind in KINDS], jobs, build,
                              "probe model")
    parameters = parse_devhelp(models[0][1])
    flow, direct, left = sort_out(candidates(parameters))
    nominal = {kind: {name: result[0][f"nominal_{name}"] for name in direct}
               for kind, result in zip(KINDS, models)}
    parity({kind: result[0] for kind, result in zip(KINDS, models)})

    work = [current_job(kind, devices[kind], corner, flow, direct, nominal[kind]) for kind in KINDS]
    currents = dict(zip(KINDS, runner.run_jobs(work, jobs, build, "probe currents")))
    parity(currents)
    for kind in KINDS:
        check_steps(kind, currents[kind], flow, direct)

    compared = []
    fits = {}
    for kind in KINDS:
        items, threshold, gain = comparisons(kind, currents[kind])
        compared += items
        fits[kind] = (threshold, gain)
    return Result(devices, rows_of(flow, direct, currents), left, compared, fits, currents)


def main(args):
    build = Path(args.build)
    output = build / "probe.md"
    # a stale table must never stand for this run
    output.unlink(missing_ok=True)
    try:
        corner = kit.corner(args.corner)
        result = measure(corner, build, args.jobs)
    except (ProbeError, runner.SimulationError, kit.KitError, netlist.NetlistError, decks.DeckError,
            OSError) as error:
        print(f"items probe failed: {error}")
        return 1
    failures = judge(result.rows, result.compared)
    text = markdown(corner, result, failures)
    build.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text, end="")
    print(f"wrote {output}")
    if failures:
        print(f"items probe failed: {len(failures)} check(s) missed")
        return 1
    return 0

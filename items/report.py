import csv
import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from items import characterise, figures, fit, kit, methods, pending, sample, sigma_space, statistics, verdicts

# seconds on 2 cores, from the architecture's budget table; the whole CI's 56 min less 3 min of installs
BUDGETS = {"sample": 660, "compare_direct": 240, "paths": 120, "signoff": 240}
# rows of the budget table that span several stages
GROUPS = {"pytest stages": (("pytest", "pytest_ngspice"), 120),
          "Monte Carlo stages": (("monte_carlo", "sigma_space", "replay", "round_trip_plan", "monte_carlo_round_trip",
                                  "fit_bpv", "round_trip", "monte_carlo_smos", "replay_smos", "replay_bpv"), 1800)}
WHOLE_BUDGET = 3180
# the sections of the report, in this order
SECTIONS = ("Library", "Nominal accuracy", "Instance parameters", "Statistics file", "Methods", "Replay",
            "Sigma space", "Round trip", "Claims of the smos paper", "Planted faults", "Stage times", "Pending list")
ENERGY_KINDS = ("output_energy", "hidden_energy", "enable_energy", "disable_energy")
SIGNOFF_REPORT = Path("build/signoff/items/report.json")
FAULTS = Path("signoff/items.toml")


class ReportError(RuntimeError):
    pass


# the run whose logs and files the report reads

@dataclass(frozen=True)
class Run:
    command: str      # make test or make proof
    name: str         # the Monte Carlo run, ci or proof
    build: Path
    corner: str
    commit: str
    changed: bool
    date: str
    cores: str
    stages: list

    @property
    def logs(self):
        return self.build / "stages"

    @property
    def hist(self):
        return self.build / "hist"

    def text(self):
        state = " with uncommitted changes" if self.changed else ""
        return f"{self.command} at commit {self.commit}{state} on {self.date}, {self.cores} cores"

    def ran(self, stage):
        return any(row["stage"] == stage for row in self.stages)


def read_run(build_dir, corner, proof):
    """The run of build_dir: run.txt, which tests/stages.sh and tests/proof.sh write as they start, and the stage
    table."""
    build_dir = Path(build_dir)
    path = build_dir / "run.txt"
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the run has no commit, date and core count")
    fields = dict(line.split("=", 1) for line in path.read_text().splitlines() if "=" in line)
    missing = sorted({"commit", "changed", "date", "cores"} - set(fields))
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return Run("make proof" if proof else "make test", "proof" if proof else "ci", build_dir, corner,
               fields["commit"].strip(), bool(fields["changed"].strip()), fields["date"].strip(),
               fields["cores"].strip(), read_stages(build_dir / "stages.tsv"))


def read_stages(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run `make test` first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle, delimiter="\t"))
    if not rows:
        raise ReportError(f"{path} lists no stage")
    for row in rows:
        try:
            row["seconds"] = float(row["seconds"])
            row["status"] = int(row["status"])
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path}: garbled stage row {row}") from None
    return rows


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the {what} has no data")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"{path} is garbled: {error}") from None


def log_lines(path, pattern, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the {what} section has no data")
    picked = [line.rstrip() for line in path.read_text().splitlines() if re.search(pattern, line)]
    if not picked:
        raise ReportError(f"{path} holds no {what} summary")
    return picked


def log_section(path, pattern, what):
    return ["```"] + log_lines(path, pattern, what) + ["```"]


def pending_note(rows, key):
    """The listed row that covers key, as a line that says the part is pending, or None."""
    found = pending.listed(rows, key)
    return f"pending ({found[0].key})" if found else None


def image(path, caption):
    return [f"![{caption}]({Path(path).name})", "", f"*{caption}*"]


# library

def library_section(run, rows):
    folder = run.build / run.corner / "nominal"
    files = sorted(folder.glob("*.json"))
    if not files:
        raise ReportError(f"no measurement files in {folder}; run `items sample` first")
    absent = set(pending.absent_cells(rows, run.corner))
    lines = [f"From `items sample` and `items lib` in {run.text()}.", "",
             "| cell | in the library | combinational arcs | three-state arcs | hidden-power groups | "
             "three-state power groups | leakage states | slews | loads | largest output move in a hidden event |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for path in files:
        data = json.loads(path.read_text())
        kinds = [arc["timing_type"] for arc in data["arcs"]]
        present = f"items:liberty:{data['cell']}/{run.corner}/present"
        state = "yes" if data["cell"] not in absent else f"no, {pending_note(rows, present)}"
        peak = data["hidden_peak"]
        moved = (f"{peak['volts'] * 1e3:.1f} mV ({peak['pin']} {peak['edge']} when {peak['when']}, "
                 f"{peak['slew']} ns)" if peak else "-")
        lines.append(f"| {data['cell']} | {state} | {kinds.count('combinational')} | "
                     f"{len(kinds) - kinds.count('combinational')} | {len(data['hidden'])} | "
                     f"{len(data.get('three_state_power', []))} | {len(data['leakage'])} | {len(data['slews'])} | "
                     f"{len(data['loads'])} | {moved} |")
    lines += ["", "| corner | process | vdd (V) | temperature (C) | state |", "|---|---|---|---|---|"]
    for name, corner in kit.CORNERS.items():
        state = "built" if name == run.corner else (pending_note(rows, f"own:corners:{name}") or "not built")
        if name != run.corner and state == "not built":
            raise ReportError(f"corner {name} is neither built nor on signoff/pending")
        lines.append(f"| {name} | {corner.section} | {corner.vdd:.2f} | {corner.temp} | {state} |")
    return lines + [""] + grid_lines()


def grid_lines(path=characterise.GRID):
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("added", [])
    lines = ["Every slew interval of the kit's index is split at its midpoint, and the first interval of each "
             f"cell's load index is split into {characterise.FIRST_LOAD_PARTS} geometric steps. Points added beyond "
             "that:", "", "| cell | axis | value | reason |", "|---|---|---|---|"]
    for entry in entries:
        lines.append(f"| {entry['cell']} | {entry['axis']} | {entry['value']} | {entry['reason']} |")
    if not entries:
        lines.append("| none | | | |")
    return lines


# nominal accuracy

def kit_points(path, left_out):
    """{class: [error in % of every point of the library's cells]} from kit_points.csv."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the kit histograms have no data")
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                if row["cell"] in left_out:
                    continue
                found.setdefault(row["class"], []).append(100 * float(row["error"]))
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}: garbled point {row}") from None
    return found


def nominal_section(run, rows, output):
    classes = read_json(run.hist / "kit_classes.json", "kit comparison")
    try:
        left_out = set(classes["left_out"])
        table = classes["classes"]
        limit = classes["limit"]
    except (KeyError, TypeError):
        raise ReportError(f"{run.hist / 'kit_classes.json'} is garbled") from None
    lines = [f"From `items compare --against kit`, `items compare --against direct`, `items check paths` and "
             f"`signoff run signoff/items.toml` in {run.text()}.", "",
             f"Kit comparison over the library's cells (gate: the median of each energy class within "
             f"{100 * limit:.0f} %):", "",
             "| class | events compared | points | median (%) | table median (%) | gate | worst point |",
             "|---|---|---|---|---|---|---|"]
    drawn = []
    points = kit_points(run.hist / "kit_points.csv", left_out)
    for kind, entry in table.items():
        compared, total = entry["events"]
        if len(points.get(kind, [])) != entry["points"]:
            raise ReportError(f"kit_points.csv holds {len(points.get(kind, []))} points of {kind} and "
                              f"kit_classes.json {entry['points']}")
        if entry["points"]:
            median = 100 * entry["median"]
            gate = ("pass" if entry["median"] <= limit else "FAIL") if entry["gated"] else "not gated"
            lines.append(f"| {kind} | {compared}/{total} | {entry['points']} | {median:.2f} | "
                         f"{100 * entry['table_median']:.2f} | {gate} | {entry['worst']} |")
            drawn.append((kind, points.get(kind, []), median))
        else:
            lines.append(f"| {kind} | {compared}/{total} | 0 | - | - | {'no events' if not total else 'FAIL'} | |")
    for cell in sorted(left_out):
        lines.append("")
        lines.append(f"{cell} is left out of the pooled classes, "
                     f"{pending_note(rows, f'items:liberty:{cell}/{run.corner}/present')}.")
    path = figures.kit_histograms(drawn, figure_path(output, "kit"), run.text())
    lines += [""] + image(path, f"Error against the kit by arc class, {run.text()}") + [""]

    lines += ["Per cell, from build/CORNER/verdicts/ (kit and direct):", "", "| cell | check | state | figure |",
              "|---|---|---|---|"]
    for check in ("kit", "direct"):
        try:
            judged = verdicts.read(run.build, run.corner, check)
        except verdicts.VerdictError as error:
            raise ReportError(str(error)) from None
        if not judged:
            raise ReportError(f"the {check} verdict judges no cell")
        for cell, (state, figure) in sorted(judged.items()):
            lines.append(f"| {cell} | {check} | {state} | {figure} |")
    lines += [""] + log_section(run.logs / "compare_direct.log", r"^worst:|off-grid points", "direct comparison")
    lines += [""] + log_section(run.logs / "paths.log", r"^worst path|^past |^cells of |^equivalence of ", "paths")
    energy = pending_note(rows, f"own:path_energy:{run.corner}")
    if energy:
        lines += ["", f"Path energy against ngspice: {energy}."]
    return lines + [""] + signoff_lines(run, rows)


def signoff_lines(run, rows):
    report = read_json(SIGNOFF_REPORT, "signoff verdict")
    log = log_lines(run.logs / "signoff.log", r"^SIGNOFF ", "signoff")
    try:
        checks = report["checks"]
        lines = ["signoff's verdict, " + log[-1], "", "| check | state | items passed | open items |",
                 "|---|---|---|---|"]
        for name, check in checks.items():
            items = check["items"]
            passed = sum(item["status"] == "pass" for item in items)
            failing = [item["name"] for item in items if item["status"] != "pass"]
            shown = ", ".join(f"{item}, {pending_note(rows, 'items:' + name + ':' + item) or 'not on the list'}"
                              for item in failing) or "-"
            lines.append(f"| {name} | {check['status']} | {passed} of {len(items)} | {shown} |")
    except (KeyError, TypeError) as error:
        raise ReportError(f"{SIGNOFF_REPORT} is garbled: {error!r}") from None
    return lines


# probe and statistics

def probe_section(run):
    path = run.build / "probe.md"
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the probe section has no data")
    lines = path.read_text().splitlines()
    if lines and lines[0].startswith("# "):
        lines = lines[1:]
    if not any(line.startswith("|") for line in lines):
        raise ReportError(f"{path} holds no table")
    return [f"From `items probe` in {run.text()}.", ""] + [f"##{line}" if line.startswith("#") else line
                                                          for line in lines]


def statistics_section(run, path=statistics.STATISTICS):
    try:
        found = statistics.read(path)
    except statistics.StatisticsError as error:
        raise ReportError(str(error)) from None
    lines = [f"data/statistics.toml at commit {run.commit}: {statistics.STATEMENT}. The constants describe the "
             "difference of a pair of devices.", "",
             "| type | parameter | area constant | gradient constant |", "|---|---|---|---|"]
    units = {"threshold": ("mV um", "mV/um"), "mobility": ("% um", "%/um"), "length": ("nm um", "nm/um"),
             "width": ("nm um", "nm/um")}
    for kind in statistics.KINDS:
        for parameter in statistics.PARAMETERS:
            area, gradient = units[parameter]
            lines.append(f"| {kind} | {parameter} | {found[kind].area[parameter]:g} {area} | "
                         f"{found[kind].gradient[parameter]:g} {gradient} |")
    for kind in statistics.KINDS:
        lines += ["", f"{kind} correlation (threshold, mobility, length, width):", "", "| | " +
                  " | ".join(statistics.PARAMETERS) + " |", "|---" * 5 + "|"]
        for parameter, row in zip(statistics.PARAMETERS, found[kind].correlation):
            lines.append(f"| {parameter} | " + " | ".join(f"{value:.2f}" for value in row) + " |")
    return lines


# methods

def fits(run):
    """{method: {cell: content}} of the fits of the run."""
    found = {}
    for method in fit.METHODS:
        folder = run.build / run.corner / "fit" / method
        files = sorted(folder.glob("*.json"))
        if not files:
            raise ReportError(f"no {method} fits in {folder}")
        found[method] = {path.stem: json.loads(path.read_text()) for path in files}
    cells = set(found["brute"])
    for method, contents in found.items():
        if set(contents) != cells:
            raise ReportError(f"the {method} fits hold {sorted(contents)}, the brute fits {sorted(cells)}")
    return found


def row_class(key):
    """The energy class of a row, else its kind."""
    return methods.energy_class(key) or key[4].replace("_", " ")


ORDER = methods.CLASSES + ("delay", "transition", "enable delay", "enable transition", "disable delay",
                           "switching capacitance", "leakage")


def class_order(kind):
    return (ORDER.index(kind) if kind in ORDER else len(ORDER), kind)


def sigmas_of(fitted):
    return {method: {(cell, tuple(row["key"])): row["sigma"] for cell, content in contents.items()
                     for row in content["rows"]} for method, contents in fitted.items()}


def methods_section(run, output):
    fitted = fits(run)
    sigmas = sigmas_of(fitted)
    if set(sigmas["smos"]) != set(sigmas["brute"]) or set(sigmas["bpv"]) != set(sigmas["brute"]):
        raise ReportError("the fits of the three methods hold other rows")
    classes = {}
    for cell, key in sigmas["brute"]:
        classes.setdefault(row_class(key), []).append((cell, key))
    lines = [f"From `items fit` of each method and `items compare --against brute` in {run.text()}. Median sigma "
             "of each class (energy in fJ, delay and transition in ns, capacitance in pF, leakage in pW):", "",
             "| class | rows | brute | smos | bpv |", "|---|---|---|---|---|"]
    for kind in sorted(classes, key=class_order):
        members = classes[kind]
        medians = [float(np.median([sigmas[method][member] for member in members])) for method in fit.METHODS]
        lines.append(f"| {kind} | {len(members)} | " + " | ".join(f"{value:.4g}" for value in medians) + " |")
    lines += [""] + scatter_lines(run)
    lines += ["", "Class medians of each method over brute, with the worst row:", ""]
    lines += log_section(run.logs / "methods.log", r"own:methods", "method comparison")

    energy = [kind for kind in methods.CLASSES if kind in classes]
    drawn = [(kind, {method: [(sigmas["brute"][member], sigmas[method][member]) for member in classes[kind]]
                     for method in ("smos", "bpv")}) for kind in energy]
    limit = methods_limit()
    path = figures.method_ratios(drawn, limit, figure_path(output, "methods"), run.text())
    lines += [""] + image(path, f"smos and bpv over brute for every energy event, {run.text()}")
    lines += ["", "The sensitivity of each event's energy to each device parameter, from the bpv regression on the "
              "round-trip runs, times the parameter's per-device sigma from the statistics file:", ""]
    for cell, content in sorted(fitted["bpv"].items()):
        path = sensitivity_figure(cell, content, figure_path(output, f"sensitivity_{cell}"), run.text())
        lines += image(path, f"{cell}, {run.text()}") + [""]
    return lines + ["Sigma of every row:", ""] + sigma_table(fitted)


def scatter_lines(run):
    """The step ceiling that the scatter check of the brute run chose."""
    scatter = read_json(run.build / run.corner / "monte_carlo" / "brute" / "step_scatter.json", "step scatter")
    try:
        lines = [f"Step scatter over the first {scatter['draws']} draws (seed {scatter['seed']}), each longer ceiling "
                 f"against {scatter['ceilings'][0]}, limit {scatter['share']:.0%} of every row's sigma:", "",
                 "| ceiling | cell | rows past the limit | worst row | scatter over sigma |", "|---|---|---|---|---|"]
        for ceiling in scatter["ceilings"][1:]:
            for cell, entry in scatter["cells"].get(ceiling, {}).items():
                sigma = entry["worst_sigma"]
                share = f"{entry['worst_scatter'] / sigma:.1%}" if sigma > 0 else "no sigma"
                lines.append(f"| {ceiling} | {cell} | {entry['failing']} of {entry['rows']} | "
                             f"{sample.row_text(entry['worst_row'])} | {share} |")
        return lines + ["", f"Monte Carlo step ceiling: {scatter['chosen']}."]
    except (KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"the step-scatter file is garbled: {error!r}") from None


def methods_limit():
    try:
        return methods.limit()
    except methods.MethodsError as error:
        raise ReportError(str(error)) from None


def sensitivity_figure(cell, content, path, run_text):
    from items import draws, netlist

    try:
        cell_object = netlist.read_cell(cell)
        mismatch = statistics.read()
    except (netlist.NetlistError, kit.KitError, statistics.StatisticsError) as error:
        raise ReportError(f"{cell}: {error}") from None
    if content.get("devices") != [device.name for device in cell_object.devices]:
        raise ReportError(f"{cell}: the bpv fit names the devices {content.get('devices')}")
    spreads = np.concatenate([draws.sigma(device, mismatch) for device in cell_object.devices])
    names = [f"{device.name} {parameter}" for device in cell_object.devices for parameter in statistics.PARAMETERS]
    events = []
    values = []
    for row in content["rows"]:
        if row["key"][4] not in ENERGY_KINDS:
            continue
        events.append(sample.row_text(row["key"]))
        values.append(np.asarray(row["coefficients"], dtype=float) * spreads)
    if not events:
        raise ReportError(f"{cell}: the bpv fit holds no energy row")
    return figures.sensitivities(cell, events, names, np.array(values), path, run_text)


def sigma_table(fitted):
    lines = []
    for cell, content in sorted(fitted["brute"].items()):
        others = {method: {tuple(row["key"]): row["sigma"] for row in fitted[method][cell]["rows"]}
                  for method in ("smos", "bpv")}
        lines += [f"### {cell}", "",
                  f"{len(content['rows'])} rows, {content['rows'][0]['samples']} samples, seed {content['seed']} "
                  f"(bpv: the round-trip runs, seed {fitted['bpv'][cell]['seed']}), slew {content['slew']} ns, load "
                  f"{content['load']} pF, ceiling {content['ceiling']}.", "",
                  "| row | mean | sigma brute | sigma smos | sigma bpv |", "|---|---|---|---|---|"]
        for row in content["rows"]:
            key = tuple(row["key"])
            lines.append(f"| {sample.row_text(key)} | {row['mean']:.5g} | {row['sigma']:.4g} | "
                         f"{others['smos'][key]:.4g} | {others['bpv'][key]:.4g} |")
        lines.append("")
    return lines


# replay, sigma space, round trip, claims

def replay_section(run):
    lines = [f"From `items replay` of each method in {run.text()}.", ""]
    lines += log_section(run.logs / "replay.log", r"^replay of|: ratio |own:replay|^second simulation|"
                         r"finite differences ", "replay")
    lines += [""] + log_section(run.logs / "replay_smos.log", r"^replay of|: ratio |own:replay", "smos replay")
    lines += [""] + log_section(run.logs / "replay_bpv.log", r"^bpv sigma|own:replay|^second simulation",
                                "bpv replay")
    return lines


def sigma_space_section(run):
    lines = log_lines(run.logs / "sigma_space.log", r"^items check sigma-space|^(pass|FAIL|listed miss) "
                      r"own:sigma_space:", "sigma-space")
    missing = [name for name in sigma_space.CHECKS
               if not any(re.search(rf"own:sigma_space:\w+/{name}: ", line) for line in lines)]
    if missing:
        raise ReportError(f"{run.logs / 'sigma_space.log'} lacks the figures of {', '.join(missing)}")
    return [f"From `items check sigma-space --run {run.name}` in {run.text()}.", "", "```"] + lines + ["```"]


def claims_section(run):
    lines = log_lines(run.logs / "sigma_space.log", r"^claim ", "claims")
    for name, pattern in (("claim II-D", r"^claim II-D: "), ("claim II-A", r"^claim II-A paper")):
        if not any(re.search(pattern, line) for line in lines):
            raise ReportError(f"{run.logs / 'sigma_space.log'} lacks the figures of {name}")
    return [f"Statistical Modeling of Device Mismatch for Analog MOS Integrated Circuits, sections II-A and II-D, "
            f"recomputed by `items check sigma-space --run {run.name}` in {run.text()}.", "", "```"] + lines + ["```"]


def round_trip_section(run, rows, output):
    from items import bpv

    result = read_json(bpv.result_path(run.build, run.corner, run.name), "round trip")
    plan = read_json(bpv.plan_path(run.build, run.corner, run.name), "round-trip plan")
    try:
        lines = [f"From `items check round-trip --plan` and `items check round-trip --run {run.name}` in "
                 f"{run.text()}: {result['samples']} moment-matched samples with seed {result['seed']}, "
                 f"{result['rows']} row sigmas, expected errors from {plan['trials']} trials of the arrangement, "
                 f"condition number of the column-scaled Jacobian {result['condition']:.3g} (median over the "
                 f"trials {plan['condition']:.3g}).", "",
                 "| constant | injected | recovered | error | expected error | three expected errors | state |",
                 "|---|---|---|---|---|---|---|"]
        drawn = []
        for item in result["constants"]:
            if item["observable"]:
                state = "pass" if item["passed"] else (pending_note(rows, f"own:round_trip:{run.name}/"
                                                                        f"{item['name']}") or "FAIL")
                # a measured error past three expected errors says the expected error is too small
                apart = abs(item["error"]) / item["expected"] if item["expected"] > 0 else float("inf")
                if apart > bpv.DEVIATIONS:
                    state += f", {apart:.1f} expected errors off"
            else:
                state = (pending_note(rows, f"own:round_trip:{run.name}/{item['name']}/observable")
                         or "FAIL (not observable, and not on the list)") + ", not observable, not gated"
            lines.append(f"| {item['name']} | {item['injected']:.4g} | {item['recovered']:.4g} | "
                         f"{100 * item['error']:+.2f} % | {100 * item['expected']:.2f} % | "
                         f"{300 * item['expected']:.2f} % | {state} |")
            drawn.append((item["name"], item["recovered"] / item["injected"], item["expected"], item["observable"]))
        path = figures.round_trip(drawn, result["limit"], bpv.DEVIATIONS, figure_path(output, "round_trip"),
                                  run.text())
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ReportError(f"the round-trip result is garbled: {error!r}") from None
    return lines + [""] + image(path, f"Round-trip recovery, {run.text()}")


# planted faults

def faults_section(run, config=FAULTS):
    try:
        with open(config, "rb") as handle:
            entries = tomllib.load(handle).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"can't read {config}: {error}") from None
    if not entries:
        raise ReportError(f"{config} has no [[fault]] entry")
    report = read_json(SIGNOFF_REPORT, "planted faults")
    try:
        items = {item["name"]: item for item in report["checks"]["faults"]["items"]}
    except (KeyError, TypeError):
        raise ReportError(f"{SIGNOFF_REPORT} has no faults check") from None
    lines = [f"From signoff's faults check in {run.text()}: each patch is applied to a copy of the project, and "
             "the named check must catch it.", "", "| fault | patch | what it plants | caught by | state |",
             "|---|---|---|---|---|"]
    for entry in entries:
        name = entry.get("name")
        if name not in items:
            raise ReportError(f"signoff's report has no verdict for the fault {name}")
        planted = Path(entry["patch"])
        if not planted.is_file():
            raise ReportError(f"{planted} is missing")
        described = " ".join(planted.read_text().split("\n\n", 1)[0].splitlines()[1:])
        catcher = (f"`{entry['command'].split('-m ', 1)[-1]}` printing '{entry['says']}'" if "command" in entry
                   else f"signoff's {entry['fails']} check")
        lines.append(f"| {name} | {planted} | {described} | {catcher} | {items[name]['status']} |")
    return lines


# stage times and the pending list

def stage_section(rows, cpu_count, before=None, before_path=None):
    """before: the stage rows of an earlier run, printed beside these for comparison."""
    lines = [f"Measured on {cpu_count} cores."]
    if before is not None:
        lines.append(f"The before column is the run recorded in {before_path}.")
    lines.append("")
    if before is None:
        lines += ["| stage | status | seconds | budget on 2 cores (s) |", "|---|---|---|---|"]
    else:
        lines += ["| stage | status | seconds | before (s) | budget on 2 cores (s) |", "|---|---|---|---|---|"]
    earlier = {row["stage"]: row["seconds"] for row in before or []}
    total = 0.0
    for row in rows:
        budget = BUDGETS.get(row["stage"])
        status = "pass" if row["status"] == 0 else f"FAIL ({row['status']})"
        over = " over budget" if budget and row["seconds"] > budget else ""
        then = f" {earlier[row['stage']]:.1f} |" if row["stage"] in earlier else " - |"
        lines.append(f"| {row['stage']} | {status} | {row['seconds']:.1f} |{then if before is not None else ''}"
                     f" {budget or '-'}{over} |")
        total += row["seconds"]
    seconds = {row["stage"]: row["seconds"] for row in rows}
    for label, (members, budget) in GROUPS.items():
        if not any(member in seconds for member in members):
            continue
        spent = sum(seconds.get(member, 0.0) for member in members)
        over = " over budget" if spent > budget else ""
        ran_before = [earlier[member] for member in members if member in earlier]
        then = (f" {sum(ran_before):.1f} |" if ran_before else " - |") if before is not None else ""
        lines.append(f"| {label} | | {spent:.1f} |{then} {budget}{over} |")
    if before is None:
        lines.append(f"| all stages | | {total:.1f} | {WHOLE_BUDGET} |")
        return lines
    for row in before:
        if row["stage"] not in {item["stage"] for item in rows}:
            lines.append(f"| {row['stage']} | not run | - | {row['seconds']:.1f} | {BUDGETS.get(row['stage'], '-')} |")
    lines.append(f"| all stages | | {total:.1f} | {sum(earlier.values()):.1f} | {WHOLE_BUDGET} |")
    return lines


def pending_section(run, rows):
    if not rows:
        return [f"signoff/pending at commit {run.commit} holds no row."]
    lines = [f"signoff/pending at commit {run.commit}, {len(rows)} rows:", "", "| row | reason |", "|---|---|"]
    for row in rows:
        lines.append(f"| {row.key} | {row.reason.replace('|', '/')} |")
    return lines


# the report

def figure_path(output, name):
    output = Path(output)
    return output.with_name(f"{output.stem}_{name}.png")


def sections(run, rows, output, before=None, before_path=None):
    built = {
        "Library": lambda: library_section(run, rows),
        "Nominal accuracy": lambda: nominal_section(run, rows, output),
        "Instance parameters": lambda: probe_section(run),
        "Statistics file": lambda: statistics_section(run),
        "Methods": lambda: methods_section(run, output),
        "Replay": lambda: replay_section(run),
        "Sigma space": lambda: sigma_space_section(run),
        "Round trip": lambda: round_trip_section(run, rows, output),
        "Claims of the smos paper": lambda: claims_section(run),
        "Planted faults": lambda: faults_section(run),
        "Stage times": lambda: stage_section(run.stages, run.cores, before, before_path),
        "Pending list": lambda: pending_section(run, rows),
    }
    return [(title, built[title]()) for title in SECTIONS]


def write(build_dir=Path("build"), corner="typ", proof=False, output=None, before=None, pending_path=None):
    run = read_run(build_dir, corner, proof)
    output = Path(output or Path(build_dir) / "report.md")
    try:
        rows = pending.read(pending_path or pending.PENDING)
    except pending.PendingError as error:
        raise ReportError(str(error)) from None
    earlier = read_stages(before) if before is not None else None
    title = "ITEMS proof run" if proof else "ITEMS report"
    command = "items report --proof" if proof else "items report"
    lines = [f"# {title}", "", f"Generated by `{command}` from {build_dir}/ after {run.command}, run at commit "
             f"{run.commit}{' with uncommitted changes' if run.changed else ''} on {run.date} on {run.cores} cores, "
             f"{sum(row['seconds'] for row in run.stages):.1f} s in all. Every figure below names that run.", ""]
    for title, body in sections(run, rows, output, earlier, before):
        lines += [f"## {title}", ""] + body + [""]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    return output


def main(args):
    try:
        path = write(args.build, args.corner, getattr(args, "proof", False), getattr(args, "output", None),
                     args.before)
    except (ReportError, figures.FigureError, OSError, KeyError, ValueError, json.JSONDecodeError) as error:
        print(f"items report failed: {error}")
        return 1
    print(path.read_text())
    print(f"wrote {path}")
    return 0

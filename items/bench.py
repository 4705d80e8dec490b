import datetime
import os
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from items import characterise, measure, runner, sample

CONFIG = Path(__file__).resolve().parents[1] / "data" / "bench.toml"
KINDS = ("output", "hidden", "three_state")
QUANTITIES = ("delay", "transition", "energy", "capacitance")
# each quantity's bound is the larger of a share of the reference and a floor, in ns, fJ or pF; the pin
# capacitance is an integrated charge as the energy is, so its floor is the energy's 0.1 fJ over vdd squared at
# 1.2 V
BOUNDS = {"delay": (0.01, 0.0005), "transition": (0.01, 0.0005), "energy": (0.005, 0.1),
          "capacitance": (0.005, 0.00007)}
# the chosen setting keeps a quarter of every bound for the points and cells outside the subset
MARGIN = 0.75
# settings within this share of the baseline's iterations of the cheapest count as equally cheap, because the
# subset's iteration ratio differs from that of whole decks by up to 0.063 and the CPU time of an iteration
# differs between settings
EQUAL_COST = 0.10
# the reference must agree with its twin at a longer ceiling within this share of every bound
TWIN_SHARE = 0.1
CEILING = re.compile(r"\d+(?:\.\d+)?p")
USAGE = re.compile(r"^\s*Transient (iterations|analysis time)\s*=\s*(.*?)\s*$", re.MULTILINE)
NUMBER = re.compile(r"\d+(?:\.\d*)?(?:e[-+]?\d+)?", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    name: str
    options: str
    ceiling: str


@dataclass(frozen=True)
class Deck:
    cell: str
    kind: str
    slews: tuple
    loads: tuple
    # positions in the load grid, for a three-state cell whose loads move with its measured own capacitance
    positions: tuple = ()


@dataclass(frozen=True)
class Config:
    repeats: int
    baseline: str
    reference: Setting
    twin: Setting
    settings: tuple
    decks: tuple


# configuration

def setting(entry, where):
    if set(entry) != {"name", "options", "ceiling"}:
        raise BenchError(f"{where}: a setting needs exactly name, options and ceiling: {entry}")
    if not CEILING.fullmatch(str(entry["ceiling"])):
        raise BenchError(f"{where}: ceiling {entry['ceiling']!r} is not a time in ps such as 50p")
    return Setting(str(entry["name"]), str(entry["options"]), str(entry["ceiling"]))


def numbers(values, what, where):
    if not isinstance(values, list) or not values:
        raise BenchError(f"{where}: {what} must be a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise BenchError(f"{where}: {what} value {value!r} is not a positive number")
    return tuple(float(value) for value in values)


def read_config(path=CONFIG):
    try:
        with open(path, "rb") as handle:
            content = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    unknown = set(content) - {"repeats", "baseline", "reference", "twin", "setting", "deck"}
    if unknown:
        raise BenchError(f"{path}: unknown keys {', '.join(sorted(unknown))}")

    repeats = content.get("repeats")
    if isinstance(repeats, bool) or not isinstance(repeats, int) or repeats < 3 or repeats % 2 == 0:
        raise BenchError(f"{path}: repeats must be an odd count of at least 3, so that the median is one run")

    reference = setting({"name": "reference", **content.get("reference", {})}, f"{path} [reference]")
    twin = setting({"name": "twin", **content.get("twin", {})}, f"{path} [twin]")

    settings = tuple(setting(entry, f"{path} [[setting]]") for entry in content.get("setting", []))
    names = [item.name for item in settings]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: setting names repeat: {names}")
    if content.get("baseline") not in names:
        raise BenchError(f"{path}: the baseline {content.get('baseline')!r} is not one of the settings {names}")

    found = []
    for entry in content.get("deck", []):
        where = f"{path} [[deck]] {entry.get('cell')} {entry.get('kind')}"
        if not {"cell", "kind", "slews"} <= set(entry) <= {"cell", "kind", "slews", "loads", "load_positions"}:
            raise BenchError(f"{where}: a deck needs cell, kind, slews and, except a hidden one, loads or "
                             "load_positions")
        if entry["kind"] not in KINDS:
            raise BenchError(f"{where}: unknown kind {entry['kind']!r}")
        given = [name for name in ("loads", "load_positions") if name in entry]
        if len(given) != (entry["kind"] != "hidden"):
            raise BenchError(f"{where}: a hidden deck runs at the smallest load alone and gives no loads; "
                             "every other deck gives either loads or load_positions")
        loads = numbers(entry["loads"], "loads", where) if "loads" in entry else ()
        positions = tuple(entry.get("load_positions", ()))
        if "load_positions" in entry and (not positions or not all(
                isinstance(position, int) and not isinstance(position, bool) for position in positions)):
            raise BenchError(f"{where}: load_positions must be a list of whole numbers")
        found.append(Deck(entry["cell"], entry["kind"], numbers(entry["slews"], "slews", where), loads, positions))
    if not found:
        raise BenchError(f"{path}: no deck")
    return Config(repeats, content["baseline"], reference, twin, settings, tuple(found))


# grid points

def index_of(value, grid, what, where):
    found = [index for index, point in enumerate(grid) if abs(point - value) <= 1e-6 * point]
    if not found:
        raise BenchError(f"{where}: {what} {value} is not a point of the grid {grid}")
    return found[0]


def deck_points(deck, work):
    where = f"{deck.cell} {deck.kind}"
    if deck.positions:
        for position in deck.positions:
            if not -len(work.loads) <= position < len(work.loads):
                raise BenchError(f"{where}: load position {position} is outside the grid of {len(work.loads)} loads")
        columns = [position % len(work.loads) for position in deck.positions]
    else:
        columns = [index_of(load, work.loads, "load", where) for load in deck.loads or (work.loads[0],)]
    points = []
    for slew in deck.slews:
        i = index_of(slew, work.slews, "slew", where)
        for j in columns:
            points.append(((i, j), work.slews[i], work.loads[j]))
    return points


# scores

def bound(quantity, reference):
    share, floor = BOUNDS[quantity]
    return max(share * abs(reference), floor)


def score(quantity, value, reference):
    return abs(value - reference) / bound(quantity, reference)


def figures(deck, records, points):
    """{(cell, kind, slew, load, pin, side, step, output, quantity): value} of one deck's reduced records;
    points gives the (slew, load) of each grid label. The pin capacitance is taken where the library takes it,
    at the first point of the grid of output and three-state events."""
    found = {}
    for (i, j, pin, side, step), record in records.items():
        point = (deck.cell, deck.kind, *points[(i, j)], pin, side, step)
        if "energy" in record:
            found[(*point, "", "energy")] = record["energy"]
        if (i, j) == (0, 0) and deck.kind != "hidden" and "capacitance" in record:
            found[(*point, "", "capacitance")] = record["capacitance"]
        if step == "disable_timing":
            found[(*point, record["output"], "delay")] = record["delay"]
        for output, timing in record.get("outputs", {}).items():
            found[(*point, output, "delay")] = timing["delay"]
            found[(*point, output, "transition")] = timing["transition"]
    return found


def worst_scores(found, reference):
    """{quantity: (score, key)} of the largest error over the subset, each in units of its bound."""
    if set(found) != set(reference):
        absent = sorted(set(reference) - set(found), key=str)
        extra = sorted(set(found) - set(reference), key=str)
        raise BenchError(f"the run and the reference measure different figures (missing from the run: "
                         f"{absent[:3]}, missing from the reference: {extra[:3]})")
    worst = {}
    for key, value in found.items():
        quantity = key[-1]
        found_score = score(quantity, value, reference[key])
        if quantity not in worst or found_score > worst[quantity][0]:
            worst[quantity] = (found_score, key)
    if set(worst) != set(BOUNDS):
        raise BenchError(f"the subset measures no {', '.join(sorted(set(BOUNDS) - set(worst)))}")
    return worst


def usage(output, count, where):
    """(Newton iterations, analysis seconds) summed over the count transients of one deck's output."""
    totals = {"iterations": [], "analysis time": []}
    for name, text in USAGE.findall(output):
        number = NUMBER.fullmatch(text)
        if not number:
            raise BenchError(f"{where}: ngspice printed {name} as {text!r}")
        totals[name].append(float(number.group()))
    for name, values in totals.items():
        if len(values) != count:
            raise BenchError(f"{where}: ngspice printed the transient {name} {len(values)} times for "
                             f"{count} transients")
    return sum(totals["iterations"]), sum(totals["analysis time"])


def median(values):
    if len(values) % 2 == 0:
        raise BenchError(f"the median of {len(values)} runs is not one run")
    return statistics.median(values)


def largest_score(row):
    return max(score for score, _ in row["worst"].values())


def choose(rows):
    """Of the settings whose worst score in every quantity stays within MARGIN, those within EQUAL_COST of the
    fewest Newton iterations count as equally cheap, and the one with the smallest worst score among them is
    chosen; None if no setting stays within MARGIN. Iterations repeat exactly, and CPU time does not."""
    kept = [row for row in rows if largest_score(row) <= MARGIN]
    if not kept:
        return None
    cheapest = min(row["iteration_ratio"] for row in kept)
    equal = [row for row in kept if row["iteration_ratio"] <= cheapest + EQUAL_COST]
    return min(equal, key=lambda row: (largest_score(row), row["iteration_ratio"], row["name"]))["name"]


# runs

def prepare(cells, corner, build, jobs_n):
    failed = {}
    work = sample.prepared(cells, corner, Path(build), jobs_n, failed)
    if failed:
        raise BenchError("; ".join(f"{cell}: {message}" for cell, messages in failed.items()
                                   for message in messages))
    return work


def deck_jobs(work, deck, chosen, name, use):
    """The jobs of one deck entry, one for each input pin as items sample makes them, because a hidden energy can
    depend on which events share its transient."""
    points = deck_points(deck, work)
    pairs = work.pairs(deck.kind)
    if not pairs:
        raise BenchError(f"{deck.cell} has no {deck.kind} events")
    made = []
    for pin in work.inputs:
        group = [pair for pair in pairs if pair[0] == pin]
        if not group:
            continue
        job, layout = work.transient_job(deck.kind, step=chosen.ceiling, pairs=group, points=points,
                                         name=f"{name}.{pin}", options=chosen.options, usage=use)
        layout["values"] = {label: (slew, load) for label, slew, load in points}
        made.append((job, layout))
    return made


def reference_figures(config, work, build, jobs_n, chosen):
    made = [(deck, job, layout) for deck in config.decks
            for job, layout in deck_jobs(work[deck.cell], deck, chosen,
                                         f"bench.{chosen.name}.{deck.cell}.{deck.kind}", False)]
    values = runner.run_jobs([job for _, job, _ in made], jobs_n, build, chosen.name)
    found = {}
    for (deck, _, layout), result in zip(made, values):
        found.update(figures(deck, work[deck.cell].reduce(deck.kind, layout, result), layout["values"]))
    return found


def bench(config, corner="typ", build=Path("build"), jobs_n=None):
    cells = list(dict.fromkeys(deck.cell for deck in config.decks))
    work = prepare(cells, corner, build, jobs_n)
    reference = reference_figures(config, work, build, jobs_n, config.reference)
    twin = worst_scores(reference_figures(config, work, build, jobs_n, config.twin), reference)
    if max(score for score, _ in twin.values()) > TWIN_SHARE:
        raise BenchError(f"the reference does not agree with its twin ({config.twin.options}, "
                         f"{config.twin.ceiling}) within {TWIN_SHARE} of every bound: {describe(twin)}")

    # runs interleave the settings within each repeat
    made = []
    for repeat in range(config.repeats):
        for chosen in config.settings:
            for deck in config.decks:
                name = f"bench.{chosen.name}.r{repeat}.{deck.cell}.{deck.kind}"
                for job, layout in deck_jobs(work[deck.cell], deck, chosen, name, True):
                    made.append((repeat, chosen, deck, job, layout))
    runs = runner.run_fresh([job for *_, job, _ in made], jobs_n, build, "bench")

    measured = {}
    for (repeat, chosen, deck, job, layout), (values, output, seconds) in zip(made, runs):
        entry = measured.setdefault(chosen.name, {"figures": {}, "iterations": [0.0] * config.repeats,
                                                  "seconds": [0.0] * config.repeats})
        found = figures(deck, work[deck.cell].reduce(deck.kind, layout, values), layout["values"])
        for key, value in found.items():
            # the same deck must give the same figures in every repeat
            if key in entry["figures"] and entry["figures"][key] != value:
                raise BenchError(f"{job.name}: {key} is {value} in repeat {repeat} and {entry['figures'][key]} "
                                 "before")
            entry["figures"][key] = value
        iterations, analysis = usage(output, len(layout["names"]), job.name)
        if not seconds >= analysis > 0:
            raise BenchError(f"{job.name}: the process took {seconds:.3f} s of CPU time and its transients "
                             f"{analysis:.3f} s")
        entry["iterations"][repeat] += iterations
        entry["seconds"][repeat] += seconds
    rows = score_rows(config, measured, reference)
    return {"rows": rows, "twin": twin, "chosen": choose(rows), "current": current(config)}


def score_rows(config, measured, reference):
    """measured: {setting: {"figures", "iterations", "seconds"}}, the last two one total per repeat."""
    base = measured[config.baseline]
    rows = []
    for chosen in config.settings:
        entry = measured[chosen.name]
        # each repeat is divided by the baseline of the same repeat, which ran beside it
        ratios = [seconds / before for seconds, before in zip(entry["seconds"], base["seconds"])]
        iterations = [count / before for count, before in zip(entry["iterations"], base["iterations"])]
        rows.append({"name": chosen.name, "options": chosen.options, "ceiling": chosen.ceiling,
                     "worst": worst_scores(entry["figures"], reference),
                     "seconds": median(entry["seconds"]), "iterations": median(entry["iterations"]),
                     "cpu_ratio": median(ratios), "cpu_range": (min(ratios), max(ratios)),
                     "iteration_ratio": median(iterations)})
    return rows


def current(config):
    """The name of the setting that the nominal decks use, or None if it is not one of the candidates."""
    for chosen in config.settings:
        if (chosen.options, chosen.ceiling) == (measure.NOMINAL_OPTIONS, measure.MAX_STEP):
            return chosen.name
    return None


def describe(worst):
    return ", ".join(f"{quantity} {score:.2f} ({where(key)})" for quantity, (score, key) in sorted(worst.items()))


def where(key):
    cell, kind, slew, load, pin, side, step, output, _ = key
    when = " ".join(f"{name}={value}" for name, value in side) or "1"
    return f"{cell} {pin} {step}{' to ' + output if output else ''} when {when} at {slew:g} ns, {load:g} pF"


# report

def revision():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                               cwd=Path(__file__).resolve().parents[1])
    except OSError:
        return "unknown commit"
    return found.stdout.strip() if found.returncode == 0 and found.stdout.strip() else "unknown commit"


def report(config, result, corner, workers, source=CONFIG, commit=None):
    rows = result["rows"]
    lines = [
        f"# Solver settings, {corner}",
        "",
        f"Generated by `make bench` (items bench) at {commit or revision()} on "
        f"{datetime.date.today().isoformat()} with {workers} ngspice workers, from {label(source)}.",
        "",
        f"Each setting simulated the subset below {config.repeats} times, interleaved with the others. The "
        "scores are the largest error over the subset against the reference, in units of the bound: the larger "
        "of 1 % and 0.5 ps in delay and transition, of 0.5 % and 0.1 fJ in energy, and of 0.5 % and 0.07 fF in "
        "pin capacitance. Iterations are ngspice's Newton iterations of the transients (rusage traniter) and "
        "CPU time the user and system time of the ngspice processes, each summed over the subset. The ratios "
        f"to the `{config.baseline}` setting are taken within each repeat, and the table gives their median and "
        "the range of the CPU time ratio; the CPU seconds and iterations are medians of the repeats. Every "
        "setting and the reference run one input pin to a transient, as items sample does.",
        "",
        f"The reference is `{config.reference.options}` with a {config.reference.ceiling}s ceiling. Its twin, "
        f"`{config.twin.options}` with a {config.twin.ceiling}s ceiling, differs from it by at most "
        f"{max(score for score, _ in result['twin'].values()):.3f} of a bound.",
        "",
        "| deck | slews (ns) | loads (pF) |",
        "|---|---|---|",
    ]
    for deck in config.decks:
        loads = (", ".join(f"{load:g}" for load in deck.loads)
                 or ", ".join(f"position {position}" for position in deck.positions) or "smallest")
        lines.append(f"| {deck.cell} {deck.kind} | {', '.join(f'{slew:g}' for slew in deck.slews)} | {loads} |")
    lines += [
        "",
        "| setting | options | ceiling | delay | transition | energy | capacitance | iterations | CPU time "
        "| range | CPU s | iterations |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        worst = row["worst"]
        lines.append(f"| {row['name']} | `{row['options']}` | {row['ceiling']}s | "
                     + " | ".join(f"{worst[quantity][0]:.2f}" for quantity in QUANTITIES)
                     + f" | {row['iteration_ratio']:.3f} | {row['cpu_ratio']:.3f} | {row['cpu_range'][0]:.3f} to "
                     f"{row['cpu_range'][1]:.3f} | {row['seconds']:.1f} | {row['iterations']:.0f} |")
    lines.append("")
    chosen = result["chosen"]
    if chosen is None:
        lines.append(f"No setting keeps every worst score within {MARGIN}.")
    else:
        row = next(row for row in rows if row["name"] == chosen)
        lines.append(f"Of the settings whose worst scores all stay within {MARGIN}, those within "
                     f"{EQUAL_COST} of the fewest iterations count as equally cheap, and `{chosen}` has the "
                     f"smallest worst score among them, at {row['iteration_ratio']:.3f} of the iterations and "
                     f"{row['cpu_ratio']:.3f} of the CPU time of `{config.baseline}`. Its worst points are:")
        lines.append("")
        for quantity in QUANTITIES:
            score, key = row["worst"][quantity]
            lines.append(f"- {quantity} {score:.2f}: {where(key)}")
    lines.append("")
    if result["current"] is None:
        lines.append("The nominal decks use a setting that is not among the candidates "
                     f"(`{measure.NOMINAL_OPTIONS}`, {measure.MAX_STEP}s).")
    elif result["current"] != chosen:
        lines.append(f"The nominal decks use `{result['current']}`, not the chosen setting.")
    else:
        lines.append(f"The nominal decks use `{result['current']}`.")
    return "\n".join(lines) + "\n"


def label(path):
    path = Path(path).resolve()
    root = CONFIG.parents[1]
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def main(args):
    # the commit is read before the runs, so that work done meanwhile does not mark the result
    commit = revision()
    try:
        config = read_config(args.config or CONFIG)
        result = bench(config, args.corner, Path(args.build), args.jobs)
    except (BenchError, runner.SimulationError, characterise.CharacteriseError, measure.MeasureError) as error:
        print(f"items bench failed: {error}")
        return 1
    workers = args.jobs or len(os.sched_getaffinity(0))
    text = report(config, result, args.corner, workers, args.config or CONFIG, commit)
    output = Path(args.output or Path(args.build) / f"bench_{args.corner}.md")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text, end="")
    print(f"wrote {output}")
    return 0

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from items import characterise, decks, kit, liberty, logic, measure, netlist, runner, spec

CELL_ERRORS = (characterise.CharacteriseError, measure.MeasureError, netlist.NetlistError, decks.DeckError,
               logic.LogicError, liberty.LibertyError, kit.KitError)


MONTE_CARLO = Path(__file__).resolve().parents[1] / "data" / "monte_carlo.toml"
RUN_KEYS = {"cells", "corner", "samples", "seed"}


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class MonteCarloRun:
    name: str
    cells: tuple
    corner: str
    samples: int
    seed: int


def monte_carlo_run(name, path=MONTE_CARLO, limits=spec.LIMITS):
    """The cells, corner, sample count and seed of the ci run (path) or the proof run (the specification)."""
    if name == "proof":
        try:
            entry = spec.read(limits).get("proof")
        except spec.SpecError as error:
            raise RunError(str(error)) from None
        where = f"{limits} [proof]"
    elif name == "ci":
        try:
            with open(path, "rb") as handle:
                entry = tomllib.load(handle).get("ci")
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"can't read {path}: {error}") from None
        where = f"{path} [ci]"
    else:
        raise RunError(f"no Monte Carlo run {name!r}; the runs are ci and proof")
    if not isinstance(entry, dict):
        raise RunError(f"{where} is missing")
    keys = set(entry)
    if keys != RUN_KEYS:
        raise RunError(f"{where}: missing {sorted(RUN_KEYS - keys)}, extra {sorted(keys - RUN_KEYS)}")
    cells = entry["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise RunError(f"{where}: cells is not a list of cell names")
    if len(set(cells)) < len(cells):
        raise RunError(f"{where}: a cell is named twice")
    missing = [cell for cell in cells if not (decks.DECKS / f"{cell}.sp.j2").is_file()]
    if missing:
        raise RunError(f"{where}: no deck template for {', '.join(missing)}")
    try:
        kit.corner(entry["corner"])
    except kit.KitError as error:
        raise RunError(f"{where}: {error}") from None
    for key in ("samples", "seed"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < (2 if key == "samples" else 0):
            raise RunError(f"{where}: {key} = {value!r} is not a whole number of at least "
                           f"{2 if key == 'samples' else 0}")
    return MonteCarloRun(name, tuple(cells), entry["corner"], entry["samples"], entry["seed"])


def nominal_path(build, corner, cell):
    return Path(build) / corner / "nominal" / f"{cell}.json"


def keep_deck(build, corner, job):
    path = Path(build) / corner / "decks" / f"{job.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(job.deck)
    return path


def run_stage(jobs_by_cell, failed, jobs_n, build, label):
    """Runs one job list per cell; returns {cell: [values]} for the cells whose jobs all ran."""
    order = [(cell, index) for cell, jobs in jobs_by_cell.items() for index in range(len(jobs))]
    flat = [jobs_by_cell[cell][index] for cell, index in order]
    try:
        found = runner.run_jobs(flat, jobs_n=jobs_n, build=build, label=label)
    except runner.SimulationError as error:
        found = error.results
        if found is None:
            raise
        names = {job.name: cell for cell, job in zip((cell for cell, _ in order), flat)}
        for deck, reason in error.failures:
            cell = names.get(Path(deck).stem, None)
            failed.setdefault(cell or "?", []).append(f"{deck}: {reason}")
    values = {}
    for (cell, index), result in zip(order, found):
        values.setdefault(cell, [None] * len(jobs_by_cell[cell]))[index] = result
    return {cell: results for cell, results in values.items()
            if cell not in failed and all(result is not None for result in results)}


def transient_decks(job):
    """One deck for each kind and input pin, each stepping through every grid point of its kind."""
    made = []
    for kind in ("three_state", "output", "hidden"):
        pairs = job.pairs(kind)
        # a released output's hidden events run with the bus held at vss and again at vdd
        levels = (0, 1) if kind == "hidden" and job.three_state_outputs else (0,)
        for pin in job.inputs:
            own = [pair for pair in pairs if pair[0] == pin]
            if not own:
                continue
            for level in levels:
                name = f"{job.cell.name}.{job.corner.name}.{kind}{'_vdd' if level else ''}.{pin}"
                deck, layout = job.transient_job(kind, pairs=own, name=name, released_level=level)
                made.append((kind, deck, layout))
    return made


def prepared(cells, corner, build, jobs_n, failed):
    """Characterisations with their truth tables, leakage and, for a three-state cell, its released capacitance;
    a cell that fails is named in failed with its messages."""
    work = {}
    for cell in cells:
        try:
            work[cell] = characterise.Characterisation(cell, corner, build)
        except CELL_ERRORS as error:
            failed[cell] = [str(error)]

    dc_jobs = {cell: [job.dc_job("function"), job.dc_job("leakage")] for cell, job in work.items()}
    for jobs in dc_jobs.values():
        for job in jobs:
            keep_deck(build, corner, job)
    dc_values = run_stage(dc_jobs, failed, jobs_n, build, "dc")
    for cell, (function_values, leakage_values) in dc_values.items():
        try:
            work[cell].set_dc(function_values, leakage_values)
        except CELL_ERRORS as error:
            failed.setdefault(cell, []).append(str(error))

    # a three-state output's own capacitance sets its load index, so it is measured before the transients
    released_jobs = {}
    for cell, job in work.items():
        if cell in failed or job.table is None:
            continue
        made = job.released_job()
        if made:
            released_jobs[cell] = [made]
            keep_deck(build, corner, made)
    for cell, (values,) in run_stage(released_jobs, failed, jobs_n, build, "released").items():
        try:
            work[cell].set_released(values)
        except CELL_ERRORS as error:
            failed.setdefault(cell, []).append(str(error))
    return work


def sample(cells, corner, build=Path("build"), jobs_n=None):
    build = Path(build)
    failed = {}
    work = prepared(cells, corner, build, jobs_n, failed)

    transient_jobs = {}
    layouts = {}
    for cell, job in work.items():
        if cell in failed or job.table is None:
            continue
        try:
            made = transient_decks(job)
        except CELL_ERRORS as error:
            failed.setdefault(cell, []).append(str(error))
            continue
        transient_jobs[cell] = [deck for _, deck, _ in made]
        layouts[cell] = [(kind, layout) for kind, _, layout in made]
        for deck in transient_jobs[cell]:
            keep_deck(build, corner, deck)
    transient_values = run_stage(transient_jobs, failed, jobs_n, build, "transient")

    written = []
    for cell, results in transient_values.items():
        records = {"three_state": {}, "output": {}, "hidden": {}, "hidden_vdd": {}}
        try:
            for (kind, layout), values, deck in zip(layouts[cell], results, transient_jobs[cell]):
                target = "hidden_vdd" if kind == "hidden" and layout["released_level"] else kind
                try:
                    records[target].update(work[cell].reduce(kind, layout, values))
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"{error} (deck {build / corner / 'decks' / (deck.name + '.sp')})")
            if records["hidden_vdd"]:
                records["hidden"] = characterise.combine_held(records["hidden"], records["hidden_vdd"])
            data = work[cell].result(records["output"], records["hidden"], records["three_state"])
        except CELL_ERRORS as error:
            failed.setdefault(cell, []).append(str(error))
            continue
        path = nominal_path(build, corner, cell)
        characterise.write(data, path)
        written.append((path, data["hidden_peak"], data["held_spread"]))
    return written, failed


# monte carlo

METHOD = "brute"
# the first of these is the nominal ceiling, and the step-scatter check tries the others on the first draws
CEILINGS = (measure.MAX_STEP, "200p", "400p")
SCATTER_DRAWS = 20
SCATTER_SHARE = 0.10


def row_text(key):
    pin, related_pin, when, edge, kind = key
    arc = f"{related_pin}->{pin}" if related_pin else pin
    return " ".join(part for part in (arc, edge, kind) if part) + f" when {when or '1'}"


def monte_carlo_path(build, corner, method, cell):
    return Path(build) / corner / "monte_carlo" / method / f"{cell}.json"


def scatter_path(build, corner, method):
    return Path(build) / corner / "monte_carlo" / method / "step_scatter.json"


def monte_carlo_jobs(work, samples, step, tag):
    """Two decks per sample, one with every event of the cell at the sigma point and one with the leakage of every
    input vector; the layouts are the same for all."""
    jobs = []
    layouts = None
    try:
        for number, offsets in enumerate(samples):
            work.offsets = offsets
            name = f"{work.cell.name}.{work.corner.name}.mc.{tag}.{number}"
            job, layouts = work.monte_carlo_job(name, step)
            jobs += [job, work.dc_job("leakage", f"{name}.leakage")]
    finally:
        work.offsets = {}
    return jobs, layouts


def sample_rows(work, layouts, results):
    """The rows of each sample, {(pin, related_pin, when, edge, kind): value}, from its two decks."""
    if len(results) % 2:
        raise characterise.CharacteriseError(f"{work.cell.name}: {len(results)} Monte Carlo results, not two a sample")
    found = []
    for number in range(0, len(results), 2):
        rows = characterise.monte_carlo_rows(work.reduce_monte_carlo(layouts, results[number]))
        rows.update(work.leakage_rows(results[number + 1]))
        found.append(rows)
    return found


def figures(work, layouts, results):
    """{(pin, related_pin, when, edge, kind): [value per sample]} over the runs of one cell."""
    columns = {}
    for number, rows in enumerate(sample_rows(work, layouts, results)):
        if number and set(rows) != set(columns):
            raise characterise.CharacteriseError(f"{work.cell.name}: Monte Carlo run {number} gives other rows")
        for key, value in rows.items():
            columns.setdefault(key, []).append(value)
    return columns


def step_scatter(reference, candidate, share=SCATTER_SHARE):
    """Rows of one cell, each a list over the same draws at the nominal ceiling (reference) and at a longer one.

    Returns {row: (scatter, sigma)} and the rows whose scatter of the differences exceeds share of their sigma at
    the nominal ceiling, because a step error that differs from draw to draw adds to the sigma."""
    if set(reference) != set(candidate):
        raise characterise.CharacteriseError("the step-scatter runs hold other rows than the nominal ones")
    found = {}
    failing = []
    for key, values in reference.items():
        other = candidate[key]
        if len(values) != len(other) or len(values) < 2:
            raise characterise.CharacteriseError(f"{key}: {len(values)} and {len(other)} draws, not two equal sets")
        differences = [b - a for a, b in zip(values, other)]
        scatter = sample_sigma(differences)
        sigma = sample_sigma(values)
        found[key] = (scatter, sigma)
        if not scatter <= share * sigma:
            failing.append(key)
    return found, failing


def worst_row(found):
    """The row of {row: (scatter, sigma)} whose scatter is the largest share of its sigma."""
    return max(found.items(), key=lambda item: item[1][0] / item[1][1] if item[1][1] > 0 else math.inf)


def sample_sigma(values):
    if len(values) < 2:
        raise characterise.CharacteriseError(f"a sigma needs two samples, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def choose_ceiling(passed, ceilings=CEILINGS):
    """The longest ceiling that passes for every cell; the nominal one needs no check."""
    chosen = ceilings[0]
    for ceiling in ceilings[1:]:
        if passed.get(ceiling):
            chosen = ceiling
        else:
            break
    return chosen


def method_offsets(method, cell, mismatch, samples, seed, build):
    """The offsets of every sample of a cell by the method's generator."""
    from items import draws, geometry, sigma_space

    if method == "brute":
        return draws.brute(cell, mismatch, samples, seed)
    if method == "smos":
        return sigma_space.smos(cell, mismatch, geometry.positions(cell.name, build), samples, seed)
    if method == "round_trip":
        from items import bpv
        try:
            factors = bpv.read_round_trip().factors
        except bpv.BpvError as error:
            raise draws.DrawError(str(error)) from None
        return draws.round_trip(cell, mismatch, factors, samples, seed)
    raise characterise.CharacteriseError(f"no Monte Carlo generator for method {method!r}")


def monte_carlo(cells, corner, samples, seed, run, build=Path("build"), jobs_n=None, ceiling=None, folder=None,
                method=METHOD):
    """Samples of every cell at the sigma point by the method's generator, written to
    build/CORNER/monte_carlo/FOLDER/CELL.json (FOLDER is the method unless given).

    Without a ceiling the step-scatter check chooses it; smos and a replay pass the ceiling of the brute run."""
    from items import draws, geometry, sigma_space, statistics

    build = Path(build)
    folder = folder or method
    failed = {}
    mismatch = statistics.read()
    work = prepared(cells, corner, build, jobs_n, failed)
    offsets = {}
    for cell, job in work.items():
        if cell in failed or job.table is None:
            continue
        try:
            offsets[cell] = method_offsets(method, job.cell, mismatch, samples, seed, build)
        except (draws.DrawError, sigma_space.SigmaSpaceError, geometry.GeometryError,
                characterise.CharacteriseError) as error:
            failed.setdefault(cell, []).append(str(error))
    scatter_count = min(SCATTER_DRAWS, samples)
    if ceiling is None:
        ceiling, summary = choose_by_scatter(work, offsets, failed, scatter_count, seed, build, jobs_n, method)
        characterise.write(summary, scatter_path(build, corner, folder))
    else:
        summary = {"chosen": ceiling}

    # every draw at the chosen ceiling, and the zero-offset deck
    batch = {}
    layouts = {}
    for cell in offsets:
        if cell in failed:
            continue
        jobs_of, layouts[cell] = monte_carlo_jobs(work[cell], offsets[cell], ceiling, f"{method}.{seed}.{ceiling}")
        zero_jobs, _ = monte_carlo_jobs(work[cell], [draws.zero(work[cell].cell)], ceiling, f"zero.{ceiling}")
        batch[cell] = jobs_of + zero_jobs
    written = []
    for cell, results in run_stage(batch, failed, jobs_n, build, f"monte carlo {ceiling}").items():
        try:
            found = figures(work[cell], layouts[cell], results)
        except CELL_ERRORS as error:
            failed.setdefault(cell, []).append(str(error))
            continue
        i, j, slew, load = work[cell].sigma_point()
        content = {
            "cell": cell, "corner": corner, "method": method, "run": run, "seed": seed, "samples": samples,
            "ceiling": ceiling, "sigma_point": {"i": i, "j": j, "slew": slew, "load": load},
            "devices": [device.name for device in work[cell].cell.devices], "parameters": list(draws.OFFSETS.values()),
            # the offsets of every sample, device by device in the order of parameters, in V, a fraction, m and m
            "offsets": [[drawn[device.name][key] for device in work[cell].cell.devices
                         for key in draws.OFFSETS.values()] for drawn in offsets[cell]],
            "rows": [{"key": list(key), "values": values[:-1], "zero": values[-1]}
                     for key, values in sorted(found.items())],
        }
        path = monte_carlo_path(build, corner, folder, cell)
        characterise.write(content, path)
        written.append(path)
    return written, failed, summary


def choose_by_scatter(work, offsets, failed, scatter_count, seed, build, jobs_n, method=METHOD):
    """The longest ceiling whose step scatter over the first draws passes, and the figures of every candidate."""
    columns = {}
    for ceiling in CEILINGS:
        batch = {}
        layouts = {}
        for cell in offsets:
            batch[cell], layouts[cell] = monte_carlo_jobs(work[cell], offsets[cell][:scatter_count], ceiling,
                                                          f"{method}.{seed}.{ceiling}")
        for cell, results in run_stage(batch, failed, jobs_n, build, f"step scatter {ceiling}").items():
            try:
                columns[(cell, ceiling)] = figures(work[cell], layouts[cell], results)
            except CELL_ERRORS as error:
                failed.setdefault(cell, []).append(str(error))
    report = {}
    passed = {}
    for ceiling in CEILINGS[1:]:
        ok = True
        for cell in offsets:
            if cell in failed:
                continue
            found, failing = step_scatter(columns[(cell, CEILINGS[0])], columns[(cell, ceiling)])
            key, (scatter, sigma) = worst_row(found)
            report.setdefault(ceiling, {})[cell] = {
                "rows": len(found), "failing": len(failing), "worst_row": list(key),
                "worst_scatter": scatter, "worst_sigma": sigma}
            ok = ok and not failing
        passed[ceiling] = ok
    ceiling = choose_ceiling(passed)
    summary = {"ceilings": list(CEILINGS), "chosen": ceiling, "draws": scatter_count, "share": SCATTER_SHARE,
               "seed": seed, "passed": passed, "cells": report}
    return ceiling, summary


def monte_carlo_main(args):
    run = args.run or "adhoc"
    if args.run:
        try:
            planned = monte_carlo_run(args.run)
        except RunError as error:
            print(f"items sample: {error}")
            return 2
        cells = args.cells or list(planned.cells)
        samples, seed = planned.samples, planned.seed
        if getattr(args, "method", None) == "round_trip":
            # the round trip draws its own samples with its own seed
            from items import bpv
            try:
                round_trip = bpv.read_round_trip()
            except bpv.BpvError as error:
                print(f"items sample: {error}")
                return 2
            samples, seed = round_trip.samples, round_trip.seed
        samples = args.n if args.n is not None else samples
        seed = args.seed if args.seed is not None else seed
        if args.corner != planned.corner:
            print(f"items sample: the {args.run} run is at {planned.corner}, not {args.corner}")
            return 2
    else:
        cells, samples, seed = args.cells, args.n, args.seed
    if not cells or samples is None or seed is None:
        print("items sample: a Monte Carlo run needs --cells, --n and --seed, or --run")
        return 2
    if samples < 2 or seed < 0:
        print(f"items sample: --n {samples} and --seed {seed} must be at least 2 and 0")
        return 2
    from items import draws, statistics
    method = getattr(args, "method", None) or METHOD
    ceiling = None
    try:
        if method != METHOD:
            # the other generators run at the ceiling that the scatter check chose for brute
            ceiling = brute_ceiling(args.build, args.corner)
        written, failed, summary = monte_carlo(cells, args.corner, samples, seed, run, Path(args.build), args.jobs,
                                               ceiling=ceiling, method=method)
    except (statistics.StatisticsError, draws.DrawError, runner.SimulationError, RunError) as error:
        print(f"items sample failed: {error}")
        return 1
    if ceiling is not None:
        print(f"{method} at the Monte Carlo step ceiling of the brute run: {ceiling}")
        for path in written:
            print(f"wrote {path}")
        return failures(failed, cells)
    for ceiling in CEILINGS[1:]:
        state = "passes" if summary["passed"].get(ceiling) else "fails"
        print(f"step scatter at {ceiling} against {CEILINGS[0]} over {summary['draws']} draws {state}:")
        for cell, entry in summary["cells"].get(ceiling, {}).items():
            sigma = entry["worst_sigma"]
            share = entry["worst_scatter"] / sigma if sigma > 0 else math.inf
            print(f"  {cell}: {entry['failing']} of {entry['rows']} rows past {SCATTER_SHARE:.0%} of their sigma; "
                  f"worst {row_text(entry['worst_row'])} at {share:.1%}")
    print(f"Monte Carlo step ceiling: {summary['chosen']}")
    for path in written:
        print(f"wrote {path}")
    return failures(failed, cells)


def brute_ceiling(build, corner):
    path = scatter_path(build, corner, METHOD)
    try:
        return json.loads(path.read_text())["chosen"]
    except FileNotFoundError:
        raise RunError(f"{path} is missing; run `items sample --run ci` for brute first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path} is garbled: {error!r}") from None


def failures(failed, cells):
    for cell, messages in failed.items():
        for message in messages:
            print(f"FAIL {cell}: {message}")
    if failed:
        print(f"items sample failed for {len(failed)} of {len(cells)} cells")
        return 1
    return 0


def main(args):
    if args.n is not None or args.seed is not None or getattr(args, "run", None):
        return monte_carlo_main(args)
    cells = args.cells
    if not cells:
        print("no cells given")
        return 2
    written, failed = sample(cells, args.corner, Path(args.build), args.jobs)
    for path, peak, spread in written:
        print(f"wrote {path}")
        if peak:
            print(f"  largest output move in a hidden event: {peak['volts'] * 1e3:.1f} mV on {peak['pin']} "
                  f"{peak['edge']} when {peak['when']} at {peak['slew']} ns, {peak['load']} pF")
        if spread:
            print(f"  largest change of a hidden energy from a bus held at vss to one at vdd: {spread['fj']:+.3f} fJ "
                  f"on {spread['pin']} {spread['edge']} when {spread['when']} at {spread['slew']} ns "
                  "(the table holds the mean)")
    return failures(failed, cells)

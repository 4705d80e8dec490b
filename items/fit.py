import csv
import json
import math
from pathlib import Path

from items import characterise, sample

METHODS = ("brute", "smos", "bpv")
BUILT = ("brute", "smos", "bpv")
# the method whose runs a method fits
RUNS = {"brute": "brute", "smos": "smos", "bpv": "round_trip"}
COLUMNS = ("cell", "pin", "related_pin", "when", "edge", "kind", "slew_ns", "load_pf", "mean", "sigma_brute",
           "sigma_smos", "sigma_bpv", "samples", "seed", "run")
TIMING = {"delay": "cell_{edge}", "transition": "{edge}_transition", "output_energy": "{edge}_energy"}
# the library merges these over side states, so a row's own nominal value is not kept
MERGED = ("enable_delay", "enable_transition", "disable_delay")


class FitError(RuntimeError):
    pass


def fit_path(build, corner, method, cell):
    return Path(build) / corner / "fit" / method / f"{cell}.json"


def sigma_csv_path(library, cell):
    library = Path(library)
    return library.with_name(library.stem) / f"{cell}.csv"


def find(entries, label, **wanted):
    found = [entry for entry in entries if all(entry.get(key) == value for key, value in wanted.items())]
    if len(found) != 1:
        raise FitError(f"{label}: {len(found)} entries of the nominal measurement match {wanted}")
    return found[0]


def nominal_value(data, key, i, j):
    """The nominal table value of a Monte Carlo row at grid point (i, j), or None where the library merges the
    side states of the row's event."""
    pin, related_pin, when, edge, kind = key
    label = f"{data['cell']} {' '.join(key)}"
    if kind in MERGED:
        return None
    if kind in TIMING:
        arc = find(data["arcs"], label, pin=pin, related_pin=related_pin, when=when, timing_type="combinational")
        return arc[TIMING[kind].format(edge=edge)][i][j]
    if kind == "hidden_energy":
        return find(data["hidden"], label, pin=pin, when=when)[f"{edge}_energy"][i]
    if kind in ("enable_energy", "disable_energy"):
        return find(data["three_state_power"], label, pin=pin, when=when)[f"{edge}_energy"][i]
    if kind == "leakage":
        if pin or related_pin or edge:
            raise FitError(f"{label}: a leakage row names a pin or an edge")
        return find(data["leakage"], label, when=when)["value"]
    if kind == "switching_capacitance":
        try:
            return data["switching_capacitance"][pin][edge]
        except KeyError:
            raise FitError(f"{label}: no nominal switching capacitance") from None
    raise FitError(f"{label}: unknown kind {kind!r}")


def fit_samples(monte_carlo, nominal):
    """Rows of one cell: the mean is the nominal value plus the shift of the Monte Carlo mean from the zero-offset
    deck, and the sigma the sample sigma."""
    if monte_carlo["cell"] != nominal["cell"] or monte_carlo["corner"] != nominal["corner"]:
        raise FitError(f"{monte_carlo['cell']} at {monte_carlo['corner']} is fitted against the nominal "
                       f"measurement of {nominal['cell']} at {nominal['corner']}")
    point = monte_carlo["sigma_point"]
    if nominal["slews"][point["i"]] != point["slew"] or nominal["loads"][point["j"]] != point["load"]:
        raise FitError(f"{monte_carlo['cell']}: the sigma point {point['slew']} ns, {point['load']} pF is not at "
                       f"({point['i']}, {point['j']}) of the nominal grid; run items sample again")
    rows = []
    for row in monte_carlo["rows"]:
        key = tuple(row["key"])
        values = row["values"]
        if len(values) != monte_carlo["samples"] or not all(math.isfinite(value) for value in values):
            raise FitError(f"{monte_carlo['cell']} {' '.join(key)}: {len(values)} finite samples of "
                           f"{monte_carlo['samples']}")
        shift = sum(values) / len(values) - row["zero"]
        base = nominal_value(nominal, key, point["i"], point["j"])
        rows.append({
            "key": list(key), "mean": (row["zero"] if base is None else base) + shift, "shift": shift,
            "sigma": sample.sample_sigma(values), "samples": len(values),
        })
    if not rows:
        raise FitError(f"{monte_carlo['cell']}: no Monte Carlo rows")
    return rows


def fit(cells, corner, method, build, run=None):
    if method not in BUILT:
        raise FitError(f"items fit --method {method} is not built yet")
    build = Path(build)
    if method == "bpv":
        return fit_bpv(cells, corner, build, run)
    written = []
    for cell in cells:
        source = sample.monte_carlo_path(build, corner, method, cell)
        if not source.is_file():
            raise FitError(f"{source} is missing; run `items sample --run ci` (or --cells {cell} --n N --seed S) first")
        nominal_file = sample.nominal_path(build, corner, cell)
        if not nominal_file.is_file():
            raise FitError(f"{nominal_file} is missing; run `items sample --cells {cell}` first")
        try:
            monte_carlo = json.loads(source.read_text())
            nominal = json.loads(nominal_file.read_text())
            rows = fit_samples(monte_carlo, nominal)
        except (ValueError, KeyError, TypeError, IndexError, characterise.CharacteriseError) as error:
            raise FitError(f"{source} or {nominal_file} is garbled: {error!r}") from None
        point = monte_carlo["sigma_point"]
        content = {"cell": cell, "corner": corner, "method": method, "run": monte_carlo["run"],
                   "seed": monte_carlo["seed"], "ceiling": monte_carlo["ceiling"],
                   "slew": point["slew"], "load": point["load"], "rows": rows}
        path = fit_path(build, corner, method, cell)
        characterise.write(content, path)
        written.append((path, content))
    return written


def fit_bpv(cells, corner, build, run):
    """The forward step of bpv: sensitivities fitted on the round-trip runs, propagated with the statistics file."""
    from items import bpv, kit, netlist, statistics

    if run is None:
        raise FitError("items fit --method bpv needs --run, whose round-trip runs it fits")
    try:
        mismatch = statistics.read()
        found = bpv.forward_fit([netlist.read_cell(cell) for cell in cells], corner, build, run, mismatch)
    except (bpv.BpvError, statistics.StatisticsError, netlist.NetlistError, kit.KitError) as error:
        raise FitError(str(error)) from None
    written = []
    for cell, content in found.items():
        path = fit_path(build, corner, "bpv", cell)
        characterise.write(content, path)
        written.append((path, content))
    return written


def fitted_cells(build, corner):
    folder = Path(build) / corner / "fit" / BUILT[0]
    return sorted(path.stem for path in folder.glob("*.json")) if folder.is_dir() else []


def write_sigma_csv(fits, path, command):
    """fits: {method: content} of one cell; the column of a method without a fit stays empty."""
    brute = fits.get("brute")
    if brute is None:
        raise FitError(f"{path.stem}: no brute fit, which every row needs")
    keys = [tuple(row["key"]) for row in brute["rows"]]
    sigmas = {}
    for method, content in fits.items():
        # bpv is fitted on the round-trip runs, which have a seed of their own
        if content["run"] != brute["run"] or (method != "bpv" and content["seed"] != brute["seed"]):
            raise FitError(f"{path.stem}: the {method} fit is of run {content['run']} with seed {content['seed']}, "
                           f"the brute fit of run {brute['run']} with seed {brute['seed']}")
        found = {tuple(row["key"]): row["sigma"] for row in content["rows"]}
        if set(found) != set(keys):
            raise FitError(f"{path.stem}: the {method} fit holds other rows than the brute fit")
        sigmas[method] = found
    missing = [method for method in METHODS if method not in fits]
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        handle.write(f"# generated by {command} from build/{brute['corner']}/fit/\n")
        if missing:
            state = {method: "not built yet" if method not in BUILT else "not fitted for this cell"
                     for method in missing}
            handle.write(f"# {' and '.join(f'sigma_{method} is empty: {method} is {state[method]}' for method in missing)}"
                         "\n")
        if "bpv" in fits:
            handle.write(f"# sigma_bpv propagates sensitivities fitted on the round-trip runs (seed {fits['bpv']['seed']}) "
                         "with the constants of data/statistics.toml\n")
        handle.write("# energy in fJ, delay and transition in ns, capacitance in pF, leakage in pW; mean is the nominal table value "
                     "plus the shift of the Monte Carlo mean from a zero-offset deck, and the Monte Carlo mean itself "
                     "for enable and disable timing, whose tables merge the side states\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in brute["rows"]:
            pin, related_pin, when, edge, kind = row["key"]
            key = tuple(row["key"])
            other = [f"{sigmas[method][key]:.6g}" if method in sigmas else "" for method in ("smos", "bpv")]
            # leakage is a DC figure of an input vector, with no slew or load
            point = ["", ""] if kind == "leakage" else [f"{brute['slew']:.6g}", f"{brute['load']:.6g}"]
            writer.writerow([brute["cell"], pin, related_pin, when, edge, kind, *point, f"{row['mean']:.6g}",
                             f"{row['sigma']:.6g}", *other,
                             row["samples"], brute["seed"], brute["run"]])
    temporary.replace(path)
    return path


def main(args):
    if getattr(args, "run", None) and not args.cells:
        try:
            args.cells = list(sample.monte_carlo_run(args.run).cells)
        except sample.RunError as error:
            print(f"items fit failed: {error}")
            return 1
    cells = args.cells or [path.stem for path in
                           sorted((Path(args.build) / args.corner / "monte_carlo" / RUNS[args.method]).glob("*.json"))
                           if path.stem != "step_scatter"]
    if not cells:
        print(f"no Monte Carlo samples of method {args.method}; run `items sample --run ci` first")
        return 1
    try:
        written = fit(cells, args.corner, args.method, args.build, getattr(args, "run", None))
    except FitError as error:
        print(f"items fit failed: {error}")
        return 1
    for path, content in written:
        rows = content["rows"]
        print(f"wrote {path}: {len(rows)} rows, {rows[0]['samples']} samples, seed {content['seed']}, "
              f"run {content['run']}, ceiling {content['ceiling']}")
    return 0

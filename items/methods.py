import csv
import math
from pathlib import Path

import numpy as np

from items import fit, pending, sample, spec

# the energy classes of the specification, by the kind and edge of a sigma row
CLASSES = ("output rise", "output fall", "hidden rise", "hidden fall", "three-state enable", "three-state disable")
KINDS = {"output_energy": "output", "hidden_energy": "hidden"}


class MethodsError(RuntimeError):
    pass


def limit(path=spec.LIMITS):
    try:
        return spec.number("methods", "relative", path)
    except spec.SpecError as error:
        raise MethodsError(str(error)) from None


def energy_class(key):
    """The arc class of an energy row, or None for a row of another quantity."""
    _, _, _, edge, kind = key
    if kind in KINDS:
        return f"{KINDS[kind]} {edge}"
    if kind == "enable_energy":
        return "three-state enable"
    if kind == "disable_energy":
        return "three-state disable"
    return None


def ratios(brute, other):
    """{cell: {row: sigma}} of brute and of another method; returns {class: [(ratio, cell, row)]}."""
    found = {name: [] for name in CLASSES}
    if set(brute) != set(other):
        raise MethodsError(f"the fits hold other cells: {sorted(set(brute) ^ set(other))}")
    for cell, rows in brute.items():
        if set(rows) != set(other[cell]):
            raise MethodsError(f"{cell}: the fits hold other rows")
        for key, sigma in rows.items():
            kind = energy_class(key)
            if kind is None:
                continue
            if not sigma > 0 or not other[cell][key] > 0:
                raise MethodsError(f"{cell} {sample.row_text(key)}: sigma {sigma} by brute, {other[cell][key]} by "
                                   "the other method")
            found[kind].append((other[cell][key] / sigma, cell, key))
    return found


def judge(found, relative):
    """{class: (median ratio, worst (ratio, cell, row), rows, passes)}; a class without rows fails, because
    nothing was compared."""
    result = {}
    for kind in CLASSES:
        members = found.get(kind, [])
        if not members:
            result[kind] = (None, None, 0, False)
            continue
        median = float(np.median([ratio for ratio, _, _ in members]))
        worst = max(members, key=lambda item: abs(math.log(item[0])))
        result[kind] = (median, worst, len(members), abs(median - 1) <= relative)
    return result


def slug(kind):
    return kind.replace(" ", "_").replace("-", "_")


def draw(found, method, hist_dir):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hist_dir.mkdir(parents=True, exist_ok=True)
    for kind, members in found.items():
        target = hist_dir / f"methods_{method}_{slug(kind)}.png"
        target.unlink(missing_ok=True)
        if not members:
            continue
        figure, axes = plt.subplots(figsize=(6, 4))
        axes.hist([ratio for ratio, _, _ in members], bins=min(40, max(5, len(members) // 4)))
        axes.set_title(f"{kind}: {method} sigma over brute sigma, {len(members)} rows")
        axes.set_xlabel(f"sigma {method} / sigma brute")
        axes.set_ylabel("rows")
        figure.tight_layout()
        figure.savefig(target, dpi=100)
        plt.close(figure)


def read_sigma_csv(path):
    """{row: {method: sigma}} of a sigma CSV; a missing or extra column, or a sigma that is not a number, fails."""
    path = Path(path)
    if not path.is_file():
        raise MethodsError(f"{path} is missing; run `items lib` after the fits")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != fit.COLUMNS:
        raise MethodsError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(fit.COLUMNS)}")
    found = {}
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise MethodsError(f"{path}:{number}: the row does not have one value a column")
        key = (row["pin"], row["related_pin"], row["when"], row["edge"], row["kind"])
        found[key] = {}
        for method in fit.METHODS:
            text = row[f"sigma_{method}"]
            if text == "":
                continue
            try:
                found[key][method] = float(text)
            except ValueError:
                raise MethodsError(f"{path}:{number}: sigma_{method} {text!r} is not a number") from None
    if not found:
        raise MethodsError(f"{path} holds no row")
    return found


def sigmas(library, cells, method):
    """{cell: {row: sigma}} of one method from the sigma CSV files beside the library."""
    found = {}
    for cell in cells:
        path = fit.sigma_csv_path(library, cell)
        rows = read_sigma_csv(path)
        missing = [key for key, values in rows.items() if method not in values]
        if missing:
            raise MethodsError(f"{path}: {len(missing)} rows have no sigma_{method}, the first "
                               f"{sample.row_text(missing[0])}")
        found[cell] = {key: values[method] for key, values in rows.items()}
    return found


# the methods judged against brute, each by class median
COMPARED = ("smos", "bpv")


def main(args):
    try:
        relative = limit(args.limits)
        run = sample.monte_carlo_run(args.run)
        library = args.lib or Path(args.build) / f"items_{args.corner}.lib"
        brute = sigmas(library, run.cells, "brute")
        rows = pending.read(args.pending)
    except (MethodsError, sample.RunError, pending.PendingError, OSError) as error:
        print(f"items compare --against brute failed: {error}")
        return 1
    status = 0
    for method in COMPARED:
        try:
            found = ratios(brute, sigmas(library, run.cells, method))
            result = judge(found, relative)
            draw(found, method, Path(args.hist))
        except (MethodsError, OSError) as error:
            print(f"items compare --against brute failed for {method}: {error}")
            status = 1
            continue
        print(f"{method} sigma over brute sigma by class, {run.name} run ({', '.join(run.cells)}), median within "
              f"{relative:.0%} of 1:")
        for kind in CLASSES:
            median, worst, count, passed = result[kind]
            verdict = pending.judge(rows, f"own:methods:{run.name}/{method}/{slug(kind)}", passed,
                                    class_figure(median, worst, count))
            print(verdict.line())
            status |= int(verdict.fails)
    print(f"histograms in {args.hist}")
    return status


def class_figure(median, worst, count):
    if median is None:
        return "no row compared"
    ratio, cell, key = worst
    return f"median {median:.3f} over {count} rows, worst {cell} {sample.row_text(key)} at {ratio:.3f}"

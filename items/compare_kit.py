import argparse
import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from items import kit, liberty, spec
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
COLUMNS = ("class", "cell", "pin", "related_pin", "when", "kit_when", "table", "slew", "load", "ours", "kit", "error")
LIMITS = spec.LIMITS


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
    ours: float
    kit: float

    @property
    def error(self):
        if self.kit == 0:
            return 0.0 if self.ours == 0 else math.inf
        return abs(self.ours - self.kit) / abs(self.kit)

    def describe(self):
        load = "" if self.load is None else f" load {self.load:.6g}"
        related = f"<-{self.related_pin}" if self.related_pin else ""
        return (
            f"{self.cell} {self.pin}{related} when {self.when!r} slew {self.slew:.6g}{load}: "
            f"ours {self.ours:.6g} kit {self.kit:.6g}"
        )


@dataclass
class Summary:
    points: int
    median: float | None
    worst: Point | None


@dataclass
class Result:
    limit: float
    points: list = field(default_factory=list)
    summaries: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.errors and not self.misses


def kind_of(record):
    if record["group"] == "timing":
        return TIMING_NAMES[record["table"]]
    edge = "rise" if record["table"] == "rise_power" else "fall"
    if record["direction"] == "input":
        return f"hidden {edge}"
    return f"output {edge}"


def label(record):
    related = f" related_pin {record['related_pin']}" if record["related_pin"] else ""
    return f"{record['cell']} pin {record['pin']}{related} when {record['when']!r} {record['group']} {record['table']}"


def identity(record):
    keys = ("cell", "pin", "related_pin", "group", "timing_type", "table")
    return tuple(record[key] for key in keys)


def same(first, second):
    pins = sorted(liberty.expression_names(first) | liberty.expression_names(second))
    return liberty.equivalent(first, second, pins)


def counterpart(record, candidates):
    for candidate in candidates:
        if same(record["when"], candidate["when"]):
            return candidate
    for candidate in candidates:
        if not candidate["when"]:
            return candidate
    return None


def points_of(record, match):
    kind = kind_of(record)
    if match["index_1"] is None:
        raise liberty.LibertyError("the kit table is scalar")
    if (record["index_2"] is None) != (match["index_2"] is None):
        raise liberty.LibertyError("ours and the kit's table differ in axes")

    points = []
    common = dict(
        kind=kind,
        cell=record["cell"],
        pin=record["pin"],
        related_pin=record["related_pin"],
        when=record["when"],
        kit_when=match["when"],
        table=record["table"],
    )
    if match["index_2"] is None:
        for i, slew in enumerate(match["index_1"]):
            ours = interpolate(record["index_1"], record["values"], slew)
            points.append(Point(slew=float(slew), load=None, ours=ours, kit=float(match["values"][i]), **common))
        return points
    for i, slew in enumerate(match["index_1"]):
        for j, load in enumerate(match["index_2"]):
            ours = interpolate2(record["index_1"], record["index_2"], record["values"], slew, load)
            kit_value = float(match["values"][i, j])
            points.append(Point(slew=float(slew), load=float(load), ours=ours, kit=kit_value, **common))
    return points


def summarise(points):
    summaries = {}
    for kind in ENERGY_CLASSES + TIMING_CLASSES:
        members = [point for point in points if point.kind == kind]
        if not members:
            summaries[kind] = Summary(0, None, None)
            continue
        errors = [point.error for point in members]
        worst = max(members, key=lambda point: point.error)
        summaries[kind] = Summary(len(members), float(np.median(errors)), worst)
    return summaries


def gate(summaries, limit):
    misses = []
    for kind in ENERGY_CLASSES:
        summary = summaries[kind]
        if summary.points and not summary.median <= limit:
            misses.append(f"{kind}: median {100 * summary.median:.2f} % exceeds {100 * limit:.2f} %")
    if not any(summaries[kind].points for kind in ENERGY_CLASSES):
        misses.append("no energy point was compared")
    return misses


def compare_kit(library_path, corner_name, hist_dir, limit, kit_path=None):
    limit = float(limit)
    if not math.isfinite(limit) or limit < 0:
        raise ValueError(f"kit median limit {limit} is not a non-negative number")
    result = Result(limit=limit)

    ours = liberty.read_tables(library_path)
    if not ours:
        raise liberty.LibertyError(f"{library_path}: no tables")
    kit_path = Path(kit_path) if kit_path else kit.liberty_path(corner_name)
    cells = {record["cell"] for record in ours}
    kit_cells = set(liberty.cell_names(kit_path))
    candidates = {}
    for record in liberty.read_tables(kit_path, cells=cells):
        key = identity(record)
        candidates.setdefault(key, []).append(record)

    for cell in sorted(cells - kit_cells):
        result.notes.append(f"{cell} is not in the kit Liberty, not compared")
    for record in ours:
        if record["cell"] not in kit_cells:
            continue
        key = identity(record)
        counts = result.tables.setdefault(kind_of(record), [0, 0])
        counts[1] += 1
        try:
            match = counterpart(record, candidates.get(key, []))
            if match is None and record["group"] == "internal_power" and record.get("direction") == "input":
                # the kit leaves some hidden edges out (sg13g2_nand2b_2 B), so there is nothing to compare
                result.notes.append(f"{label(record)}: the kit has no hidden-power table here, not compared")
                continue
            if match is None:
                result.errors.append(f"{label(record)}: no kit counterpart")
                continue
            result.points.extend(points_of(record, match))
            counts[0] += 1
        except (liberty.LibertyError, TableError) as error:
            result.errors.append(f"{label(record)}: {error}")

    result.summaries = summarise(result.points)
    result.misses = gate(result.summaries, limit)
    if hist_dir is not None:
        write_points(result.points, Path(hist_dir))
        draw(result.summaries, result.points, Path(hist_dir))
    return result


def write_points(points, hist_dir):
    hist_dir.mkdir(parents=True, exist_ok=True)
    with open(hist_dir / "kit_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in points:
            writer.writerow(
                [
                    point.kind,
                    point.cell,
                    point.pin,
                    point.related_pin,
                    point.when,
                    point.kit_when,
                    point.table,
                    f"{point.slew:.6g}",
                    "" if point.load is None else f"{point.load:.6g}",
                    f"{point.ours:.6g}",
                    f"{point.kit:.6g}",
                    f"{point.error:.6g}",
                ]
            )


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
        axes.set_xlabel("error against the kit (%)")
        axes.set_ylabel("points")
        figure.tight_layout()
        figure.savefig(target, dpi=100)
        plt.close(figure)


def table(result):
    lines = [f"{'class':<20} {'tables':>7} {'points':>6} {'median %':>9} {'worst %':>9}  {'gate':<10} worst point"]
    for kind in ENERGY_CLASSES + TIMING_CLASSES:
        summary = result.summaries[kind]
        compared, total = result.tables.get(kind, (0, 0))
        tables = f"{compared}/{total}"
        if kind in TIMING_CLASSES:
            status = "not gated"
        elif not summary.points:
            status = "no points"
        else:
            status = "pass" if summary.median <= result.limit else "FAIL"
        if not summary.points:
            lines.append(f"{kind:<20} {tables:>7} {0:>6} {'-':>9} {'-':>9}  {status:<10}")
            continue
        lines.append(
            f"{kind:<20} {tables:>7} {summary.points:>6} {100 * summary.median:>9.2f} {100 * summary.worst.error:>9.2f}  "
            f"{status:<10} {summary.worst.describe()}"
        )
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--hist", type=Path, default=Path("build/hist"), help="folder for histograms and points")
    parser.add_argument("--lib", type=Path, default=None, help="written Liberty (default build/items_CORNER.lib)")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="specification limits file")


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
    library_path = getattr(args, "lib", None) or Path("build") / f"items_{corner_name}.lib"
    hist_dir = getattr(args, "hist", None) or Path("build/hist")
    limits = getattr(args, "limits", None) or LIMITS

    try:
        kit.corner(corner_name)
        limit = read_limit(limits)
        if not Path(library_path).is_file():
            print(f"{library_path} is missing; run `items lib --corner {corner_name} -o {library_path}` first")
            return 1
        result = compare_kit(library_path, corner_name, hist_dir, limit)
    except (liberty.LibertyError, kit.KitError, TableError, ValueError, OSError) as error:
        print(f"compare against kit failed: {error}")
        return 1

    print(table(result))
    for note in result.notes:
        print(f"note: {note}")
    for error in result.errors:
        print(f"error: {error}")
    for miss in result.misses:
        print(f"miss: {miss}")
    print(f"histograms and kit_points.csv in {hist_dir}")
    verdict = "passed" if result.passed else "FAILED"
    print(f"kit comparison {verdict} (limit {100 * limit:.0f} % median energy error)")
    return 0 if result.passed else 1

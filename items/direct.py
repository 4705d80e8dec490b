import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

from items import characterise, liberty, logic, measure, pending, runner, sample, spec, table, verdicts

TEMPLATE = "direct.sp.j2"
# signoff's bound for delay and slew tables, applied here to the disable arcs that signoff does not simulate
TIMING_RELATIVE = 0.05
TIMING_ABSOLUTE_NS = 0.002


class DirectError(RuntimeError):
    pass


def midpoint(low, high):
    return math.sqrt(low * high) if low > 0 else (low + high) / 2


def check_points(index, more=()):
    """Geometric midpoints of the first, middle and last interval of an index, and of the intervals in more."""
    if len(index) < 2:
        raise DirectError("an index needs two points for an off-grid check")
    intervals = len(index) - 1
    chosen = sorted({0, intervals // 2, intervals - 1} | {k for k in more if k < intervals})
    return [midpoint(index[k], index[k + 1]) for k in chosen]


def limit(path=spec.LIMITS):
    try:
        return spec.number("nominal", "relative", path), spec.number("nominal", "absolute_fj", path)
    except spec.SpecError as error:
        raise DirectError(str(error)) from None


def allowed(direct_value, relative, absolute):
    return max(relative * abs(direct_value), absolute)


@dataclass
class Point:
    cell: str
    group: str
    related_pin: str
    pin: str
    when: str
    edge: str
    slew: float
    load: float
    library: float
    direct: float

    @property
    def error(self):
        return self.library - self.direct

    def passes(self, relative, absolute):
        return abs(self.error) <= allowed(self.direct, relative, absolute)


def library_value(records, cell, pin, related_pin, name, slew, load, group="internal_power", when=None,
                  timing_type=None):
    """The library's table of that name, interpolated as OpenSTA does; when and timing_type narrow the search
    where given."""
    found = [record for record in records
             if record["cell"] == cell and record["group"] == group and record["pin"] == pin
             and (record["related_pin"] or "") == related_pin and record["table"] == name
             and (when is None or (record["when"] or "") == when)
             and (timing_type is None or record["timing_type"] == timing_type)]
    if len(found) != 1:
        kind = timing_type or f"when {when or '1'}"
        raise DirectError(f"{cell} {pin} related {related_pin or '-'} {kind}: "
                          f"{len(found)} {name} tables in the library, expected one")
    record = found[0]
    if record["index_2"] is None:
        return table.interpolate(record["index_1"], record["values"], slew)
    return table.interpolate2(record["index_1"], record["index_2"], record["values"], slew, load)


def library_energy(records, cell, pin, related_pin, when, edge, slew, load, energy_unit):
    return library_value(records, cell, pin, related_pin, f"{edge}_power", slew, load, when=when) * energy_unit * 1e15


def plan_cell(data, corner, build):
    work = characterise.Characterisation(data["cell"], corner, build)
    work.template = TEMPLATE
    work.shipped = True
    # the held-output guard of the hidden decks judges with the capacitance that the nominal run measured
    for output, values in data.get("output_capacitance", {}).items():
        work.own_capacitance[output] = max(values.values())
    return work


def direct_jobs(work, data):
    slews = check_points(data["slews"])
    # the intervals of the split first load interval are checked as well
    loads = check_points(data["loads"], range(characterise.FIRST_LOAD_PARTS))
    jobs = []
    for kind in ("three_state", "output", "hidden"):
        points = [((a, b), slew, load) for a, slew in enumerate(slews)
                  for b, load in enumerate(data["loads"][:1] if kind == "hidden" else loads)]
        for number, pair in enumerate(work.pairs(kind)):
            for point in points:
                label = f"{work.cell.name}.{work.corner.name}.direct.{kind}.{number}.{point[0][0]}_{point[0][1]}"
                levels = (0, 1) if kind == "hidden" and work.three_state_outputs else (0,)
                for level in levels:
                    job, layout = work.transient_job(kind, pairs=[pair], points=[((0, 0), point[1], point[2])],
                                                     name=label + (".vdd" if level else ""), released_level=level)
                    jobs.append((kind, pair, point, job, layout))
    return jobs


def compare(library_path, corner, cells, build=Path("build"), jobs_n=None):
    records = liberty.read_tables(library_path)
    units = liberty.read_header(corner)["units"]
    energy_unit = units["energy"]
    time_unit = units["time"]
    works = {}
    dc = []
    for cell in cells:
        path = sample.nominal_path(build, corner, cell)
        if not path.is_file():
            raise DirectError(f"{path} is missing; run `items sample --cells {cell}` first")
        data = json.loads(path.read_text())
        work = plan_cell(data, corner, build)
        works[cell] = (work, data)
        dc += [work.dc_job("function"), work.dc_job("leakage")]
    for job in dc:
        job.name = job.name + ".direct"
    values = runner.run_jobs(dc, jobs_n=jobs_n, build=build, label="direct dc")
    for number, cell in enumerate(cells):
        works[cell][0].set_dc(values[2 * number], values[2 * number + 1])

    planned = []
    for cell in cells:
        work, data = works[cell]
        planned += [(cell, *item) for item in direct_jobs(work, data)]
    results = runner.run_jobs([item[4] for item in planned], jobs_n=jobs_n, build=build, label="direct")

    points = []
    timings = []
    # a hidden run with the bus held at vdd is paired with the run at vss before it
    reduced = []
    for (cell, kind, pair, point, job, layout), result in zip(planned, results):
        records_of = works[cell][0].reduce(kind, layout, result)
        if kind == "hidden" and layout["released_level"]:
            previous = reduced[-1]
            reduced[-1] = (*previous[:-1], characterise.combine_held(previous[-1], records_of))
            continue
        reduced.append((cell, kind, pair, point, job, layout, records_of))
    for cell, kind, pair, point, job, layout, records_of in reduced:
        work = works[cell][0]
        pin, side = pair
        _, slew, load = point
        if kind == "three_state":
            found_points, found_timings = three_state_points(work, records, records_of, pin, side, slew, load,
                                                             energy_unit, time_unit)
            points += found_points
            timings += found_timings
            continue
        for edge in ("rise", "fall"):
            record = records_of[(0, 0, pin, side, edge)]
            if kind == "output":
                for output, moved in record["outputs"].items():
                    when = logic.term(dict(side))
                    value = library_energy(records, cell, output, pin, when, moved["edge"], slew, load,
                                           energy_unit)
                    points.append(Point(cell, "output", pin, output, when, moved["edge"], slew, load,
                                        value, record["energy"]))
                    if output in work.three_state_outputs:
                        timings += output_timings(records, cell, output, pin, when, "combinational", moved, slew,
                                                  load, time_unit)
            else:
                when = logic.term(dict(side))
                value = library_energy(records, cell, pin, "", when, edge, slew, load, energy_unit)
                points.append(Point(cell, "hidden", "", pin, when, edge, slew, load, value, record["energy"]))
    return points, timings


def three_state_points(work, records, found, pin, side, slew, load, energy_unit, time_unit):
    """Enable and disable energy, and the disable delay, which signoff does not simulate."""
    points = []
    timings = []
    when = logic.term(dict(side))
    for event in work.events:
        if event.kind != "three_state" or event.pin != pin or event.side != side:
            continue
        output = event.output
        # the disable arc's rise tables are 0 to Z
        released = "rise" if event.level == 0 else "fall"
        enabling = "fall" if event.sense == "negative_unate" else "rise"
        disabling = "rise" if enabling == "fall" else "fall"
        enable = found[(0, 0, pin, side, "enable")]
        disable = found[(0, 0, pin, side, "disable")]
        # the enable pin's own group, measured at the smallest load, is held to the energy at every load
        for group, edge, record in (("enable", enabling, enable), ("disable", disabling, disable)):
            value = library_energy(records, work.cell.name, pin, "", when, edge, slew, load, energy_unit)
            points.append(Point(work.cell.name, group, "", pin, when, edge, slew, load, value, record["energy"]))
        moved = enable["outputs"][output]
        timings += output_timings(records, work.cell.name, output, pin, "", "three_state_enable", moved, slew, load,
                                  time_unit, when)
        value = library_timing(records, work.cell.name, output, pin, "three_state_disable", f"cell_{released}", slew,
                               load, time_unit)
        timings.append(TimingPoint(work.cell.name, f"{pin}->{output} disable cell_{released}", when, slew, load,
                                   value, found[(0, 0, pin, side, "disable_timing")]["delay"]))
    return points, timings


def output_timings(records, cell, output, pin, when, timing_type, moved, slew, load, time_unit, side_when=None):
    """Delay and transition of an arc into a three-state output, which signoff times at another load convention."""
    edge = moved["edge"]
    found = []
    for name, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
        value = library_timing(records, cell, output, pin, timing_type, name, slew, load, time_unit, when)
        label = "enable" if timing_type == "three_state_enable" else "data"
        found.append(TimingPoint(cell, f"{pin}->{output} {label} {name}", side_when if side_when is not None else when,
                                 slew, load, value, moved[key]))
    return found


def library_timing(records, cell, pin, related_pin, timing_type, name, slew, load, time_unit, when=None):
    return library_value(records, cell, pin, related_pin, name, slew, load, group="timing", when=when,
                         timing_type=timing_type) * time_unit * 1e9


@dataclass
class TimingPoint:
    """A delay or transition in ns of an arc into a three-state output, held to signoff's arcs bound."""
    cell: str
    arc: str
    when: str
    slew: float
    load: float
    library: float
    direct: float

    @property
    def error(self):
        return self.library - self.direct

    def allowed(self):
        return max(TIMING_RELATIVE * abs(self.direct), TIMING_ABSOLUTE_NS)

    def passes(self):
        return abs(self.error) <= self.allowed()


def report(points, relative, absolute, csv_path=None):
    lines = [f"{'cell':18} {'group':6} {'arc':14} {'when':10} {'edge':4} {'slew ns':>8} {'load pF':>8} "
             f"{'lib fJ':>8} {'direct fJ':>9} {'error fJ':>8} {'allowed':>7}"]
    for point in points:
        arc = f"{point.related_pin}->{point.pin}" if point.related_pin else point.pin
        mark = "" if point.passes(relative, absolute) else "  MISS"
        lines.append(f"{point.cell:18} {point.group:6} {arc:14} {point.when or '1':10} {point.edge:4} "
                     f"{point.slew:8.4f} {point.load:8.4f} {point.library:8.3f} {point.direct:9.3f} "
                     f"{point.error:+8.3f} {allowed(point.direct, relative, absolute):7.3f}{mark}")
    if csv_path:
        csv_path = Path(csv_path)
        csv_path.parent.mkdir(parents=True, exist_ok=True)
        with open(csv_path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["cell", "group", "related_pin", "pin", "when", "edge", "slew_ns", "load_pf",
                             "library_fj", "direct_fj", "error_fj", "allowed_fj"])
            for point in points:
                writer.writerow([point.cell, point.group, point.related_pin, point.pin, point.when, point.edge,
                                 f"{point.slew:.6g}", f"{point.load:.6g}", f"{point.library:.6g}",
                                 f"{point.direct:.6g}", f"{point.error:.6g}",
                                 f"{allowed(point.direct, relative, absolute):.6g}"])
    return "\n".join(lines)


def worst(points, relative, absolute):
    if not points:
        raise DirectError("no off-grid point was compared")
    return max(points, key=lambda point: abs(point.error) / allowed(point.direct, relative, absolute))


def timing_report(timings):
    lines = [f"{'cell':18} {'arc':34} {'when':6} {'slew ns':>8} {'load pF':>8} {'lib ns':>8} {'direct ns':>9} "
             f"{'error ns':>9} {'allowed':>7}"]
    for point in timings:
        mark = "" if point.passes() else "  MISS"
        lines.append(f"{point.cell:18} {point.arc:34} {point.when or '1':6} {point.slew:8.4f} {point.load:8.4f} "
                     f"{point.library:8.4f} {point.direct:9.4f} {point.error:+9.4f} {point.allowed():7.4f}{mark}")
    return "\n".join(lines)


def cell_verdicts(points, relative, absolute, cells, timings=()):
    judged = {}
    unjudged = [cell for cell in cells if not any(point.cell == cell for point in points)]
    if unjudged:
        raise DirectError(f"no off-grid point was compared for {', '.join(unjudged)}")
    for cell in dict.fromkeys(point.cell for point in points):
        mine = [point for point in points if point.cell == cell]
        top = worst(mine, relative, absolute)
        misses = sum(not point.passes(relative, absolute) for point in mine)
        figure = (f"worst {top.related_pin + '->' if top.related_pin else ''}{top.pin} {top.edge} "
                  f"when {top.when or '1'} at {top.slew:.4f} ns, {top.load:.4f} pF: error {top.error:+.3f} fJ "
                  f"against {allowed(top.direct, relative, absolute):.3f} fJ allowed; "
                  f"{misses} of {len(mine)} points miss")
        mine = [point for point in timings if point.cell == cell]
        if mine:
            top = max(mine, key=lambda point: abs(point.error) / point.allowed())
            late = sum(not point.passes() for point in mine)
            figure += (f"; three-state timing worst {top.arc} when {top.when or '1'} at {top.slew:.4f} ns, "
                       f"{top.load:.4f} pF: error {top.error * 1e3:+.2f} ps against {top.allowed() * 1e3:.2f} ps "
                       f"allowed; {late} of {len(mine)} points miss")
            misses += late
        judged[cell] = ("miss" if misses else "pass", figure)
    return judged


def gate(judged, absent, corner):
    """Lines to print and the exit status; a cell left out of the library is printed, and its miss is the pending
    list's to hold."""
    lines = []
    status = 0
    for cell, (state, figure) in judged.items():
        if cell in absent:
            shown = "passes" if state == "pass" else "listed miss"
            lines.append(f"{shown} {cell} (left out as items:liberty:{cell}/{corner}/present): {figure}")
        elif state != "pass":
            lines.append(f"FAIL {cell}: {figure}")
            status = 1
    return lines, status


def main(args):
    library_path = args.lib or Path(args.build) / f"items_{args.corner}.lib"

    # an old verdict must not outlive a run that fails
    verdicts.verdict_path(args.build, args.corner, "direct").unlink(missing_ok=True)
    try:
        relative, absolute = limit(args.limits)
        if not Path(library_path).is_file():
            print(f"{library_path} is missing; run `items lib --corner {args.corner}` first")
            return 1
        cells = liberty.cell_names(library_path)
        points, timings = compare(library_path, args.corner, cells, Path(args.build), args.jobs)
        print(report(points, relative, absolute, Path(args.build) / args.corner / "direct.csv"))
        if timings:
            print(f"arcs into three-state outputs, against {TIMING_RELATIVE:.0%} or {TIMING_ABSOLUTE_NS * 1e3:g} ps "
                  "(signoff does not simulate the disable arcs, and loads these outputs at another convention):")
            print(timing_report(timings))
        top = worst(points, relative, absolute)
        judged = cell_verdicts(points, relative, absolute, cells, timings)
        verdicts.write(args.build, args.corner, "direct", judged)
        absent = set(pending.absent_cells(pending.read(args.pending), args.corner))
    except (DirectError, runner.SimulationError, characterise.CharacteriseError, liberty.LibertyError,
            measure.MeasureError, pending.PendingError, OSError) as error:
        print(f"items compare --against direct failed: {error}")
        return 1
    misses = [point for point in points if not point.passes(relative, absolute)]
    print(f"worst: {top.cell} {top.related_pin or top.pin} {top.edge} when {top.when or '1'} at "
          f"{top.slew:.4f} ns, {top.load:.4f} pF: library {top.library:.3f} fJ, direct {top.direct:.3f} fJ")
    print(f"{len(points)} off-grid points, {len(misses)} outside {relative:.0%} or {absolute} fJ")
    if timings:
        late = [point for point in timings if not point.passes()]
        print(f"{len(timings)} delays and transitions into three-state outputs, {len(late)} outside "
              f"{TIMING_RELATIVE:.0%} or {TIMING_ABSOLUTE_NS * 1e3:g} ps")
    lines, status = gate(judged, absent, args.corner)
    for line in lines:
        print(line)
    return status

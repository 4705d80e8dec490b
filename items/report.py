import csv
import json
import os
import re
import tomllib
from pathlib import Path

from items import characterise, sample, sigma_space

# seconds on 2 cores, from the architecture's budget table; the whole CI's 56 min less 3 min of installs
BUDGETS = {"sample": 660, "compare_direct": 240, "paths": 120, "signoff": 240}
# rows of the budget table that span several stages
GROUPS = {"pytest stages": (("pytest", "pytest_ngspice"), 120),
          "Monte Carlo stages": (("monte_carlo", "sigma_space", "replay", "round_trip_plan", "monte_carlo_round_trip",
                                  "fit_bpv", "round_trip", "monte_carlo_smos", "replay_smos", "replay_bpv"), 1800)}
WHOLE_BUDGET = 3180


class ReportError(RuntimeError):
    pass


def cores():
    return len(os.sched_getaffinity(0))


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


def stage_section(rows, cpu_count, before=None, before_path=None):
    """before: the stage rows of an earlier run, printed beside these for comparison."""
    lines = [f"Measured on {cpu_count} cores (the cores this process may use)."]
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


def cell_section(nominal):
    files = sorted(Path(nominal).glob("*.json"))
    if not files:
        raise ReportError(f"no measurement files in {nominal}; run `items sample` first")
    lines = ["| cell | output arcs | hidden groups | slews | loads | largest output move in a hidden event |",
             "|---|---|---|---|---|---|"]
    notes = []
    for path in files:
        data = json.loads(path.read_text())
        peak = data["hidden_peak"]
        moved = (f"{peak['volts'] * 1e3:.1f} mV ({peak['pin']} {peak['edge']} when {peak['when']}, "
                 f"{peak['slew']} ns)" if peak else "-")
        lines.append(f"| {data['cell']} | {len(data['arcs'])} | {len(data['hidden'])} | "
                     f"{len(data['slews'])} | {len(data['loads'])} | {moved} |")
        if not data["hidden"]:
            notes.append(f"{data['cell']} has no hidden-power group, because every edge of every input "
                         "moves the output in every side state.")
    return lines + [""] + notes


def grid_section(path=characterise.GRID):
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("added", [])
    lines = ["Every slew interval of the kit's index is split at its midpoint, and the first interval of each "
             f"cell's load index is split into {characterise.FIRST_LOAD_PARTS} geometric steps.",
             "Points added beyond that:", "",
             "| cell | axis | value | reason |", "|---|---|---|---|"]
    for entry in entries:
        lines.append(f"| {entry['cell']} | {entry['axis']} | {entry['value']} | {entry['reason']} |")
    if not entries:
        lines.append("| none | | | |")
    return lines


def log_section(path, pattern, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the {what} section has no data")
    picked = [line.rstrip() for line in path.read_text().splitlines() if re.search(pattern, line)]
    if not picked:
        raise ReportError(f"{path} holds no {what} summary")
    return ["```"] + picked + ["```"]


def monte_carlo_section(build_dir, corner, stages, method="brute"):
    """The step ceiling that the scatter check chose, and the sigmas of every fitted cell."""
    if "monte_carlo" not in {row["stage"] for row in stages}:
        return ["The monte_carlo stage did not run in this `make test`, so there are no Monte Carlo figures."]
    folder = Path(build_dir) / corner / "monte_carlo" / method
    path = folder / "step_scatter.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the Monte Carlo section has no data")
    scatter = json.loads(path.read_text())
    lines = [f"Step scatter over the first {scatter['draws']} draws (seed {scatter['seed']}), each longer ceiling "
             f"against {scatter['ceilings'][0]}, limit {scatter['share']:.0%} of every row's sigma:", "",
             "| ceiling | cell | rows past the limit | worst row | scatter over sigma |", "|---|---|---|---|---|"]
    for ceiling in scatter["ceilings"][1:]:
        for cell, entry in scatter["cells"].get(ceiling, {}).items():
            sigma = entry["worst_sigma"]
            share = f"{entry['worst_scatter'] / sigma:.1%}" if sigma > 0 else "no sigma"
            lines.append(f"| {ceiling} | {cell} | {entry['failing']} of {entry['rows']} | "
                         f"{sample.row_text(entry['worst_row'])} | {share} |")
    lines += ["", f"Monte Carlo step ceiling: {scatter['chosen']}.", ""]
    fits = sorted((Path(build_dir) / corner / "fit" / method).glob("*.json"))
    if not fits:
        raise ReportError(f"no {method} fits in {Path(build_dir) / corner / 'fit' / method}; run `items fit` first")
    lines += [f"{method} sigmas at the sigma point, median and largest of each kind:", "",
              "| cell | kind | rows | median sigma | largest sigma | samples | seed | run |",
              "|---|---|---|---|---|---|---|---|"]
    for path in fits:
        content = json.loads(path.read_text())
        kinds = {}
        for row in content["rows"]:
            kinds.setdefault(row["key"][4], []).append(row["sigma"])
        for kind, sigmas in sorted(kinds.items()):
            sigmas.sort()
            lines.append(f"| {content['cell']} | {kind} | {len(sigmas)} | {sigmas[len(sigmas) // 2]:.4g} | "
                         f"{sigmas[-1]:.4g} | {content['rows'][0]['samples']} | {content['seed']} | "
                         f"{content['run']} |")
    lines += ["", "Energy in fJ, delay and transition in ns, capacitance in pF. The sigma CSV of each cell is in "
              f"build/items_{corner}/."]
    return lines


def sigma_space_section(path, rows):
    """The verdict of each sigma-space check and the recomputed claims, all of which the log must hold when the
    stage ran."""
    if not any(row["stage"] == "sigma_space" for row in rows):
        return ["The sigma_space stage did not run in this `make test`, so there are no sigma-space figures."]
    lines = log_section(path, r"^items check sigma-space|^(pass|FAIL|listed miss) own:sigma_space:|^claim ",
                        "sigma-space")
    wanted = {name: rf"^(pass|FAIL|listed miss) own:sigma_space:\w+/{name}: " for name in sigma_space.CHECKS}
    wanted.update({"claim II-D": r"^claim II-D: ", "claim II-A": r"^claim II-A paper"})
    missing = [name for name, pattern in wanted.items() if not any(re.search(pattern, line) for line in lines)]
    if missing:
        raise ReportError(f"{path} lacks the figures of {', '.join(missing)}")
    return lines


def probe_section(path, rows):
    """path: the table of items probe; rows: the stages of the run, which say whether the probe ran."""
    path = Path(path)
    if not path.is_file():
        if any(row["stage"] == "probe" for row in rows):
            raise ReportError(f"{path} is missing although the run has a probe stage")
        return [f"The run has no probe stage and {path} is missing."]
    lines = path.read_text().splitlines()
    if lines and lines[0].startswith("# "):
        lines = lines[1:]
    if not any(line.startswith("|") for line in lines):
        raise ReportError(f"{path} holds no table")
    # the file's own headings go under the section's
    return [f"##{line}" if line.startswith("#") else line for line in lines]


def build(build_dir=Path("build"), corner="typ", before=None):
    build_dir = Path(build_dir)
    stages = build_dir / "stages"
    earlier = read_stages(before) if before is not None else None
    stage_rows = read_stages(build_dir / "stages.tsv")
    sections = [
        ("Stage times", stage_section(stage_rows, cores(), earlier, before)),
        ("Cells", cell_section(build_dir / corner / "nominal")),
        ("Grid", grid_section()),
        ("Kit comparison (`items compare --against kit`)",
         log_section(stages / "compare_kit.log", r"^(class|output|hidden|three-state|cell|rise|fall) |comparison",
                     "kit comparison")),
        ("Off-grid energy (`items compare --against direct`)",
         log_section(stages / "compare_direct.log", r"^worst:|off-grid points", "direct comparison")),
        ("Timed paths (`items check paths`)",
         log_section(stages / "paths.log", r"^worst path|^mapped cells", "paths")),
        ("Instance parameters (`items probe`)", probe_section(build_dir / "probe.md", stage_rows)),
        ("Monte Carlo (`items sample --run ci`, `items fit --method brute`)",
         monte_carlo_section(build_dir, corner, stage_rows)),
        *method_sections(stages, "ci"),
        ("Sigma space and the claims of the smos paper (`items check sigma-space --run ci`)",
         sigma_space_section(stages / "sigma_space.log", stage_rows)),
        ("Sign-off (`signoff run signoff/items.toml`)",
         log_section(stages / "signoff.log", r"^(PASS|FAIL|OPEN|N/A|SKIP) |^SIGNOFF", "signoff")),
    ]
    lines = ["# ITEMS report", "", "Generated by `items report` from the logs of `make test` in build/.", ""]
    for title, body in sections:
        lines += [f"## {title}", ""] + body + [""]
    return "\n".join(lines)


def method_sections(stages, run):
    """The replays of both methods and their comparison, from the logs of a make test or make proof run."""
    return [
        (f"Replay and a second simulation of the sigma (`items replay --run {run}`)",
         log_section(stages / "replay.log", r"^replay of|: ratio |own:replay|^second simulation|finite differences ",
                     "replay")),
        (f"smos replay (`items replay --run {run} --method smos`)",
         log_section(stages / "replay_smos.log", r"^replay of|: ratio |own:replay", "smos replay")),
        (f"Round trip of bpv (`items check round-trip --run {run}`)",
         log_section(stages / "round_trip_plan.log", r"^round-trip plan|expected error", "round-trip plan")
         + log_section(stages / "round_trip.log", r"^round trip of|own:round_trip", "round trip")),
        (f"bpv against the brute replay and one bpv sensitivity (`items replay --run {run} --method bpv`)",
         log_section(stages / "replay_bpv.log", r"^bpv sigma|own:replay|^second simulation", "bpv replay")),
        (f"smos and bpv against brute (`items compare --against brute --run {run}`)",
         log_section(stages / "methods.log", r"sigma over brute|own:methods", "method comparison")),
    ]


def run_line(build_dir, rows):
    """The commit, date, core count and time of the run whose stages are rows; tests/proof.sh writes the first
    three to build/proof/run.txt as it starts."""
    path = Path(build_dir) / "run.txt"
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the run has no commit, date and core count")
    fields = dict(line.split("=", 1) for line in path.read_text().splitlines() if "=" in line)
    missing = sorted({"commit", "changed", "date", "cores"} - set(fields))
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    state = " with uncommitted changes" if fields["changed"].strip() else ""
    seconds = sum(row["seconds"] for row in rows)
    return (f"Run of `make proof` at commit {fields['commit']}{state} on {fields['date']}, on {fields['cores']} "
            f"cores, {seconds:.1f} s in all.")


def sigma_table(build_dir, corner, method="brute"):
    """Every row of every fitted cell."""
    fits = sorted((Path(build_dir) / corner / "fit" / method).glob("*.json"))
    if not fits:
        raise ReportError(f"no {method} fits in {Path(build_dir) / corner / 'fit' / method}")
    lines = ["Energy in fJ, delay and transition in ns, capacitance in pF and leakage in pW, at the sigma point of "
             "each cell.", ""]
    for path in fits:
        content = json.loads(path.read_text())
        others = {}
        for method in ("smos", "bpv"):
            other = Path(build_dir) / corner / "fit" / method / path.name
            others[method] = ({tuple(row["key"]): row["sigma"] for row in json.loads(other.read_text())["rows"]}
                              if other.is_file() else {})
        lines += [f"### {content['cell']}", "",
                  f"{len(content['rows'])} rows, {content['rows'][0]['samples']} samples, seed {content['seed']}, "
                  f"slew {content['slew']} ns, load {content['load']} pF, ceiling {content['ceiling']}.", "",
                  "| arc | when | edge | kind | mean | sigma brute | sigma smos | sigma bpv |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in content["rows"]:
            pin, related_pin, when, edge, kind = row["key"]
            arc = f"{related_pin}->{pin}" if related_pin else pin
            shown = " | ".join(f"{others[method][tuple(row['key'])]:.4g}" if tuple(row["key"]) in others[method]
                               else "-" for method in ("smos", "bpv"))
            lines.append(f"| {arc} | {when or '1'} | {edge} | {kind} | {row['mean']:.5g} | {row['sigma']:.4g} | "
                         f"{shown} |")
        lines.append("")
    return lines


def proof(build_dir, corner="typ"):
    build_dir = Path(build_dir)
    rows = read_stages(build_dir / "stages.tsv")
    stages = build_dir / "stages"
    sections = [
        ("Stage times", stage_section(rows, cores())),
        ("Monte Carlo (`items sample --run proof`, `items fit --method brute`)",
         monte_carlo_section(build_dir, corner, rows)),
        ("Sigma space and the claims of the smos paper (`items check sigma-space --run proof`)",
         sigma_space_section(stages / "sigma_space.log", rows)),
        *method_sections(stages, "proof"),
        ("Sigma of every event", sigma_table(build_dir, corner)),
    ]
    lines = ["# ITEMS proof run", "", "Generated by `items report --proof` from build/proof/ after `make proof`.", "",
             run_line(build_dir, rows), ""]
    for title, body in sections:
        lines += [f"## {title}", ""] + body + [""]
    return "\n".join(lines)


def main(args):
    try:
        text = proof(args.build, args.corner) if getattr(args, "proof", False) else build(args.build, args.corner,
                                                                                           args.before)
    except (ReportError, OSError, KeyError, ValueError, json.JSONDecodeError) as error:
        print(f"items report failed: {error}")
        return 1
    path = Path(args.build) / "report.md"
    path.write_text(text)
    print(text)
    print(f"wrote {path}")
    return 0

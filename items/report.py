import csv
import json
import os
import re
import tomllib
from pathlib import Path

from items import characterise

# seconds on 2 cores, from the architecture's budget table; the whole CI's 56 min less 3 min of installs
BUDGETS = {"pytest": 120, "sample": 660, "compare_direct": 240, "paths": 120, "signoff": 240}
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


def build(build_dir=Path("build"), corner="typ", before=None):
    build_dir = Path(build_dir)
    stages = build_dir / "stages"
    earlier = read_stages(before) if before is not None else None
    sections = [
        ("Stage times", stage_section(read_stages(build_dir / "stages.tsv"), cores(), earlier, before)),
        ("Cells", cell_section(build_dir / corner / "nominal")),
        ("Grid", grid_section()),
        ("Kit comparison (`items compare --against kit`)",
         log_section(stages / "compare_kit.log", r"^(class|output|hidden|three-state|cell|rise|fall) |comparison",
                     "kit comparison")),
        ("Off-grid energy (`items compare --against direct`)",
         log_section(stages / "compare_direct.log", r"^worst:|off-grid points", "direct comparison")),
        ("Timed paths (`items check paths`)",
         log_section(stages / "paths.log", r"^worst path|^mapped cells", "paths")),
        ("Sign-off (`signoff run signoff/items.toml`)",
         log_section(stages / "signoff.log", r"^(PASS|FAIL|OPEN|N/A|SKIP) |^SIGNOFF", "signoff")),
    ]
    lines = ["# ITEMS report", "", "Generated by `items report` from the logs of `make test` in build/.", ""]
    for title, body in sections:
        lines += [f"## {title}", ""] + body + [""]
    return "\n".join(lines)


def main(args):
    try:
        text = build(args.build, args.corner, args.before)
    except (ReportError, OSError, KeyError, ValueError, json.JSONDecodeError) as error:
        print(f"items report failed: {error}")
        return 1
    path = Path(args.build) / "report.md"
    path.write_text(text)
    print(text)
    print(f"wrote {path}")
    return 0

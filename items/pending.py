import fnmatch
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from items import kit, verdicts
from items.decks import DECKS

PENDING = Path("signoff/pending")
ACCURACY = ("arcs", "reference", "nominal", "kit", "paths")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*-]+(:\S+)?$")
PRESENT = re.compile(r"^(?P<cell>\w+)/(?P<corner>[\w*]+)/present$")
# a whole corner left out, as signoff names it
CORNER_PRESENT = re.compile(r"^(?P<corner>\w+)/present$")
# rows that only make release judges: the release configuration's own, and own:CHECK:release/ITEM
RELEASE = "release"

# checks that run on the library with the left-out cells
MEASURED = ("kit", "direct")
RUN = r"\(run: (?P<run>[^;()]+ (?:at commit [0-9a-f]{7,40}|on \d{4}-\d{2}-\d{2}))\)"
MISS = re.compile(r"miss: (?P<check>[a-z_]+) (?P<figure>[^;]*?\d[^;]*?) " + RUN)
MISS_FORM = ("miss: CHECK FIGURE (run: COMMAND at commit HASH or on YYYY-MM-DD), one clause per check, "
             "separated by '; '")
# a cell that signoff itself can't judge: the tool's fault with its measured figures, then what the kit and direct
# checks print of the cell, pass or miss
TOOL = re.compile(r"tool: (?P<text>[^;]*?\d[^;]*?) " + RUN)
FIGURE = re.compile(r"(?P<check>[a-z_]+) (?P<figure>[^;]*?\d[^;]*?) " + RUN)
TOOL_FORM = ("tool: WHAT SIGNOFF DOES, WITH ITS FIGURES (run: ...); CHECK FIGURE (run: ...), one clause per check, "
             "separated by '; '")


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def check(self):
        return self.key.split(":")[1]


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a pending row (KEY reason): {raw!r}")
        row = Row(parts[0], parts[1].strip(), number)
        item = row.key.split(":")[2] if row.key.count(":") == 2 else ""
        # a present row takes a cell out of the library, so only the exact form may do so
        corner_row = CORNER_PRESENT.match(item)
        if row.check == "liberty" and "present" in item and not PRESENT.match(item) and not (
                corner_row and corner_row["corner"] in kit.CORNERS):
            raise PendingError(f"{path}:{number}: a present row is written CELL/CORNER/present or CORNER/present, "
                               f"not {item!r}")
        rows.append(row)
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: rows listed twice: {', '.join(repeated)}")
    return rows


def matches(row_key, key):
    row_parts = row_key.split(":")
    parts = key.split(":")
    if len(row_parts) == 2 and len(parts) >= 2:
        parts = parts[:2]
    if len(row_parts) != len(parts):
        return False
    return all(fnmatch.fnmatchcase(part, pattern) for part, pattern in zip(parts, row_parts))


def listed(rows, key):
    return [row for row in rows if matches(row.key, key)]


def accuracy_rows(rows):
    # a row's check part is a pattern, so own:kit* or items:* covers an accuracy gate too
    return [row for row in rows if any(fnmatch.fnmatchcase(gate, row.check) for gate in ACCURACY)]


def release_row(row):
    parts = row.key.split(":")
    return parts[0] == RELEASE or (len(parts) == 3 and parts[2].startswith(f"{RELEASE}/"))


def absent_cells(rows, corner):
    return [cell for _, cell, row_corner in present_rows(rows) if row_corner == corner]


@dataclass(frozen=True)
class Miss:
    check: str
    figure: str
    run: str


@dataclass(frozen=True)
class Tool:
    text: str
    run: str


def quoted(clauses, pattern, form, kind):
    found = []
    for clause in clauses:
        match = pattern.fullmatch(clause.strip())
        if not match or "(run:" in match["figure"]:
            raise PendingError(f"garbled {kind} {clause!r}; write {form}")
        if match["check"] not in MEASURED:
            raise PendingError(f"names the {match['check']} check, which never judges a left-out cell; "
                               f"name {' or '.join(MEASURED)}")
        found.append(Miss(match["check"], match["figure"], match["run"]))
    checks = [miss.check for miss in found]
    if len(set(checks)) < len(checks):
        raise PendingError("names one check twice")
    return found


def misses(reason):
    if not reason.startswith("miss:"):
        raise PendingError("carries no measured miss and the run that measured it")
    return quoted(reason.split("; "), MISS, MISS_FORM, "miss")


def tool_figures(reason):
    """The tool clause of a row whose cell signoff can't judge, and the kit and direct figures that it quotes."""
    first, _, rest = reason.partition("; ")
    match = TOOL.fullmatch(first.strip())
    if not match or "(run:" in match["text"]:
        raise PendingError(f"garbled tool clause {first!r}; write {TOOL_FORM}")
    if not rest:
        raise PendingError(f"quotes no figure of the {' or '.join(MEASURED)} check; write {TOOL_FORM}")
    return Tool(match["text"], match["run"]), quoted(rest.split("; "), FIGURE, TOOL_FORM, "figure")


def present_reason(reason):
    """(tool, figures): a row that starts with 'tool:' keeps its cell out whatever the checks give, and any other
    present row of a built cell must carry a measured miss."""
    if reason.startswith("tool:"):
        return tool_figures(reason)
    return None, misses(reason)


def present_rows(rows):
    """Present rows of the configurations that CI runs; make release judges its own."""
    found = []
    for row in rows:
        if release_row(row):
            continue
        parts = row.key.split(":")
        if len(parts) == 3 and parts[1] == "liberty":
            match = PRESENT.match(parts[2])
            if match:
                found.append((row, match["cell"], match["corner"]))
    return found


def judge_present(rows, build, decks=None):
    """(failed, line) for every present row of a cell that has a deck template"""
    decks = Path(decks or DECKS)
    lines = []
    for row, cell, corner in present_rows(rows):
        if not (decks / f"{cell}.sp.j2").is_file():
            continue
        try:
            tool, listed_misses = present_reason(row.reason)
            kit.corner(corner)
            if tool:
                check_run(tool.run)
        except (PendingError, kit.KitError) as error:
            lines.append((True, f"FAIL {row.key} (line {row.line}) {error}"))
            continue

        found = {}
        for check in MEASURED:
            try:
                cells = verdicts.read(build, corner, check)
            except verdicts.VerdictError as error:
                lines.append((True, f"FAIL {row.key}: {error}; a check that can't run is never a pass"))
                break
            if cell not in cells:
                lines.append((True, f"FAIL {row.key}: the {check} check did not judge {cell} "
                                    f"({verdicts.verdict_path(build, corner, check)})"))
                break
            found[check] = cells[cell]
        if len(found) < len(MEASURED):
            continue

        figures = "; ".join(f"{check} {state} {figure}" for check, (state, figure) in found.items())
        if not tool and all(state == "pass" for state, _ in found.values()):
            lines.append((True, f"FAIL {row.key}: {figures}; {cell} now passes every check, "
                                f"so remove its row from signoff/pending"))
            continue
        problems = []
        for miss in listed_misses:
            state, figure = found[miss.check]
            if tool and state == "error":
                problems.append(f"the {miss.check} check gives error, not a measured figure")
            elif not tool and state != "miss":
                problems.append(f"the {miss.check} check gives {state}, not a measured miss")
            elif miss.figure not in [part.strip() for part in figure.split(";")]:
                problems.append(f"{miss.figure!r} is not a figure that the {miss.check} check printed")
            try:
                check_run(miss.run)
            except PendingError as error:
                problems.append(str(error))
        if problems:
            lines.append((True, f"FAIL {row.key}: {figures}; {'; '.join(problems)}, so write the "
                                f"{'figures' if tool else 'misses'} measured now"))
            continue
        kind = "listed tool row" if tool else "listed miss"
        lines.append((False, f"{kind} {row.key}: {figures}"))
    return lines


def check_run(run):
    """A run named by commit must name a commit of this repository."""
    match = re.search(r"at commit ([0-9a-f]{7,40})$", run)
    if not match:
        return
    try:
        done = subprocess.run(["git", "cat-file", "-e", f"{match[1]}^{{commit}}"], capture_output=True,
                              cwd=Path(__file__).resolve().parents[1])
    except OSError as error:
        raise PendingError(f"cannot ask git for commit {match[1]}: {error}") from None
    if done.returncode != 0:
        raise PendingError(f"commit {match[1]} is not in this repository")


@dataclass
class Verdict:
    key: str
    passed: bool
    listed: bool
    figure: str

    @property
    def fails(self):
        return self.passed == self.listed

    def line(self):
        if self.passed and self.listed:
            return f"FAIL {self.key}: {self.figure}; it now passes, so remove its row from signoff/pending"
        if self.passed:
            return f"pass {self.key}: {self.figure}"
        if self.listed:
            return f"listed miss {self.key}: {self.figure}"
        return f"FAIL {self.key}: {self.figure}"


def judge(rows, key, passed, figure):
    check = key.split(":")[1]
    if check in ACCURACY:
        raise PendingError(f"{key} is an accuracy gate; the pending list never excuses it")
    return Verdict(key, bool(passed), bool(listed(rows, key)), figure)


def main(args):
    try:
        rows = read(args.file)
    except PendingError as error:
        print(error)
        return 1
    print(f"signoff/pending: {len(rows)} rows")
    for row in rows:
        if not release_row(row):
            print(f"  {row.key}  {row.reason}")
    later = [row for row in rows if release_row(row)]
    if later:
        print(f"judged by make release, not here: {len(later)} rows")
        for row in later:
            print(f"  {row.key}  {row.reason}")
    status = 0
    gates = accuracy_rows(rows)
    for row in gates:
        print(f"FAIL {row.key} is an accuracy gate and can't stand on the pending list (line {row.line})")
        status = 1
    for failed, line in judge_present(rows, args.build):
        print(line)
        if failed:
            status = 1
    return status

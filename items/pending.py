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

# checks that run on the library with the left-out cells
MEASURED = ("kit", "direct")
MISS = re.compile(r"miss: (?P<check>[a-z_]+) (?P<figure>[^;]*?\d[^;]*?) "
                  r"\(run: (?P<run>[^;()]+ (?:at commit [0-9a-f]{7,40}|on \d{4}-\d{2}-\d{2}))\)")
MISS_FORM = ("miss: CHECK FIGURE (run: COMMAND at commit HASH or on YYYY-MM-DD), one clause per check, "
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
        if row.check == "liberty" and "present" in item and not PRESENT.match(item):
            raise PendingError(f"{path}:{number}: a present row is written CELL/CORNER/present, not {item!r}")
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


def absent_cells(rows, corner):
    return [cell for _, cell, row_corner in present_rows(rows) if row_corner == corner]


@dataclass(frozen=True)
class Miss:
    check: str
    figure: str
    run: str


def misses(reason):
    if not reason.startswith("miss:"):
        raise PendingError("carries no measured miss and the run that measured it")
    found = []
    for clause in reason.split("; "):
        match = MISS.fullmatch(clause.strip())
        if not match or "(run:" in match["figure"]:
            raise PendingError(f"garbled miss {clause!r}; write {MISS_FORM}")
        if match["check"] not in MEASURED:
            raise PendingError(f"names the {match['check']} check, which never judges a left-out cell; "
                               f"name {' or '.join(MEASURED)}")
        found.append(Miss(match["check"], match["figure"], match["run"]))
    checks = [miss.check for miss in found]
    if len(set(checks)) < len(checks):
        raise PendingError("names one check twice")
    return found


def present_rows(rows):
    found = []
    for row in rows:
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
            listed_misses = misses(row.reason)
            kit.corner(corner)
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
        if all(state == "pass" for state, _ in found.values()):
            lines.append((True, f"FAIL {row.key}: {figures}; {cell} now passes every check, "
                                f"so remove its row from signoff/pending"))
            continue
        problems = []
        for miss in listed_misses:
            state, figure = found[miss.check]
            if state != "miss":
                problems.append(f"the {miss.check} check gives {state}, not a measured miss")
            elif miss.figure not in [part.strip() for part in figure.split(";")]:
                problems.append(f"{miss.figure!r} is not a figure that the {miss.check} check printed")
            try:
                check_run(miss.run)
            except PendingError as error:
                problems.append(str(error))
        if problems:
            lines.append((True, f"FAIL {row.key}: {figures}; {'; '.join(problems)}, so write the misses measured "
                                f"now"))
            continue
        lines.append((False, f"listed miss {row.key}: {figures}"))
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

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

PENDING = Path("signoff/pending")
ACCURACY = ("arcs", "reference", "nominal", "kit", "paths")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*-]+(:\S+)?$")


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
        rows.append(Row(parts[0], parts[1].strip(), number))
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
    absent = []
    for row in rows:
        parts = row.key.split(":")
        if len(parts) == 3 and parts[1] == "liberty" and parts[2].endswith(f"/{corner}/present"):
            absent.append(parts[2].split("/")[0])
    return absent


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
    return status

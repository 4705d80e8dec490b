import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from items import kit

# ngspice 45 prints these for netlist errors, failed analyses and failed meas; a redefined subcircuit is
# refused too, because ngspice keeps the first definition without saying which one was meant
ERRORS = re.compile(
    r"^\s*error\b(?!\s*=)"
    r"|redefinition of \.subckt"
    r"|failed!\s*$"
    r"|simulation\(s\) aborted"
    r"|timestep too small"
    r"|^\s*dc solution failed"
    r"|simulation interrupted due to error"
    r"|fatal error",
    re.IGNORECASE,
)
MEASUREMENT = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(
    r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|inf(?:inity)?)(?=$|[\s,])",
    re.IGNORECASE,
)
DIRECTIVE = re.compile(r"""^\s*\.(inc\w*|lib|endl)\b\s*(?:"([^"]*)"|'([^']*)'|(\S+))?\s*(\S+)?""", re.IGNORECASE)
SOURCEPATH = re.compile(r"^\s*setc?s?\s+sourcepath\s*=\s*\((.*)\)", re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+(.+?)\s*$", re.IGNORECASE)
VARIABLE = re.compile(r"\$\{(\w+)\}|\$(\w+)")


class SimulationError(RuntimeError):
    def __init__(self, message, failures=(), results=None):
        super().__init__(message)
        self.failures = list(failures)
        self.results = results


@dataclass
class Job:
    name: str
    deck: str
    expect: list[str]


# output parsing

# A value that is not a finite number (nan, inf, text) is kept apart and fails only an expected
# name. The last line of a name wins, because meas prints fewer digits than a later print.
def parse_output(text):
    values = {}
    garbled = {}
    for line in text.splitlines():
        match = MEASUREMENT.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        number = NUMBER.match(match.group(2))
        value = float(number.group()) if number else math.nan
        if math.isfinite(value):
            values[name] = value
            garbled.pop(name, None)
        else:
            garbled[name] = match.group(2)
            values.pop(name, None)
    return values, garbled


def first_error(text):
    for line in text.splitlines():
        if ERRORS.search(line):
            return line.strip()
    return None


def missing(values, garbled, expect):
    absent = [name for name in expect if name.lower() not in values]
    if not absent:
        return None
    name = absent[0]
    if name.lower() in garbled:
        reason = f"{name} is not a finite number ({garbled[name.lower()]!r})"
    else:
        reason = f"{name} was not printed"
    if len(absent) > 1:
        reason += f", and {len(absent) - 1} more expected names failed"
    return reason


def results(values, expect):
    found = dict(values)
    for name in expect:
        found[name] = values[name.lower()]
    return found


# kit files

def expand(name, environment):
    def value(match):
        variable = match.group(1) or match.group(2)
        if variable not in environment:
            raise SimulationError(f"${variable} in {name!r} is not set")
        return environment[variable]

    return os.path.expanduser(VARIABLE.sub(value, name))


def stamp(path):
    status = path.stat()
    return (status.st_mtime_ns, status.st_ctime_ns, status.st_size)


def spiceinit_settings():
    path = kit.spiceinit()
    environment = kit.spice_env()
    sourcepath = []
    models = []
    for line in path.read_text(encoding="latin-1").splitlines():
        if match := SOURCEPATH.match(line):
            for entry in match.group(1).split():
                if entry.lower() == "$sourcepath":
                    continue
                folder = Path(expand(entry, environment))
                if folder not in sourcepath:
                    sourcepath.append(folder)
        elif match := OSDI.match(line):
            model = Path(expand(match.group(1).strip("'\""), environment))
            if not model.is_file():
                raise kit.KitError(f"{path} loads {model}, which is missing")
            models.append(model)
    if not sourcepath:
        raise kit.KitError(f"{path} sets no sourcepath")
    return path, sourcepath, models


_lock = threading.Lock()
_kit_memo = {}
_include_memo = {}
_version_memo = {}


def kit_state():
    with _lock:
        known = _kit_memo.get(kit.spiceinit())
        if known and all(stamp(path) == mark for path, mark in known["stamps"]):
            return known["digest"], known["sourcepath"]
        spiceinit, sourcepath, models = spiceinit_settings()
        files = [spiceinit, *models]
        stamps = [(path, stamp(path)) for path in files]
        digest = hashlib.sha256()
        for path in files:
            feed(digest, str(path), path.read_bytes())
        _kit_memo[spiceinit] = {"stamps": stamps, "digest": digest.hexdigest(), "sourcepath": sourcepath}
        return _kit_memo[spiceinit]["digest"], sourcepath


def version():
    executable = kit.ngspice()
    with _lock:
        if executable not in _version_memo:
            finished = subprocess.run(
                [executable, "-v"], env=kit.spice_env(), stdin=subprocess.DEVNULL,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
            )
            lines = [line.strip() for line in finished.stdout.splitlines() if re.search(r"\bngspice-\S+", line)]
            if finished.returncode != 0 or not lines:
                raise kit.KitError(f"ngspice -v printed no version line (exit code {finished.returncode})")
            _version_memo[executable] = lines[0]
        return _version_memo[executable]


def feed(digest, label, data):
    if isinstance(data, str):
        data = data.encode()
    digest.update(f"{label}\0{len(data)}\0".encode())
    digest.update(data)


# include closure

def directives(text, section=None, title=False, origin="deck"):
    found = []
    inside = None
    seen = section is None
    control = False
    lines = text.splitlines()[1 if title else 0:]
    for line in lines:
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            control = True
            continue
        if stripped.startswith(".endc"):
            control = False
            continue
        if control or stripped.startswith("*"):
            continue
        match = DIRECTIVE.match(re.sub(r"\s(;|//).*", "", line))
        if not match:
            continue
        kind = match.group(1).lower()
        name = next((group for group in match.group(2, 3, 4) if group is not None), None)
        if kind == "endl":
            inside = None
            continue
        if kind == "lib" and name is not None and match.group(5) is None:
            inside = name.lower()
            if section is not None and inside == section.lower():
                seen = True
            continue
        if name is None:
            raise SimulationError(f"{origin}: {line.strip()!r} names no file")
        if inside == (section.lower() if section is not None else None):
            found.append((name, match.group(5) if kind == "lib" else None))
    if not seen:
        raise SimulationError(f"section {section} not found in {origin}")
    return found


def resolve(name, parent, sourcepath, environment):
    path = Path(expand(name, environment))
    if path.is_absolute():
        candidates = [path]
    else:
        folders = ([parent] if parent is not None else []) + list(sourcepath)
        candidates = [folder / path for folder in folders]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    where = f"{parent}" if parent is not None else "the deck"
    raise SimulationError(f"include {name!r} from {where} not found (searched {', '.join(map(str, candidates))})")


def closure(names, sourcepath):
    environment = kit.spice_env()
    files = []
    done = set()
    pending = [(None, name, section) for name, section in names]
    while pending:
        parent, name, section = pending.pop(0)
        path = resolve(name, parent, sourcepath, environment)
        if (path, section) in done:
            continue
        done.add((path, section))
        if path not in files:
            files.append(path)
        text = path.read_text(encoding="latin-1")
        for child, child_section in directives(text, section, origin=str(path)):
            pending.append((path.parent, child, child_section))
    return files


def includes(deck):
    _, sourcepath = kit_state()
    return closure(directives(deck, title=True), sourcepath)


def include_digest(deck, sourcepath):
    names = (tuple(directives(deck, title=True)), tuple(sourcepath))
    with _lock:
        known = _include_memo.get(names)
        try:
            if known and all(stamp(path) == mark for path, mark in known["stamps"]):
                return known["digest"]
        except OSError:
            pass
        files = closure(names[0], sourcepath)
        stamps = [(path, stamp(path)) for path in files]
        digest = hashlib.sha256()
        for path in sorted(files):
            feed(digest, str(path), path.read_bytes())
        _include_memo[names] = {"stamps": stamps, "digest": digest.hexdigest()}
        return _include_memo[names]["digest"]


def cache_key(deck):
    kit_digest, sourcepath = kit_state()
    digest = hashlib.sha256()
    feed(digest, "deck", deck)
    feed(digest, "kit", kit_digest)
    feed(digest, "includes", include_digest(deck, sourcepath))
    feed(digest, "version", version())
    return digest.hexdigest()


# cache

def read_entry(path, expect):
    try:
        entry = json.loads(path.read_text())
        values = entry["values"]
    except (OSError, ValueError, TypeError, KeyError):
        return None
    if not isinstance(values, dict):
        return None
    for name in expect:
        value = values.get(name.lower())
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return None
    return {
        name: float(value)
        for name, value in values.items()
        if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    }


def write_entry(path, values, expect):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.stem, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump({"values": values, "expect": list(expect)}, stream, indent=1, allow_nan=False)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# running

def launch(folder, deck_file):
    """Runs ngspice on deck_file in folder; returns (exit code, output, CPU seconds of the process)."""
    process = subprocess.Popen(
        [kit.ngspice(), "-b", deck_file.name], cwd=folder, env=kit.spice_env(), stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
    )
    try:
        with process.stdout:
            output = process.stdout.read()
        # wait4 rather than wait, for the CPU time of this process alone
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, output, usage.ru_utime + usage.ru_stime


def keep_failure(build, job, output):
    failed = Path(build) / "runs" / "failed"
    failed.mkdir(parents=True, exist_ok=True)
    deck_file = failed / f"{job.name}.sp"
    deck_file.write_text(job.deck)
    (failed / f"{job.name}.out").write_text(output)
    return deck_file


def prepare(build, count):
    source = kit.spiceinit()
    folders = []
    for index in range(count):
        folder = Path(build) / "runs" / f"w{index}"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, folder / ".spiceinit")
        folders.append(folder)
    return folders


def check_job(job):
    if not re.fullmatch(r"[\w.+-]+", job.name) or job.name.startswith("."):
        raise ValueError(f"job name {job.name!r} is not a plain file-name stem")


def simulate(job, build, folders):
    """Runs job in a free run folder without the cache; returns (values, output, CPU seconds, failure)."""
    folder = folders.get()
    try:
        deck_file = folder / f"{job.name}.sp"
        deck_file.write_text(job.deck)
        code, output, seconds = launch(folder, deck_file)
        deck_file.unlink(missing_ok=True)
    finally:
        folders.put(folder)

    values, garbled = parse_output(output)
    error = first_error(output)
    if code != 0:
        reason = f"ngspice exited with code {code}" + (f": {error}" if error else "")
    else:
        reason = error or missing(values, garbled, job.expect)
    if reason:
        return None, output, seconds, (keep_failure(build, job, output), reason)
    return values, output, seconds, None


def execute(job, build, folders):
    try:
        key = cache_key(job.deck)
    except SimulationError as error:
        return None, (keep_failure(build, job, f"{error}\n"), str(error))

    entry = Path(build) / "cache" / f"{key}.json"
    cached = read_entry(entry, job.expect)
    if cached is not None:
        return results(cached, job.expect), None

    values, _, _, failure = simulate(job, build, folders)
    if failure:
        return None, failure
    write_entry(entry, values, job.expect)
    return results(values, job.expect), None


def execute_fresh(job, build, folders):
    values, output, seconds, failure = simulate(job, build, folders)
    if failure:
        return None, failure
    return (results(values, job.expect), output, seconds), None


def submission_order(jobs):
    # longest first by measurement count, so that the largest deck does not start last and hold the stage alone
    return sorted(range(len(jobs)), key=lambda index: -len(jobs[index].expect))


def run_jobs(jobs, jobs_n=None, build=Path("build"), label="ngspice"):
    jobs = list(jobs)
    return pool(jobs, jobs_n, build, label, execute, submission_order(jobs))


def run_fresh(jobs, jobs_n=None, build=Path("build"), label="ngspice"):
    """Simulates every job again, in the order given, and returns (values, output, CPU seconds) for each; a timing
    run must not read the cache, and its jobs are interleaved so that a change in the machine's load touches all
    alike."""
    return pool(jobs, jobs_n, build, label, execute_fresh, range(len(jobs)))


def pool(jobs, jobs_n, build, label, work, order):
    jobs = list(jobs)
    for job in jobs:
        check_job(job)
    workers = jobs_n if jobs_n is not None else len(os.sched_getaffinity(0))
    if workers < 1:
        raise ValueError(f"jobs_n must be at least 1, not {workers}")
    workers = max(1, min(workers, len(jobs)))
    build = Path(build)
    if not jobs:
        return []

    kit_state()
    version()
    folders = queue.Queue()
    for folder in prepare(build, workers):
        folders.put(folder)

    found = [None] * len(jobs)
    failures = []
    progress = tqdm(total=len(jobs), desc=label, unit="run", file=sys.stderr, disable=not sys.stderr.isatty())
    executor = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {executor.submit(work, jobs[index], build, folders): index for index in order}
        for future in as_completed(futures):
            values, failure = future.result()
            if failure:
                failures.append((futures[future], failure))
            else:
                found[futures[future]] = values
            progress.update()
    except BaseException:
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        executor.shutdown(wait=True)
        progress.close()

    if failures:
        failures = [failure for _, failure in sorted(failures)]
        lines = [f"  {deck}: {reason}" for deck, reason in failures]
        raise SimulationError(f"{len(failures)} of {len(jobs)} ngspice runs failed:\n" + "\n".join(lines), failures,
                              found)
    return found


def run_job(job, build=Path("build")):
    check_job(job)
    build = Path(build)
    kit_state()
    version()
    folders = queue.Queue()
    folders.put(prepare(build, 1)[0])
    values, failure = execute(job, build, folders)
    if failure:
        deck, reason = failure
        raise SimulationError(f"{deck}: {reason}", [failure])
    return values

import json
import shutil

import pytest

from items import kit, runner
from items.runner import Job, SimulationError, run_job, run_jobs

DIVIDER = """\
divider {name}
.lib cornerMOSlv.lib mos_tt
{extra}
.option num_threads=1
v1 top 0 dc 1.2
r1 top mid {upper}
r2 mid 0 1k
.control
op
let middle = v(mid)
print middle
{control}
.endc
.end
"""


def divider(name="divider", upper="1k", extra="", control=""):
    return DIVIDER.format(name=name, upper=upper, extra=extra, control=control)


@pytest.fixture
def launches(monkeypatch):
    calls = []
    original = runner.launch

    def counted(folder, deck_file):
        calls.append(deck_file.name)
        return original(folder, deck_file)

    monkeypatch.setattr(runner, "launch", counted)
    return calls


def entries(build):
    return sorted((build / "cache").glob("*.json"))


# output parsing

def test_parse_takes_first_number_and_lower_case():
    values, garbled = runner.parse_output(
        "tpd                 =  2.123593e-09 targ=  3.173593e-09 trig=  1.050000e-09\n"
        "Mixed = 2.000000e+00\n"
        "v(b)[10] = -5e-1\n"
        "pair = 0.000000e+00,1.000000e+00\n"
        "whole = 3\n"
    )
    assert values == {"tpd": 2.123593e-09, "mixed": 2.0, "v(b)[10]": -0.5, "pair": 0.0, "whole": 3.0}
    assert garbled == {}


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf", "abc", "1.2.3", "1.5k", "", "= 4"])
def test_parse_marks_non_numbers(text):
    values, garbled = runner.parse_output(f"energy = {text}\nother = 1e-15\n")
    assert "energy" not in values
    assert "energy" in garbled
    assert values == {"other": 1e-15}


def test_parse_ignores_prose():
    values, garbled = runner.parse_output(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "No. of Data Rows : 1\n"
        " Reference value :  0.00000e+00\rNo. of Data Rows : 5020\n"
        "Total elapsed time (seconds) = 0.009 \n"
    )
    assert values == {} and garbled == {}


def test_parse_last_line_wins_in_both_orders():
    values, garbled = runner.parse_output("q = 1e-15\nq = nan\n")
    assert values == {} and "q" in garbled
    values, garbled = runner.parse_output("q = nan\nq = 1e-15\n")
    assert values == {"q": 1e-15} and garbled == {}
    values, _ = runner.parse_output("q = 8.07359e-19 from= 0 to= 5e-09\nq = 8.073594e-19\n")
    assert values == {"q": 8.073594e-19}


@pytest.mark.parametrize("line", [
    "Error on line 3 or its substitute:",
    "Error: Could not find include file /nonexistent/file.sp",
    "ERROR, library file cornerMOSlv.lib, section definition mos_nope not found",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error: unknown subckt: xm1 a a 0 0 sg13_lv_nmos_nope w=1u l=0.13u",
    "Error: measure  never  when(WHEN) : out of interval",
    " meas tran never when v(b)=5 failed!",
    " .meas tran bad when v(b)=3 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.69364e-09, timestep = 1.25e-24: trouble with sw-instance s1",
    "tran simulation(s) aborted",
    "DC solution failed -",
    "    Simulation interrupted due to error!",
    "Error: parameter 'nope' not found,",
    "Warning: redefinition of .subckt sg13g2_nand2b_2, ignored",
])
def test_error_lines_are_found(line):
    assert runner.first_error(f"Circuit: test\n\n{line}\nmiddle = 6e-01\n") == line.strip()


@pytest.mark.parametrize("line", [
    "Note: No compatibility mode selected!",
    "Warning: singular matrix:  check node b",
    "Warning: Dynamic gmin stepping failed",
    "Note: Transient op finished successfully",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "error = 1.5e-03",
    "error_rise = 1.5e-03",
    "Reset re-loads circuit divider",
])
def test_harmless_lines_are_not_errors(line):
    assert runner.first_error(f"Circuit: test\n{line}\n") is None


def test_first_of_two_errors_is_named():
    text = "Error: measure  b  when(WHEN) : out of interval\nError: measure  a  when(WHEN) : out of interval\n"
    assert runner.first_error(text) == "Error: measure  b  when(WHEN) : out of interval"


def test_missing_names_the_first_failed_name():
    values, garbled = runner.parse_output("a = 1\nb = nan\n")
    assert runner.missing(values, garbled, ["a"]) is None
    assert runner.missing(values, garbled, ["b", "c"]).startswith("b is not a finite number")
    assert runner.missing(values, garbled, ["c", "b"]).startswith("c was not printed")
    assert "1 more" in runner.missing(values, garbled, ["c", "b"])


def test_job_names_must_be_file_stems(tmp_path):
    for name in ("", "../escape", "a/b", ".hidden"):
        with pytest.raises(ValueError):
            run_jobs([Job(name, divider(), ["middle"])], 1, tmp_path)


def test_worker_count_must_be_positive(tmp_path):
    with pytest.raises(ValueError):
        run_jobs([Job("divider", divider(), ["middle"])], 0, tmp_path)


def test_no_jobs_gives_no_results(tmp_path):
    assert run_jobs([], 2, tmp_path) == []


# include closure

def test_section_closure_follows_subcircuit_includes():
    names = {path.name for path in runner.includes(divider())}
    assert names == {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"}


def test_other_sections_are_not_followed(tmp_path):
    library = tmp_path / "corners.lib"
    library.write_text(".lib one\n.include first.inc\n.endl one\n.lib two\n.include second.inc\n.endl two\n")
    (tmp_path / "first.inc").write_text("* first\n")
    deck = f"title\n.lib {library} one\n"
    assert [path.name for path in runner.includes(deck)] == ["corners.lib", "first.inc"]
    with pytest.raises(SimulationError, match="second.inc"):
        runner.includes(f"title\n.lib {library} two\n")
    with pytest.raises(SimulationError, match="section three not found"):
        runner.includes(f"title\n.lib {library} three\n")


def test_including_folder_comes_before_sourcepath(tmp_path):
    (tmp_path / "sg13g2_moslv_parm.lib").write_text("* local copy\n")
    (tmp_path / "outer.inc").write_text(".include sg13g2_moslv_parm.lib\n")
    paths = runner.includes(f"title\n.include {tmp_path / 'outer.inc'}\n")
    assert paths == [(tmp_path / "outer.inc").resolve(), (tmp_path / "sg13g2_moslv_parm.lib").resolve()]


def test_sourcepath_is_searched_from_included_files(tmp_path):
    (tmp_path / "outer.inc").write_text("* wrapper\n.lib cornerMOSlv.lib mos_tt\n")
    paths = runner.includes(f"title\n.inc {tmp_path / 'outer.inc'}\n")
    assert kit.model_dir() / "sg13g2_moslv_parm.lib" in paths


def test_include_names_expand_kit_variables():
    deck = "title\n.include $PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
    assert runner.includes(deck) == [kit.cell_views()["spice"].resolve()]


def test_title_comments_and_control_lines_are_skipped(tmp_path):
    deck = ".include nowhere_title.sp\n* .include nowhere_comment.sp\n.control\n.include nowhere_control.sp\n.endc\n"
    assert runner.includes(deck) == []


@pytest.mark.parametrize("line", [
    ".include nowhere.sp",
    ".inc /nonexistent/nowhere.sp",
    ".lib nowhere.lib mos_tt",
    ".include $NOWHERE_VARIABLE/x.sp",
    ".include",
])
def test_unresolvable_includes_fail(line):
    with pytest.raises(SimulationError):
        runner.includes(f"title\n{line}\n")


def test_unresolvable_nested_include_fails(tmp_path):
    (tmp_path / "outer.inc").write_text(".include inner_missing.inc\n")
    with pytest.raises(SimulationError, match="inner_missing.inc"):
        runner.includes(f"title\n.include {tmp_path / 'outer.inc'}\n")


def test_spiceinit_models_are_found():
    _, sourcepath, models = runner.spiceinit_settings()
    assert kit.model_dir() in sourcepath
    assert kit.cell_views()["spice"].parent in sourcepath
    assert {model.name for model in models} >= {"psp103.osdi", "r3_cmc.osdi"}


def test_missing_osdi_model_fails(tmp_path, monkeypatch):
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text(kit.spiceinit().read_text() + "osdi '/nonexistent/nokit.osdi'\n")
    monkeypatch.setattr(kit, "spiceinit", lambda: spiceinit)
    with pytest.raises(kit.KitError, match="nokit.osdi"):
        runner.spiceinit_settings()


def test_spiceinit_without_sourcepath_fails(tmp_path, monkeypatch):
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text("* nothing\n")
    monkeypatch.setattr(kit, "spiceinit", lambda: spiceinit)
    with pytest.raises(kit.KitError, match="sourcepath"):
        runner.spiceinit_settings()


# cache key

@pytest.mark.ngspice
def test_key_follows_osdi_model_and_version(tmp_path, monkeypatch):
    model = tmp_path / "mosvar.osdi"
    shutil.copyfile(kit.ngspice_dir() / "osdi" / "mosvar.osdi", model)
    text = kit.spiceinit().read_text().replace("$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/mosvar.osdi", str(model))
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text(text)
    monkeypatch.setattr(kit, "spiceinit", lambda: spiceinit)

    before = runner.cache_key(divider())
    assert runner.cache_key(divider()) == before
    with model.open("ab") as stream:
        stream.write(b"\0")
    changed = runner.cache_key(divider())
    assert changed != before

    monkeypatch.setattr(runner, "version", lambda: "** ngspice-0 : other")
    assert runner.cache_key(divider()) != changed


@pytest.mark.ngspice
def test_key_follows_deck_text():
    assert runner.cache_key(divider(upper="1k")) != runner.cache_key(divider(upper="3k"))


@pytest.mark.ngspice
def test_version_line_is_read():
    assert "ngspice-" in runner.version()


# runs

@pytest.mark.ngspice
def test_good_run_returns_values(tmp_path, launches):
    values = run_job(Job("divider", divider(), ["middle"]), tmp_path)
    assert values["middle"] == pytest.approx(0.6, rel=1e-6)
    assert (tmp_path / "runs" / "w0" / ".spiceinit").read_bytes() == kit.spiceinit().read_bytes()
    assert not (tmp_path / "runs" / "w0" / "divider.sp").exists()
    assert len(launches) == 1


@pytest.mark.ngspice
def test_expected_names_keep_their_spelling(tmp_path):
    values = run_job(Job("divider", divider(), ["MIDDLE"]), tmp_path)
    assert values["MIDDLE"] == values["middle"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.ngspice
def test_results_follow_job_order(tmp_path, launches):
    uppers = ["1k", "3k", "9k", "500", "19k"]
    jobs = [Job(f"divider{index}", divider(f"d{index}", upper), ["middle"]) for index, upper in enumerate(uppers)]
    values = run_jobs(jobs, 3, tmp_path)
    expected = [1.2 * 1e3 / (1e3 + resistance) for resistance in (1e3, 3e3, 9e3, 500, 19e3)]
    assert [value["middle"] for value in values] == pytest.approx(expected, rel=1e-6)
    assert len(launches) == 5
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["w0", "w1", "w2"]


@pytest.mark.ngspice
def test_second_run_is_cached(tmp_path, launches):
    job = Job("divider", divider(), ["middle"])
    first = run_jobs([job], 1, tmp_path)
    second = run_jobs([job], 1, tmp_path)
    assert first == second
    assert len(launches) == 1
    [entry] = entries(tmp_path)
    assert json.loads(entry.read_text())["expect"] == ["middle"]
    assert not list((tmp_path / "cache").glob("*.tmp"))


@pytest.mark.ngspice
def test_changed_include_misses_cache(tmp_path, launches):
    part = tmp_path / "lower.inc"
    part.write_text("r3 mid 0 1k\n")
    job = Job("divider", divider(extra=f".include {part}"), ["middle"])
    assert run_job(job, tmp_path)["middle"] == pytest.approx(0.4, rel=1e-6)
    assert run_job(job, tmp_path)["middle"] == pytest.approx(0.4, rel=1e-6)
    assert len(launches) == 1

    part.write_text("r3 mid 0 1meg\n")
    assert run_job(job, tmp_path)["middle"] == pytest.approx(1.2 * 999.0 / 1999.0, rel=1e-3)
    assert len(launches) == 2
    assert len(entries(tmp_path)) == 2


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", [
    "{not json",
    "",
    '{"values": {}, "expect": ["middle"]}',
    '{"values": {"middle": NaN}, "expect": ["middle"]}',
    '{"values": {"middle": "0.6"}, "expect": ["middle"]}',
    '{"values": {"middle": true}, "expect": ["middle"]}',
    '{"values": [0.6], "expect": ["middle"]}',
    '{"expect": ["middle"]}',
])
def test_damaged_entry_is_simulated_again(tmp_path, launches, damage):
    job = Job("divider", divider(), ["middle"])
    run_job(job, tmp_path)
    [entry] = entries(tmp_path)
    entry.write_text(damage)

    assert run_job(job, tmp_path)["middle"] == pytest.approx(0.6, rel=1e-6)
    assert len(launches) == 2
    assert json.loads(entry.read_text())["values"]["middle"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.ngspice
def test_entry_without_a_newly_expected_name_is_simulated_again(tmp_path, launches):
    deck = divider(control="let upper = v(top) - v(mid)\nprint upper")
    run_job(Job("divider", deck, ["middle"]), tmp_path)
    [entry] = entries(tmp_path)
    stored = json.loads(entry.read_text())
    del stored["values"]["upper"]
    entry.write_text(json.dumps(stored))
    assert run_job(Job("divider", deck, ["middle", "upper"]), tmp_path)["upper"] == pytest.approx(0.6, rel=1e-6)
    assert len(launches) == 2


def failure(tmp_path, deck, expect=("middle",), name="broken"):
    with pytest.raises(SimulationError) as caught:
        run_job(Job(name, deck, list(expect)), tmp_path)
    deck_file = tmp_path / "runs" / "failed" / f"{name}.sp"
    assert str(deck_file) in str(caught.value)
    assert deck_file.read_text() == deck
    assert not entries(tmp_path)
    return str(caught.value), (tmp_path / "runs" / "failed" / f"{name}.out")


@pytest.mark.ngspice
def test_syntax_error_fails(tmp_path):
    message, output = failure(tmp_path, divider(extra="r9 mid 0 1kx y"))
    assert "Error on line" in message
    assert "unknown parameter" in output.read_text()


@pytest.mark.ngspice
def test_failed_meas_fails(tmp_path):
    control = "tran 1n 10n\nmeas tran never when v(mid)=5\nprint never"
    message, _ = failure(tmp_path, divider(control=control), ["middle"])
    assert "measure  never" in message


@pytest.mark.ngspice
def test_unprinted_name_fails(tmp_path):
    message, _ = failure(tmp_path, divider(), ["middle", "absent"])
    assert "absent was not printed" in message


@pytest.mark.ngspice
def test_non_finite_value_fails(tmp_path):
    message, _ = failure(tmp_path, divider(control="let bottom = log(v(top) - v(top))\nprint bottom"), ["bottom"])
    assert "bottom is not a finite number" in message


@pytest.mark.ngspice
def test_non_zero_exit_fails(tmp_path):
    message, _ = failure(tmp_path, divider(control="quit 3"))
    assert "exited with code 3" in message


@pytest.mark.ngspice
def test_failed_run_is_simulated_again(tmp_path, launches):
    deck = divider(control="quit 3")
    for _ in range(2):
        with pytest.raises(SimulationError):
            run_job(Job("broken", deck, ["middle"]), tmp_path)
    assert len(launches) == 2


@pytest.mark.ngspice
def test_unresolvable_include_fails(tmp_path, launches):
    message, output = failure(tmp_path, divider(extra=".include nowhere_at_all.inc"))
    assert "nowhere_at_all.inc" in message
    assert "nowhere_at_all.inc" in output.read_text()
    assert launches == []


@pytest.mark.ngspice
def test_every_failed_deck_is_named(tmp_path, launches):
    jobs = [
        Job("first_bad", divider("first", control="quit 3"), ["middle"]),
        Job("good", divider("good"), ["middle"]),
        Job("second_bad", divider("second"), ["middle", "absent"]),
    ]
    with pytest.raises(SimulationError) as caught:
        run_jobs(jobs, 2, tmp_path)
    message = str(caught.value)
    assert message.startswith("2 of 3 ngspice runs failed")
    failed = tmp_path / "runs" / "failed"
    assert str(failed / "first_bad.sp") in message
    assert str(failed / "second_bad.sp") in message
    assert [str(deck) for deck, _ in caught.value.failures] == [str(failed / "first_bad.sp"), str(failed / "second_bad.sp")]
    assert (failed / "second_bad.out").is_file()
    assert len(launches) == 3
    assert len(entries(tmp_path)) == 1

    assert run_jobs([jobs[1]], 1, tmp_path)[0]["middle"] == pytest.approx(0.6, rel=1e-6)
    assert len(launches) == 3


@pytest.mark.ngspice
def test_fresh_runs_skip_the_cache_and_return_the_output(tmp_path, launches):
    job = Job("divider", divider(control="rusage traniter"), ["middle"])
    run_jobs([job], 1, tmp_path)
    first, second = runner.run_fresh([job, job], 1, tmp_path)
    assert len(launches) == 3
    assert first[0]["middle"] == second[0]["middle"] == pytest.approx(0.6, rel=1e-6)
    assert "Transient iterations" in first[1]
    assert 0 < first[2] < 60
    assert len(entries(tmp_path)) == 1


@pytest.mark.ngspice
def test_fresh_runs_keep_the_error_rules(tmp_path, launches):
    jobs = [Job("good", divider("good"), ["middle"]), Job("bad", divider("bad"), ["middle", "absent"])]
    with pytest.raises(SimulationError) as caught:
        runner.run_fresh(jobs, 2, tmp_path)
    assert str(caught.value).startswith("1 of 2 ngspice runs failed")
    assert "absent was not printed" in str(caught.value)
    assert not entries(tmp_path)


# submission order

def test_submission_order_puts_the_longest_deck_first():
    short = Job("short", "* short\n.end\n", ["a"])
    long = Job("long", "* long\n.end\n", ["a", "b", "c"])
    middle = Job("middle", "* middle\n.end\n", ["a", "b"])
    assert runner.submission_order([short, long, middle]) == [1, 2, 0]
    assert runner.submission_order([long, short, middle]) == [0, 2, 1]


def test_submission_order_keeps_ties_in_list_order():
    first = Job("first", "* first\n.end\n", ["a"])
    second = Job("second", "* second\n.end\n", ["b"])
    assert runner.submission_order([first, second]) == [0, 1]
    assert runner.submission_order([]) == []


def test_default_workers_are_the_cores_this_process_may_use(monkeypatch, tmp_path):
    seen = []

    def stop(build, workers):
        seen.append(workers)
        raise RuntimeError("stop before any run")

    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {3, 5})
    monkeypatch.setattr(runner, "kit_state", lambda: None)
    monkeypatch.setattr(runner, "version", lambda: "ngspice-45")
    monkeypatch.setattr(runner, "prepare", stop)
    jobs = [Job(f"j{index}", f"* j{index}\n.end\n", ["a"]) for index in range(4)]
    with pytest.raises(RuntimeError, match="stop"):
        run_jobs(jobs, build=tmp_path)
    assert seen == [2]

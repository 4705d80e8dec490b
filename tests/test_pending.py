import argparse
from pathlib import Path

import pytest

from items import kit, pending, verdicts
from items.pending import PendingError, Row

CASES = Path(__file__).parent / "cases" / "pending"
SIGNOFF_PENDING = Path(__file__).parents[1] / "signoff" / "pending"
XNOR = "items:liberty:sg13g2_xnor2_1/typ/present"
# the root commit of this repository, which every clone holds
ROOT_COMMIT = "6598f644fbf3"
KIT_MISS = f"miss: kit hidden fall median 45.1 % (run: make test at commit {ROOT_COMMIT})"
DIRECT_MISS = "miss: direct worst B->Y rise 9 % (run: items compare --against direct on 2025-03-02)"

GOOD = """# rows not built or not met yet

items:liberty:sg13g2_a221oi_1/typ/present   no deck template yet
items:liberty:sg13g2_mux2_1/slow/present    slow corner comes later
own:round_trip:*                            items check round-trip is not built yet
own:methods                                 items compare --against brute is not built yet
*:replay:brute                              items replay is not built yet
own:sample:mc_*                             the Monte Carlo sample is not built yet
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def rows():
    return [Row(key, "reason", number) for number, key in enumerate([
        "own:round_trip:*", "own:methods", "*:replay:brute", "own:sample:mc_*"], 1)]


# reading

def test_read_good_file(tmp_path):
    found = pending.read(write(tmp_path, GOOD))
    assert [row.key for row in found] == [
        "items:liberty:sg13g2_a221oi_1/typ/present", "items:liberty:sg13g2_mux2_1/slow/present",
        "own:round_trip:*", "own:methods", "*:replay:brute", "own:sample:mc_*"]
    assert found[0].reason == "no deck template yet"
    assert found[0].line == 3
    assert found[3].check == "methods"


@pytest.mark.parametrize("line", [
    "own:sample:monte_carlo",
    "own the sample is not built",
    "own::x reason",
    "own:sample/x:y reason",
    ":sample:x reason",
])
def test_read_garbled_row_fails(tmp_path, line):
    path = write(tmp_path, GOOD + line + "\n")
    with pytest.raises(PendingError, match=r":9: not a pending row"):
        pending.read(path)


@pytest.mark.parametrize("key", [
    "items:liberty:sg13g2_xnor2_1//typ/present",
    "items:liberty:sg13g2_xnor2_1/any/typ/present",
    "items:liberty:sg13g2_xnor2_1/typ/present.",
    "items:liberty:sg13g2_xnor2_1/typpresent",
])
def test_read_malformed_present_row_fails(tmp_path, key):
    # each of these once took sg13g2_xnor2_1 out of the library while no present rule judged the row
    path = write(tmp_path, GOOD + f"{key}   left out for now\n")
    with pytest.raises(PendingError, match=r":9: a present row is written CELL/CORNER/present"):
        pending.read(path)


def test_read_repeated_key_fails(tmp_path):
    path = write(tmp_path, GOOD + "own:methods   listed a second time\n")
    with pytest.raises(PendingError, match="rows listed twice: own:methods"):
        pending.read(path)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="is missing"):
        pending.read(tmp_path / "pending")


def test_read_empty_file_has_no_rows(tmp_path):
    assert pending.read(write(tmp_path, "# nothing pending\n")) == []


# matching

@pytest.mark.parametrize("row_key, key", [
    ("own:round_trip:*", "own:round_trip:pmos_mobility"),
    ("own:sample:mc_*", "own:sample:mc_brute"),
    ("*:replay:brute", "items:replay:brute"),
    ("*:replay:brute", "own:replay:brute"),
    ("own:methods", "own:methods:hidden_fall"),
    ("own:methods", "own:methods"),
    ("own:*", "own:fit:smos"),
    ("items:liberty:sg13g2_a221oi_1/typ/present", "items:liberty:sg13g2_a221oi_1/typ/present"),
])
def test_matches(row_key, key):
    assert pending.matches(row_key, key)


@pytest.mark.parametrize("row_key, key", [
    ("own:round_trip:*", "own:methods:pmos_mobility"),
    ("own:sample:mc_*", "own:sample:monte_carlo"),
    ("*:replay:brute", "items:replay:smos"),
    ("own:methods", "items:methods:hidden_fall"),
    ("own:methods:hidden_fall", "own:methods"),
    ("own:methods:hidden_fall", "own:methods:hidden_rise"),
    ("own:Methods", "own:methods"),
])
def test_does_not_match(row_key, key):
    assert not pending.matches(row_key, key)


def test_listed():
    assert [row.key for row in pending.listed(rows(), "own:round_trip:nmos_width")] == ["own:round_trip:*"]
    assert pending.listed(rows(), "own:fit:brute") == []


# judging

def test_listed_miss_does_not_fail():
    verdict = pending.judge(rows(), "own:round_trip:pmos_mobility", False, "14 %")
    assert verdict.listed and not verdict.passed
    assert not verdict.fails
    assert verdict.line() == "listed miss own:round_trip:pmos_mobility: 14 %"


def test_unlisted_miss_fails():
    verdict = pending.judge(rows(), "own:fit:brute", False, "no samples")
    assert verdict.fails
    assert verdict.line() == "FAIL own:fit:brute: no samples"


def test_listed_pass_fails_as_stale():
    verdict = pending.judge(rows(), "own:methods:hidden_fall", True, "8 %")
    assert verdict.fails
    assert "remove its row" in verdict.line()
    assert verdict.line().startswith("FAIL own:methods:hidden_fall: 8 %")


def test_unlisted_pass_passes():
    verdict = pending.judge(rows(), "own:fit:brute", 1, "3 %")
    assert verdict.passed is True
    assert not verdict.fails
    assert verdict.line() == "pass own:fit:brute: 3 %"


@pytest.mark.parametrize("key", ["own:kit:typ", "items:arcs:sg13g2_buf_8", "items:reference:typ",
                                 "own:nominal:direct", "own:paths:chain"])
@pytest.mark.parametrize("passed", [True, False])
def test_accuracy_gate_raises(key, passed):
    listed = rows() + [Row(key, "excused", 9)]
    with pytest.raises(PendingError, match="accuracy gate"):
        pending.judge(listed, key, passed, "figure")


def test_accuracy_rows():
    found = pending.accuracy_rows(rows() + [Row("own:paths:chain", "r", 5), Row("items:reference:typ", "r", 6),
                                            Row("own:pathsx:chain", "r", 7)])
    assert [row.key for row in found] == ["own:paths:chain", "items:reference:typ"]


@pytest.mark.parametrize("key", ["items:*", "own:kit*:median", "own:*:x", "items:arc?:y", "own:[pn]aths:z"])
def test_accuracy_rows_by_pattern(key):
    assert [row.key for row in pending.accuracy_rows([Row(key, "r", 1)])] == [key]


@pytest.mark.parametrize("key", ["own:kits:x", "own:fit*:x", "items:liberty:*"])
def test_patterns_that_name_no_gate(key):
    assert pending.accuracy_rows([Row(key, "r", 1)]) == []


def test_absent_cells(tmp_path):
    found = pending.read(write(tmp_path, GOOD + "items:liberty:sg13g2_buf_8/typ_1p50/present  later\n"))
    assert pending.absent_cells(found, "typ") == ["sg13g2_a221oi_1"]
    assert pending.absent_cells(found, "slow") == ["sg13g2_mux2_1"]
    assert pending.absent_cells(found, "typ_1p50") == ["sg13g2_buf_8"]
    assert pending.absent_cells(found, "fast") == []


# miss text of a present row

def test_misses_one_clause():
    assert pending.misses(KIT_MISS) == [
        pending.Miss("kit", "hidden fall median 45.1 %", f"make test at commit {ROOT_COMMIT}")]


def test_misses_two_clauses():
    found = pending.misses(f"{KIT_MISS}; {DIRECT_MISS}")
    assert [miss.check for miss in found] == ["kit", "direct"]
    assert found[1].figure == "worst B->Y rise 9 %"
    assert found[1].run == "items compare --against direct on 2025-03-02"


@pytest.mark.parametrize("reason", ["left out for now", "no deck template yet", "kit median 45.1 % in make test"])
def test_reason_without_miss_is_refused(reason):
    with pytest.raises(PendingError, match="carries no measured miss"):
        pending.misses(reason)


@pytest.mark.parametrize("reason", [
    "miss: kit hidden fall median (run: make test at commit abc1234)",
    "miss: kit hidden fall median 45.1 % (run: make test)",
    "miss: kit hidden fall median 45.1 %",
    "miss: kit hidden fall median 45.1 % (run: make test at commit ABC1234)",
    "miss: kit hidden fall median 45.1 % (run: make test at commit abc12)",
    "miss: kit hidden fall median 45.1 % (run: make test on 2025-3-2)",
    "miss: kit hidden fall median 45.1 % (run: make test at commit abc1234) and more",
    "miss: 45.1 % (run: make test at commit abc1234)",
    "miss: kit 45.1 % (run: make test at commit abc1234) (run: make test at commit abc1234)",
    f"{KIT_MISS};{DIRECT_MISS}",
    f"{KIT_MISS}; left out for now",
])
def test_garbled_miss_is_refused(reason):
    with pytest.raises(PendingError, match="garbled miss"):
        pending.misses(reason)


@pytest.mark.parametrize("check", ["paths", "arcs", "nominal"])
def test_miss_of_a_check_that_skips_left_out_cells_is_refused(check):
    with pytest.raises(PendingError, match=f"names the {check} check"):
        pending.misses(f"miss: {check} worst 12 % (run: make test at commit abc1234)")


def test_miss_naming_a_check_twice_is_refused():
    with pytest.raises(PendingError, match="twice"):
        pending.misses(f"{KIT_MISS}; {KIT_MISS.replace('45.1', '44')}")


def test_present_rows():
    found = pending.present_rows([Row(XNOR, KIT_MISS, 1), Row("own:liberty:x", "r", 2),
                                  Row("corners:liberty:sg13g2_buf_8/slow/present", "r", 3),
                                  Row("items:liberty:sg13g2_buf_8/slow", "r", 4),
                                  Row("items:arcs:sg13g2_buf_8/typ/present", "r", 5)])
    assert [(row.line, cell, corner) for row, cell, corner in found] == [
        (1, "sg13g2_xnor2_1", "typ"), (3, "sg13g2_buf_8", "slow")]


# present rows against the verdict files

@pytest.fixture
def decks(tmp_path):
    folder = tmp_path / "decks"
    folder.mkdir()
    (folder / "sg13g2_xnor2_1.sp.j2").write_text("* stand-in template\n")
    return folder


def states(cells):
    # True and False stand for a pass and a measured miss
    return {cell: (("pass" if state else "miss") if isinstance(state, bool) else state, figure)
            for cell, (state, figure) in cells.items()}


def verdict_files(build, kit_cells, direct_cells, corner="typ"):
    if kit_cells is not None:
        verdicts.write(build, corner, "kit", states(kit_cells))
    if direct_cells is not None:
        verdicts.write(build, corner, "direct", states(direct_cells))


def judged(build, decks, reason, key=XNOR):
    return pending.judge_present([Row(key, reason, 4)], build, decks)


def test_present_row_without_miss_is_refused(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "45 %")}, {"sg13g2_xnor2_1": (False, "9 %")})
    [(failed, line)] = judged(tmp_path, decks, "left out for now")
    assert failed
    assert line == f"FAIL {XNOR} (line 4) carries no measured miss and the run that measured it"


def test_present_row_with_garbled_miss_is_refused(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "45 %")}, {"sg13g2_xnor2_1": (False, "9 %")})
    [(failed, line)] = judged(tmp_path, decks, "miss: kit 45 % (run: make test)")
    assert failed
    assert line.startswith(f"FAIL {XNOR} (line 4) garbled miss")


def test_left_out_cell_that_misses_is_a_listed_miss(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "hidden fall median 45.1 %")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    assert judged(tmp_path, decks, KIT_MISS) == [
        (False, f"listed miss {XNOR}: kit miss hidden fall median 45.1 %; direct pass worst 3 %")]


def test_left_out_cell_that_passes_is_stale(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (True, "hidden fall median 12 %")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS)
    assert failed
    assert line.startswith(f"FAIL {XNOR}: kit pass hidden fall median 12 %; direct pass worst 3 %;")
    assert line.endswith("now passes every check, so remove its row from signoff/pending")


@pytest.mark.parametrize("kit_passed, direct_passed", [(True, False), (False, True), (False, False)])
def test_one_miss_keeps_the_row(tmp_path, decks, kit_passed, direct_passed):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (kit_passed, "worst output fall 9 %; hidden fall median 45.1 %")},
                  {"sg13g2_xnor2_1": (direct_passed, "worst B->Y rise 9 %; 3 of 90 points miss")})
    reason = DIRECT_MISS if kit_passed else KIT_MISS
    [(failed, line)] = judged(tmp_path, decks, reason)
    assert not failed
    assert line.startswith("listed miss")


@pytest.mark.parametrize("reason, named", [(KIT_MISS, "kit"), (DIRECT_MISS, "direct"),
                                           (f"{DIRECT_MISS}; {KIT_MISS}", "kit")])
def test_row_naming_a_miss_that_now_passes_fails(tmp_path, decks, reason, named):
    kit_passed = named == "kit"
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (kit_passed, "k")}, {"sg13g2_xnor2_1": (not kit_passed, "d")})
    [(failed, line)] = judged(tmp_path, decks, reason)
    assert failed
    assert f"the {named} check gives pass, not a measured miss" in line


def test_row_standing_on_a_check_error_fails(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": ("error", "1 error, first: no kit counterpart")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS)
    assert failed
    assert "the kit check gives error, not a measured miss" in line


@pytest.mark.parametrize("figure", ["hidden fall median 45.2 %", "hidden fall median 45.1 % and more",
                                    "output fall median 45.1 %"])
def test_row_figure_that_the_check_did_not_print_fails(tmp_path, decks, figure):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, f"worst {figure}; {figure}")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS)
    assert failed
    assert "'hidden fall median 45.1 %' is not a figure that the kit check printed" in line


def test_row_naming_an_unknown_commit_fails(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "hidden fall median 45.1 %")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS.replace(ROOT_COMMIT, "0000000"))
    assert failed
    assert "commit 0000000 is not in this repository" in line


def test_check_run_accepts_this_repository_and_a_date():
    pending.check_run(f"make test at commit {ROOT_COMMIT}")
    pending.check_run("items compare --against direct on 2026-12-20")
    with pytest.raises(PendingError, match="not in this repository"):
        pending.check_run("make test at commit abc1234")


@pytest.mark.parametrize("present", [("kit",), ("direct",), ()])
def test_missing_verdict_file_fails(tmp_path, decks, present):
    cells = {"sg13g2_xnor2_1": (False, "45 %")}
    verdict_files(tmp_path, cells if "kit" in present else None, cells if "direct" in present else None)
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS)
    assert failed
    assert "is missing" in line and "never a pass" in line


def test_garbled_verdict_file_fails(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "45 %")}, None)
    path = verdicts.verdict_path(tmp_path, "typ", "direct")
    path.write_text("{not json")
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS)
    assert failed
    assert "garbled" in line


@pytest.mark.parametrize("check", ["kit", "direct"])
def test_verdict_file_without_the_cell_fails(tmp_path, decks, check):
    other = {"sg13g2_buf_8": (True, "3 %")}
    cells = {"sg13g2_xnor2_1": (False, "45 %"), **other}
    verdict_files(tmp_path, other if check == "kit" else cells, other if check == "direct" else cells)
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS)
    assert failed
    assert f"the {check} check did not judge sg13g2_xnor2_1" in line


def test_verdicts_of_another_corner_do_not_count(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "45 %")}, {"sg13g2_xnor2_1": (False, "9 %")}, "slow")
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS)
    assert failed
    assert "typ/verdicts/kit.json is missing" in line


def test_present_row_of_unknown_corner_fails(tmp_path, decks):
    [(failed, line)] = judged(tmp_path, decks, KIT_MISS, "items:liberty:sg13g2_xnor2_1/*/present")
    assert failed
    assert "unknown corner" in line


def test_cell_without_deck_template_needs_no_miss(tmp_path, decks):
    assert judged(tmp_path, decks, "no deck template yet", "items:liberty:sg13g2_ebufn_2/typ/present") == []


# present rows of cells that signoff itself can't judge

TOOL = f"tool: signoff loads Z outside its own 5.2 fF, 12 of 339 arcs items fail (run: make test at commit {ROOT_COMMIT})"
KIT_FIGURE = f"kit worst output rise median 9.1 % (run: make test at commit {ROOT_COMMIT})"
DIRECT_FIGURE = "direct worst A->Z rise 0.4 % (run: items compare --against direct on 2026-12-20)"


def test_tool_row_quotes_the_tool_and_the_checks():
    tool, found = pending.present_reason(f"{TOOL}; {KIT_FIGURE}; {DIRECT_FIGURE}")
    assert tool.text == "signoff loads Z outside its own 5.2 fF, 12 of 339 arcs items fail"
    assert tool.run == f"make test at commit {ROOT_COMMIT}"
    assert [(miss.check, miss.figure) for miss in found] == [("kit", "worst output rise median 9.1 %"),
                                                             ("direct", "worst A->Z rise 0.4 %")]


@pytest.mark.parametrize("reason, message", [
    (f"tool: signoff loads Z at another convention (run: make test on 2026-12-20); {KIT_FIGURE}", "garbled tool"),
    (f"tool: 12 of 339 arcs items fail; {KIT_FIGURE}", "garbled tool"),
    ("tool: 12 of 339 arcs items fail (run: make test)", "garbled tool"),
    (TOOL, "quotes no figure"),
    (f"{TOOL}; {KIT_FIGURE.replace(' (run', ' run')}", "garbled figure"),
    (f"{TOOL}; arcs 12 of 339 items fail (run: make test on 2026-12-20)", "names the arcs check"),
    (f"{TOOL}; {KIT_FIGURE}; {KIT_FIGURE}", "names one check twice"),
    (f"{TOOL};{KIT_FIGURE}", "garbled tool"),
])
def test_garbled_tool_row_is_refused(reason, message):
    with pytest.raises(PendingError, match=message):
        pending.present_reason(reason)


@pytest.mark.parametrize("kit_passed, direct_passed", [(True, True), (False, True), (True, False)])
def test_tool_row_stands_whatever_the_checks_give(tmp_path, decks, kit_passed, direct_passed):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (kit_passed, "worst output rise median 9.1 %")},
                  {"sg13g2_xnor2_1": (direct_passed, "worst A->Z rise 0.4 %; 0 of 90 points miss")})
    [(failed, line)] = judged(tmp_path, decks, f"{TOOL}; {KIT_FIGURE}; {DIRECT_FIGURE}")
    assert not failed
    assert line.startswith(f"listed tool row {XNOR}: kit ")


def test_tool_row_figure_that_the_check_did_not_print_fails(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (True, "worst output rise median 9.2 %")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    [(failed, line)] = judged(tmp_path, decks, f"{TOOL}; {KIT_FIGURE}")
    assert failed
    assert "'worst output rise median 9.1 %' is not a figure that the kit check printed" in line
    assert line.endswith("so write the figures measured now")


def test_tool_row_on_a_check_error_fails(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": ("error", "worst output rise median 9.1 %")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    [(failed, line)] = judged(tmp_path, decks, f"{TOOL}; {KIT_FIGURE}")
    assert failed
    assert "the kit check gives error, not a measured figure" in line


def test_tool_row_naming_an_unknown_commit_fails(tmp_path, decks):
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (True, "worst output rise median 9.1 %")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    [(failed, line)] = judged(tmp_path, decks, f"{TOOL.replace(ROOT_COMMIT, '0000000')}; {KIT_FIGURE}")
    assert failed
    assert "commit 0000000 is not in this repository" in line


# rows that make release judges

RELEASE = """release:liberty:slow/present                 make release builds this corner
release:liberty:sg13g2_xnor2_1/typ/present   make release judges this cell
own:corners:release/fast                     make release builds this corner
"""


def test_release_rows_are_read_and_left_to_make_release(tmp_path, decks, monkeypatch, capsys):
    rows = pending.read(write(tmp_path, RELEASE))
    assert [pending.release_row(row) for row in rows] == [True, True, True]
    assert pending.present_rows(rows) == [] and pending.absent_cells(rows, "typ") == []
    monkeypatch.setattr(pending, "DECKS", decks)
    assert pending.main(arguments(write(tmp_path, RELEASE), tmp_path)) == 0
    out = capsys.readouterr().out
    assert "judged by make release, not here: 3 rows" in out and "FAIL" not in out


def test_release_row_is_not_a_ci_row(tmp_path):
    rows = pending.read(write(tmp_path, GOOD + "own:corners:slow   not built\n"))
    assert not any(pending.release_row(row) for row in rows)


@pytest.mark.parametrize("key", ["release:liberty:nokit/present", "items:liberty:nokit/present"])
def test_corner_present_row_of_an_unknown_corner_fails(tmp_path, key):
    with pytest.raises(PendingError, match="a present row is written"):
        pending.read(write(tmp_path, f"{key}   not built\n"))


def test_accuracy_row_under_the_release_name_still_fails(tmp_path, capsys):
    path = write(tmp_path, "release:arcs:sg13g2_buf_8   misses\n")
    assert pending.main(arguments(path, tmp_path)) == 1
    assert "FAIL release:arcs:sg13g2_buf_8 is an accuracy gate" in capsys.readouterr().out


# the project's own list

def test_signoff_pending_lists_every_unbuilt_corner():
    rows = {row.key: row.reason for row in pending.read(SIGNOFF_PENDING)}
    for name, corner in kit.CORNERS.items():
        if name == "typ":
            continue
        reason = rows[f"own:corners:{name}"]
        assert corner.section in reason
        assert f"{corner.vdd:.2f} V" in reason and f"{corner.temp} C" in reason


def test_signoff_pending_present_rows_of_built_cells_carry_a_miss():
    for row, cell, corner in pending.present_rows(pending.read(SIGNOFF_PENDING)):
        if (pending.DECKS / f"{cell}.sp.j2").is_file():
            assert pending.present_reason(row.reason)[1]


# command

def arguments(path, build):
    return argparse.Namespace(file=path, build=build)


def test_main_judges_present_rows(tmp_path, decks, monkeypatch, capsys):
    monkeypatch.setattr(pending, "DECKS", decks)
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "hidden fall median 45.1 %")},
                  {"sg13g2_xnor2_1": (True, "worst 3 %")})
    assert pending.main(arguments(CASES / "pending", tmp_path)) == 0
    out = capsys.readouterr().out
    assert f"listed miss {XNOR}: kit miss hidden fall median 45.1 %" in out
    assert "FAIL" not in out


def test_main_refuses_present_row_without_miss(tmp_path, decks, monkeypatch, capsys):
    monkeypatch.setattr(pending, "DECKS", decks)
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (False, "45 %")}, {"sg13g2_xnor2_1": (False, "9 %")})
    text = (CASES / "pending").read_text().replace(KIT_MISS, "left out for now")
    assert pending.main(arguments(write(tmp_path, text), tmp_path)) == 1
    assert f"FAIL {XNOR} (line 2) carries no measured miss" in capsys.readouterr().out


def test_main_fails_on_stale_present_row(tmp_path, decks, monkeypatch, capsys):
    monkeypatch.setattr(pending, "DECKS", decks)
    verdict_files(tmp_path, {"sg13g2_xnor2_1": (True, "12 %")}, {"sg13g2_xnor2_1": (True, "3 %")})
    assert pending.main(arguments(CASES / "pending", tmp_path)) == 1
    assert "remove its row" in capsys.readouterr().out


def test_main_with_accuracy_row_exits_one(tmp_path, capsys):
    path = write(tmp_path, GOOD + "own:paths:chain   path check misses\n")
    assert pending.main(arguments(path, tmp_path)) == 1
    out = capsys.readouterr().out
    assert "signoff/pending: 7 rows" in out
    assert "FAIL own:paths:chain is an accuracy gate and can't stand on the pending list (line 9)" in out


def test_main_without_accuracy_row_exits_zero(tmp_path, decks, monkeypatch, capsys):
    monkeypatch.setattr(pending, "DECKS", decks)
    assert pending.main(arguments(write(tmp_path, GOOD), tmp_path)) == 0
    out = capsys.readouterr().out
    assert "signoff/pending: 6 rows" in out
    assert "FAIL" not in out


@pytest.mark.parametrize("text", [None, GOOD + "garbled\n"])
def test_main_bad_file_exits_one(tmp_path, capsys, text):
    path = write(tmp_path, text) if text is not None else tmp_path / "pending"
    assert pending.main(arguments(path, tmp_path)) == 1
    assert capsys.readouterr().out.strip()


def test_signoff_pending_keeps_the_three_state_cell_out_on_a_tool_row():
    rows = {row.key: row for row in pending.read(SIGNOFF_PENDING)}
    tool, figures = pending.present_reason(rows["items:liberty:sg13g2_ebufn_2/typ/present"].reason)
    assert "12 of 339 arcs items failed" in tool.text and "ratio of 1.88" in tool.text
    assert [figure.check for figure in figures] == ["kit"]
    assert "own:load_convention:sg13g2_ebufn_2/typ" not in rows


def test_a_run_sees_only_its_own_monte_carlo_rows():
    rows = [Row("own:methods:proof/hidden_fall", "misses at 23 %", 1), Row("own:round_trip:ci/pmos_width", "r", 2)]
    # a ci check that passes is not made stale by the proof's row, and the proof's miss stays listed
    assert not pending.judge(rows, "own:methods:ci/hidden_fall", True, "8 %").fails
    assert not pending.judge(rows, "own:methods:proof/hidden_fall", False, "23 %").fails
    assert pending.judge(rows, "own:round_trip:ci/pmos_width", True, "3 %").fails
    assert not pending.judge(rows, "own:round_trip:proof/pmos_width", True, "3 %").fails

import argparse

import pytest

from items import pending
from items.pending import PendingError, Row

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


# command

def test_main_with_accuracy_row_exits_one(tmp_path, capsys):
    path = write(tmp_path, GOOD + "own:paths:chain   path check misses\n")
    assert pending.main(argparse.Namespace(file=path)) == 1
    out = capsys.readouterr().out
    assert "signoff/pending: 7 rows" in out
    assert "FAIL own:paths:chain is an accuracy gate and can't stand on the pending list (line 9)" in out


def test_main_without_accuracy_row_exits_zero(tmp_path, capsys):
    assert pending.main(argparse.Namespace(file=write(tmp_path, GOOD))) == 0
    out = capsys.readouterr().out
    assert "signoff/pending: 6 rows" in out
    assert "FAIL" not in out


@pytest.mark.parametrize("text", [None, GOOD + "garbled\n"])
def test_main_bad_file_exits_one(tmp_path, capsys, text):
    path = write(tmp_path, text) if text is not None else tmp_path / "pending"
    assert pending.main(argparse.Namespace(file=path)) == 1
    assert capsys.readouterr().out.strip()

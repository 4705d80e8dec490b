import copy
import json
import re
import tomllib

import numpy as np
import pytest

from items import statistics
from items.statistics import StatisticsError

with open(statistics.STATISTICS, "rb") as handle:
    COMMITTED = tomllib.load(handle)

DELETE = object()


def dump(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(dump(item) for item in value) + "]"
    return repr(value)


def document(data, prefix=""):
    lines = [f"{key} = {dump(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{prefix}{key}]", document(value, f"{prefix}{key}.")]
    return "\n".join(lines)


def changed(key, value):
    data = copy.deepcopy(COMMITTED)
    *parents, last = key.split(".")
    table = data
    for parent in parents:
        table = table[parent]
    if value is DELETE:
        del table[last]
    else:
        table[last] = value
    return document(data) + "\n"


def read_text(tmp_path, text):
    path = tmp_path / "statistics.toml"
    path.write_text(text)
    return statistics.read(path)


def matrix(entry):
    return [[1.0 if row == column else entry for column in range(4)] for row in range(4)]


def with_entry(kind, row, column, value, both=False):
    rows = copy.deepcopy(COMMITTED[kind]["correlation"])
    rows[row][column] = value
    if both:
        rows[column][row] = value
    return rows


# committed file

def test_committed_file_reads():
    read = statistics.read()
    assert next(iter(COMMITTED)) == "values" and COMMITTED["values"] == statistics.STATEMENT
    assert set(read) == {"nmos", "pmos"}
    for mismatch in read.values():
        assert 3 <= mismatch.area["threshold"] <= 4
        assert mismatch.correlation.shape == (4, 4)
        off_diagonal = np.abs(mismatch.correlation[np.triu_indices(4, 1)])
        assert (off_diagonal > 0.3).sum() >= 2
        vectors = np.linalg.eigh(mismatch.correlation)[1]
        assert np.abs(vectors - vectors.T).max() > 0.1


def test_document_round_trips():
    assert tomllib.loads(document(COMMITTED)) == COMMITTED


# just inside the limits

@pytest.mark.parametrize("key, value", [
    ("nmos.threshold.area_mv_um", 1e-9),
    ("pmos.width.gradient_nm_per_um", 0),
    ("nmos.mobility.area_pct_um", 2),
    ("nmos.correlation", matrix(-0.333)),
    ("pmos.correlation", matrix(0.0)),
])
def test_limits_pass(tmp_path, key, value):
    read = read_text(tmp_path, changed(key, value))
    assert read["nmos"].correlation.shape == (4, 4)


# refusals

@pytest.mark.parametrize("key, value, message", [
    # first key
    ("values", "measured on silicon", "first key must be values"),
    ("values", DELETE, "first key must be values"),
    # missing and extra keys
    ("pmos", DELETE, r"missing \['pmos'\]"),
    ("corner", "typ", r"extra \['corner'\]"),
    ("nmos.mobility", DELETE, r"missing \['nmos.mobility'\]"),
    ("nmos.oxide", {"area_nm_um": 1.0, "gradient_nm_per_um": 0.0}, r"extra \['nmos.oxide'\]"),
    ("nmos.correlation", DELETE, r"missing \['nmos.correlation'\]"),
    ("pmos.width.area_nm_um", DELETE, r"missing \['pmos.width.area_nm_um'\]"),
    ("pmos.width.area_mv_um", 1.0, r"extra \['pmos.width.area_mv_um'\]"),
    ("pmos.threshold", 3.0, "pmos.threshold is not a table"),
    ("nmos", 3.0, "nmos is not a table"),
    # constants
    ("nmos.threshold.area_mv_um", "3.5", "nmos.threshold.area_mv_um = '3.5' is not a finite number"),
    ("nmos.threshold.area_mv_um", True, "nmos.threshold.area_mv_um = True is not a finite number"),
    ("nmos.threshold.area_mv_um", [3.5], "is not a finite number"),
    ("nmos.threshold.area_mv_um", float("nan"), "is not a finite number"),
    ("nmos.threshold.area_mv_um", float("inf"), "is not a finite number"),
    ("nmos.threshold.area_mv_um", 0, "nmos.threshold.area_mv_um must be above zero"),
    ("pmos.length.area_nm_um", -0.5, "pmos.length.area_nm_um must be above zero"),
    ("pmos.mobility.gradient_pct_per_um", -1e-9, "pmos.mobility.gradient_pct_per_um must not be negative"),
    ("nmos.width.gradient_nm_per_um", False, "is not a finite number"),
    # correlation shape and entries
    ("nmos.correlation", 0.5, "nmos.correlation is not a 4 by 4 matrix"),
    ("nmos.correlation", [], "not a 4 by 4 matrix"),
    ("nmos.correlation", matrix(0.1)[:3], "not a 4 by 4 matrix"),
    ("nmos.correlation", [row[:3] for row in matrix(0.1)[:3]], "not a 4 by 4 matrix"),
    ("nmos.correlation", [row + [0.1] for row in matrix(0.1)], "not a 4 by 4 matrix"),
    ("nmos.correlation", matrix(0.1) + [[0.1, 0.1, 0.1, 0.1]], "not a 4 by 4 matrix"),
    ("nmos.correlation", matrix(0.1)[:3] + [[0.1, 0.1, 1.0]], "not a 4 by 4 matrix"),
    ("pmos.correlation", with_entry("pmos", 0, 1, "0.4"), "pmos.correlation = '0.4' is not a finite number"),
    ("pmos.correlation", with_entry("pmos", 0, 1, True), "is not a finite number"),
    ("pmos.correlation", with_entry("pmos", 0, 1, float("nan")), "is not a finite number"),
    ("nmos.correlation", with_entry("nmos", 2, 2, 1.001), "nmos.correlation has a diagonal other than 1"),
    ("nmos.correlation", with_entry("nmos", 0, 0, 0.999), "diagonal other than 1"),
    ("nmos.correlation", with_entry("nmos", 0, 1, 1.001, both=True), r"nmos.correlation has an entry outside \[-1, 1\]"),
    ("pmos.correlation", with_entry("pmos", 3, 2, -1.001, both=True), r"entry outside \[-1, 1\]"),
    ("nmos.correlation", with_entry("nmos", 0, 1, -0.451), "nmos.correlation is not symmetric"),
    ("pmos.correlation", with_entry("pmos", 3, 1, 0.1501), "pmos.correlation is not symmetric"),
    # equal correlations c have the smallest eigenvalue 1 + 3 c, which is -0.002 here
    ("nmos.correlation", matrix(-0.334), "nmos.correlation is not positive definite"),
    ("pmos.correlation", with_entry("pmos", 0, 2, 1.0, both=True), "not positive definite"),
])
def test_garbled_statistics_fail(tmp_path, key, value, message):
    path = tmp_path / "statistics.toml"
    path.write_text(changed(key, value))
    with pytest.raises(StatisticsError, match=message) as error:
        statistics.read(path)
    assert str(path) in str(error.value)


def test_first_key_after_another_fails(tmp_path):
    text = 'note = "from the kit"\n' + changed("values", statistics.STATEMENT)
    path = tmp_path / "statistics.toml"
    path.write_text(text)
    with pytest.raises(StatisticsError, match=re.escape(f"{path}: the first key must be values")):
        statistics.read(path)


def test_syntax_error_fails(tmp_path):
    path = tmp_path / "statistics.toml"
    path.write_text(changed("values", statistics.STATEMENT).replace("[nmos]", "[nmos", 1))
    with pytest.raises(StatisticsError, match=re.escape(f"can't read statistics {path}")):
        statistics.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(StatisticsError, match="can't read statistics .*none.toml"):
        statistics.read(tmp_path / "none.toml")

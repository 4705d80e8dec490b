import argparse
import csv
import math
from pathlib import Path

import numpy as np
import pytest

from items import compare_kit, liberty
from items.compare_kit import Point, summarise

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_LIKE = CASES / "kit_like.lib"
ENERGY = ("output rise", "output fall", "hidden rise", "hidden fall")

# our side state, and the kit-like group that must serve it
ARCS = [
    {"related_pin": "A_N", "when": "B", "kit_when": "!(!B)", "sense": "positive_unate"},
    {"related_pin": "B", "when": "!A_N", "kit_when": "", "sense": "negative_unate"},
]
HIDDEN = {"pin": "A_N", "when": "!B", "kit_when": "B'"}


def kit_values(records, pin, related_pin, when, table):
    found = [
        r for r in records
        if r["pin"] == pin and r["related_pin"] == related_pin and r["when"] == when and r["table"] == table
    ]
    assert len(found) == 1
    return found[0]["values"]


def measurement(energy=1.25, timing=1.1, hidden=None, cell="demo_nand2b"):
    # our cell, off the kit-like tables by known factors
    records = liberty.read_tables(KIT_LIKE)
    hidden = energy if hidden is None else hidden
    arcs = []
    for arc in ARCS:
        entry = {
            "pin": "Y",
            "related_pin": arc["related_pin"],
            "when": arc["when"],
            "sense": arc["sense"],
            "timing_type": "combinational",
        }
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            entry[table] = (kit_values(records, "Y", arc["related_pin"], arc["kit_when"], table) * timing).tolist()
        for table in ("rise_power", "fall_power"):
            values = kit_values(records, "Y", arc["related_pin"], arc["kit_when"], table)
            entry[table.replace("power", "energy")] = (values * 1e3 * energy).tolist()
        arcs.append(entry)
    passive = {"pin": HIDDEN["pin"], "when": HIDDEN["when"]}
    for table in ("rise_power", "fall_power"):
        values = kit_values(records, HIDDEN["pin"], "", HIDDEN["kit_when"], table)
        passive[table.replace("power", "energy")] = (values * 1e3 * hidden).tolist()
    return {
        "cell": cell,
        "corner": "typ",
        "vdd": 1.2,
        "temp": 25,
        "area": 14.5,
        "ports": ["A_N", "B", "Y", "VDD", "VSS"],
        "directions": {"A_N": "input", "B": "input", "Y": "output", "VDD": "inout", "VSS": "inout"},
        "supplies": {"VDD": "primary_power", "VSS": "primary_ground"},
        "function": {"Y": "A_N | !B"},
        "leakage": [{"when": "!A_N&!B", "value": 150.0}, {"when": "A_N&B", "value": 140.0}],
        "capacitance": {"A_N": {"rise": 0.0022, "fall": 0.0021}, "B": {"rise": 0.0057, "fall": 0.0055}},
        "slews": [0.02, 0.5],
        "loads": [0.001, 0.05],
        "arcs": arcs,
        "hidden": [passive],
    }


def library(tmp_path, *cells, name="items_typ.lib"):
    path = tmp_path / name
    liberty.write_library(list(cells) or [measurement()], "typ", path)
    return path


def compare(tmp_path, path, limit=0.4, hist=None):
    return compare_kit.compare_kit(path, "typ", hist, limit, kit_path=KIT_LIKE)


def test_matching_by_when_and_fallback(tmp_path):
    result = compare(tmp_path, library(tmp_path))
    assert result.errors == [] and result.passed
    for arc in ARCS:
        kit_whens = {p.kit_when for p in result.points if p.related_pin == arc["related_pin"]}
        assert kit_whens == {arc["kit_when"]}
    assert {p.kit_when for p in result.points if p.pin == "A_N"} == {HIDDEN["kit_when"]}

    # decoys are 10 to 100 times off, so every point shows the built-in factor
    for point in result.points:
        expected = 0.25 if point.kind in ENERGY else 0.1
        assert point.error == pytest.approx(expected, abs=1e-4)
    for kind in ENERGY:
        assert result.summaries[kind].points == (8 if kind.startswith("output") else 2)
    assert result.summaries["three-state enable"].points == 0


def test_finer_grid_of_ours_lands_on_kit_points(tmp_path):
    data = measurement()
    data["slews"] = [0.02, 0.26, 0.5]
    data["loads"] = [0.001, 0.0255, 0.05]

    def refine(table):
        rows = np.array(table)
        rows = np.array([rows[0], rows.mean(axis=0), rows[1]])
        return np.column_stack([rows[:, 0], rows.mean(axis=1), rows[:, 1]]).tolist()

    for arc in data["arcs"]:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
            arc[key] = refine(arc[key])
    for key in ("rise_energy", "fall_energy"):
        values = data["hidden"][0][key]
        data["hidden"][0][key] = [values[0], sum(values) / 2, values[1]]
    result = compare(tmp_path, library(tmp_path, data))
    assert result.passed
    assert len(result.points) == 2 * 6 * 4 + 2 * 2
    assert result.summaries["output rise"].median == pytest.approx(0.25, abs=1e-4)


def test_median_just_over_limit_fails_and_just_under_passes(tmp_path):
    path = library(tmp_path)
    assert not compare(tmp_path, path, limit=0.2499).passed
    assert compare(tmp_path, path, limit=0.2501).passed

    # exactly at the median passes, the next float below fails
    median = max(compare(tmp_path, path).summaries[kind].median for kind in ENERGY)
    assert compare(tmp_path, path, limit=median).passed
    missed = compare(tmp_path, path, limit=float(np.nextafter(median, 0)))
    assert not missed.passed and missed.misses


def test_one_energy_class_misses(tmp_path):
    result = compare(tmp_path, library(tmp_path, measurement(energy=1.1, hidden=1.5)), limit=0.4)
    assert not result.passed
    assert [miss.split(":")[0] for miss in result.misses] == ["hidden rise", "hidden fall"]


def test_timing_is_not_gated(tmp_path):
    result = compare(tmp_path, library(tmp_path, measurement(timing=3.0)), limit=0.4)
    assert result.summaries["cell rise"].median == pytest.approx(2.0, abs=1e-4)
    assert result.passed


def test_worst_point_whatever_the_order():
    def point(ours):
        return Point("output rise", "demo_nand2b", "Y", "A_N", "B", "B", "rise_power", 0.02, 0.001, ours, 1.0)

    small, large = point(1.1), point(0.7)
    for points in ([small, large], [large, small]):
        summary = summarise(points)["output rise"]
        assert summary.worst is large
        assert summary.median == pytest.approx(0.2)
        assert summary.points == 2


def test_worst_point_in_a_run(tmp_path):
    data = measurement()
    data["arcs"][1]["rise_energy"][1][0] *= 1.5 / 1.25
    summary = compare(tmp_path, library(tmp_path, data)).summaries["output rise"]
    assert summary.worst.related_pin == "B"
    assert (summary.worst.slew, summary.worst.load) == (0.5, 0.001)
    assert summary.worst.error == pytest.approx(0.5, abs=1e-4)


def test_zero_kit_value():
    zero = Point("hidden rise", "c", "A", "", "B", "B", "rise_power", 0.02, None, 0.0, 0.0)
    off = Point("hidden rise", "c", "A", "", "B", "B", "rise_power", 0.02, None, 0.1, 0.0)
    assert zero.error == 0.0
    assert off.error == math.inf


def test_hidden_table_the_kit_lacks_is_noted_not_compared(tmp_path):
    data = measurement()
    data["hidden"][0]["pin"] = "B"
    result = compare(tmp_path, library(tmp_path, data))
    assert result.errors == []
    missing = [note for note in result.notes if "no hidden-power table" in note]
    assert len(missing) == 2 and all("pin B" in note for note in missing)
    assert not any(point.pin == "B" for point in result.points)
    for kind in ("hidden rise", "hidden fall"):
        compared, total = result.tables[kind]
        assert compared == total - 1
        assert f"{compared}/{total}" in compare_kit.table(result).split(kind)[1].splitlines()[0]


def test_unmatched_when_without_fallback_fails(tmp_path):
    data = measurement()
    data["arcs"][0]["when"] = "!B"
    data["hidden"] = []
    result = compare(tmp_path, library(tmp_path, data))
    # the decoy groups (!B and B') now serve it
    assert result.errors == []
    data["arcs"][0]["when"] = "A_N"
    result = compare(tmp_path, library(tmp_path, data))
    assert not result.passed and any("no kit counterpart" in error for error in result.errors)


def test_cell_not_in_kit_is_noted(tmp_path):
    path = library(tmp_path, measurement(), measurement(cell="demo_other"))
    result = compare(tmp_path, path)
    assert result.passed
    assert result.notes == ["demo_other is not in the kit Liberty, not compared"]


def test_no_energy_point_fails(tmp_path):
    result = compare(tmp_path, library(tmp_path, measurement(cell="demo_other")))
    assert not result.passed
    assert result.misses == ["no energy point was compared"]


def test_missing_library_fails(tmp_path, capsys):
    with pytest.raises(liberty.LibertyError, match="missing"):
        compare(tmp_path, tmp_path / "absent.lib")
    assert compare_kit.main(["--lib", str(tmp_path / "absent.lib"), "--hist", str(tmp_path / "hist")]) == 1
    assert "items lib" in capsys.readouterr().out


def test_garbled_library_fails(tmp_path, capsys):
    with pytest.raises(liberty.LibertyError):
        compare(tmp_path, CASES / "garbled.lib")
    with pytest.raises(liberty.LibertyError):
        compare(tmp_path, CASES / "ragged.lib")
    assert compare_kit.main(["--lib", str(CASES / "garbled.lib"), "--hist", str(tmp_path / "hist")]) == 1
    assert "does not parse" in capsys.readouterr().out


def test_garbled_kit_fails(tmp_path):
    path = library(tmp_path)
    with pytest.raises(liberty.LibertyError, match="does not parse"):
        compare_kit.compare_kit(path, "typ", None, 0.4, kit_path=CASES / "garbled.lib")
    garbled = tmp_path / "kit_garbled.lib"
    garbled.write_text(KIT_LIKE.read_text().replace('"0.0068, 0.0112"', '"0.0068, x"'))
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        compare_kit.compare_kit(path, "typ", None, 0.4, kit_path=garbled)


@pytest.mark.parametrize("limit", [-0.1, math.nan, math.inf])
def test_bad_limit_fails(tmp_path, limit):
    with pytest.raises(ValueError):
        compare(tmp_path, library(tmp_path), limit=limit)


def test_limits_file_without_kit_median_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("[nominal]\nrelative = 0.05\n")
    args = argparse.Namespace(lib=library(tmp_path), hist=tmp_path / "hist", corner="typ", limits=limits)
    assert compare_kit.main(args) == 1
    assert "[kit] median" in capsys.readouterr().out


def test_main_with_unknown_corner_fails(tmp_path):
    assert compare_kit.main(["--corner", "nokit", "--hist", str(tmp_path / "hist")]) == 1


def test_png_and_csv_are_written(tmp_path):
    hist = tmp_path / "hist"
    stale = hist / "kit_three_state_enable.png"
    hist.mkdir()
    stale.write_bytes(b"old")
    result = compare(tmp_path, library(tmp_path), hist=hist)
    for kind in ENERGY + compare_kit.TIMING_CLASSES:
        image = hist / f"kit_{compare_kit.slug(kind)}.png"
        assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not stale.exists()
    with open(hist / "kit_points.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(result.points)
    assert set(rows[0]) == set(compare_kit.COLUMNS)
    assert {row["class"] for row in rows} == set(ENERGY + compare_kit.TIMING_CLASSES)


def test_table_lists_every_class(tmp_path):
    result = compare(tmp_path, library(tmp_path))
    text = compare_kit.table(result)
    for kind in compare_kit.ENERGY_CLASSES + compare_kit.TIMING_CLASSES:
        assert kind in text
    assert "not gated" in text and "pass" in text

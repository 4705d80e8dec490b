import argparse
import csv
import math
from pathlib import Path

import numpy as np
import pytest

from items import compare_kit, kit, liberty, verdicts
from items.compare_kit import Point, Summary, summarise

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_LIKE = CASES / "kit_like.lib"
EVENTS_OURS = CASES / "events_ours.lib"
EVENTS_KIT = CASES / "events_kit.lib"
ENERGY = ("output rise", "output fall", "hidden rise", "hidden fall")

# our side state, the kit-like group that must serve it, and the kit's input-pin group added to it
ARCS = [
    {"related_pin": "A_N", "when": "B", "kit_when": "!(!B)", "sense": "positive_unate", "input": ""},
    {"related_pin": "B", "when": "!A_N", "kit_when": "", "sense": "negative_unate", "input": None},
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
    # our cell, off the kit-like event totals by known factors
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
            if arc["input"] is not None:
                # positive unate, so the output edge and the input edge agree
                values = values + kit_values(records, arc["related_pin"], "", arc["input"], table)[:, None]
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


def compare(tmp_path, path, limit=0.4, hist=None, kit_path=KIT_LIKE, absent=()):
    return compare_kit.compare_kit(path, "typ", hist, limit, kit_path=kit_path, absent=absent)


def edited(tmp_path, source, old, new, name="edited.lib"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture
def kit_file(monkeypatch):
    def use(path):
        monkeypatch.setattr(kit, "liberty_path", lambda corner_name: Path(path))

    return use


# event totals against table-to-table

def test_event_totals_pass_where_tables_differ():
    result = compare_kit.compare_kit(EVENTS_OURS, "typ", None, 0.4, kit_path=EVENTS_KIT)
    assert result.errors == [] and result.notes == [] and result.passed
    for kind in ("output rise", "output fall"):
        summary = result.summaries[kind]
        assert summary.points == 8
        assert summary.median < 0.05
        assert summary.table_median > 0.8
    first = next(p for p in result.points if p.kind == "output rise" and p.related_pin == "A_N")
    assert (first.slew, first.load) == (0.02, 0.001)
    assert first.ours == pytest.approx(0.011) and first.kit_table == pytest.approx(0.004)
    assert first.kit_input == pytest.approx(0.0065) and first.kit_input_group == "default"
    assert first.table_error == pytest.approx(1.75)
    assert first.error == pytest.approx(0.5 / 10.5)


def test_conditional_input_group_before_default():
    result = compare_kit.compare_kit(EVENTS_OURS, "typ", None, 0.4, kit_path=EVENTS_KIT)
    hidden = {p.pin: p.kit_when for p in result.points if p.kind.startswith("hidden")}
    assert hidden == {"A_N": "B'", "B": "A_N"}
    for point in result.points:
        if point.kind.startswith("hidden"):
            assert point.ours_input == point.kit_input == 0.0
            assert point.error == point.table_error


def test_input_edge_follows_the_function():
    # Y = !B while A_N is low, so Y rises on the fall of B
    result = compare_kit.compare_kit(EVENTS_OURS, "typ", None, 0.4, kit_path=EVENTS_KIT)
    first = {p.kind: p for p in result.points if p.related_pin == "B" and (p.slew, p.load) == (0.02, 0.001)}
    assert first["output rise"].kit_input == pytest.approx(0.0021)
    assert first["output fall"].kit_input == pytest.approx(0.0009)
    assert first["output rise"].kit == pytest.approx(0.0051)


def test_our_own_input_group_is_added_when_it_holds(tmp_path):
    ours = edited(tmp_path, EVENTS_OURS, 'when : "!B";', 'when : "B";')
    result = compare_kit.compare_kit(ours, "typ", None, 0.4, kit_path=EVENTS_KIT)
    point = next(p for p in result.points if p.kind == "output rise" and p.related_pin == "A_N")
    assert point.ours_input_group == "B" and point.ours_input == pytest.approx(0.0068)
    assert point.ours == pytest.approx(0.011 + 0.0068)


# matching on libraries that items lib writes

def test_matching_by_when_and_fallback(tmp_path):
    result = compare(tmp_path, library(tmp_path))
    assert result.errors == [] and result.passed
    for arc in ARCS:
        kit_whens = {p.kit_when for p in result.points if p.related_pin == arc["related_pin"]}
        assert kit_whens == {arc["kit_when"]}
        groups = {p.kit_input_group for p in result.points
                  if p.related_pin == arc["related_pin"] and p.kind in ENERGY}
        assert groups == ({"none"} if arc["input"] is None else {"default"})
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


# limits and worst picks

def test_median_just_over_limit_fails_and_just_under_passes(tmp_path):
    path = library(tmp_path)
    assert not compare(tmp_path, path, limit=0.2499).passed
    assert compare(tmp_path, path, limit=0.2501).passed

    # exactly at the median passes, the next float below fails, for the check and for the cell
    median = max(compare(tmp_path, path).summaries[kind].median for kind in ENERGY)
    held = compare(tmp_path, path, limit=median)
    assert held.passed and compare_kit.cell_verdicts(held)["demo_nand2b"][0] == "pass"
    missed = compare(tmp_path, path, limit=float(np.nextafter(median, 0)))
    assert not missed.passed and missed.misses
    assert compare_kit.cell_verdicts(missed)["demo_nand2b"][0] == "miss"


def test_one_energy_class_misses(tmp_path):
    result = compare(tmp_path, library(tmp_path, measurement(energy=1.1, hidden=1.5)), limit=0.4)
    assert not result.passed
    assert [miss.split(":")[0] for miss in result.misses] == ["hidden rise", "hidden fall"]
    state, figure = compare_kit.cell_verdicts(result)["demo_nand2b"]
    assert state == "miss"
    assert figure.startswith("worst hidden rise median 50.00 %")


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


def test_worst_class_whatever_the_order():
    empty = Summary(0, None, None, None)
    for low, high in (("output rise", "hidden fall"), ("hidden fall", "output rise")):
        summaries = {kind: empty for kind in compare_kit.ENERGY_CLASSES}
        summaries[low] = Summary(3, 0.10, 0.10, None)
        summaries[high] = Summary(3, 0.30, 0.30, None)
        assert compare_kit.worst_class(summaries) == high
    assert compare_kit.worst_class({kind: empty for kind in compare_kit.ENERGY_CLASSES}) is None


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


# events that can't be compared

def test_hidden_event_the_kit_lacks_is_counted_not_compared(tmp_path):
    data = measurement()
    data["hidden"].append(dict(data["hidden"][0], pin="B", when="A_N"))
    result = compare(tmp_path, library(tmp_path, data))
    assert result.errors == [] and result.passed
    assert result.notes == ["demo_nand2b pin B: the kit has no input-pin group for the hidden events when 'A_N', "
                            "not compared"]
    assert not any(point.pin == "B" for point in result.points)
    for kind in ("hidden rise", "hidden fall"):
        assert result.events[kind] == [1, 2]
        assert "1/2" in compare_kit.table(result).split(kind)[1].splitlines()[0]


def test_class_with_nothing_compared_fails(tmp_path):
    data = measurement()
    data["hidden"][0].update(pin="B", when="A_N")
    result = compare(tmp_path, library(tmp_path, data))
    assert result.errors == []
    assert result.misses == ["hidden rise: nothing compared (0/1 events)", "hidden fall: nothing compared (0/1 events)"]
    # the cell itself passes on its output classes and names the classes the kit can't total
    state, figure = compare_kit.cell_verdicts(result)["demo_nand2b"]
    assert state == "pass" and "hidden rise not compared (0/1 events)" in figure


def test_cell_with_no_class_compared_fails(tmp_path):
    data = measurement()
    data["hidden"][0].update(pin="B", when="A_N")
    result = compare(tmp_path, library(tmp_path, data))
    result.points = [point for point in result.points if point.cell != "demo_nand2b"]
    assert compare_kit.cell_verdicts(result)["demo_nand2b"] == ("error", "no energy point was compared")


def test_left_out_cell_stays_out_of_the_class_medians(tmp_path):
    data = measurement()
    data["hidden"][0].update(pin="B", when="A_N")
    result = compare(tmp_path, library(tmp_path, data), absent=["demo_nand2b"])
    # its uncompared hidden classes no longer fail the run, and its points leave the pooled medians
    assert result.misses == ["no energy point was compared"]
    assert result.events == {}
    assert compare_kit.cell_verdicts(result)["demo_nand2b"][0] == "pass"


def test_output_group_without_counterpart_fails(tmp_path):
    kit_path = edited(tmp_path, KIT_LIKE, 'when : "!(!B)";\n        rise_power', 'when : "!B&!B";\n        rise_power')
    result = compare(tmp_path, library(tmp_path), kit_path=kit_path)
    assert not result.passed and any("no kit counterpart" in error for error in result.errors)
    assert result.events["output rise"] == [1, 2]
    assert compare_kit.cell_verdicts(result)["demo_nand2b"][0] == "error"


def test_two_kit_groups_that_hold_fail(tmp_path):
    group = (
        '      internal_power () {\n        when : "!B";\n'
        '        rise_power (passive_2) {\n          values ("0.1, 0.1");\n        }\n'
        '        fall_power (passive_2) {\n          values ("0.1, 0.1");\n        }\n      }\n'
    )
    kit_path = edited(tmp_path, KIT_LIKE, "capacitance : 0.002;\n", "capacitance : 0.002;\n" + group)
    result = compare(tmp_path, library(tmp_path), kit_path=kit_path)
    assert not result.passed
    assert any("2 groups hold in !B" in error for error in result.errors)


def test_our_side_state_split_by_kit_conditions_fails(tmp_path):
    data = measurement()
    data["arcs"][0]["when"] = ""
    result = compare(tmp_path, library(tmp_path, data))
    assert any("split the side state" in error for error in result.errors)
    assert not result.passed


def test_output_group_whose_edge_leaves_the_function_fails(tmp_path):
    data = measurement()
    data["arcs"][0]["when"] = "!B"
    result = compare(tmp_path, library(tmp_path, data))
    assert any("an edge of A_N leaves the function" in error for error in result.errors)
    assert not result.passed


def test_kit_function_that_differs_fails(tmp_path):
    kit_path = edited(tmp_path, KIT_LIKE, 'function : "!(!A_N*B)";', 'function : "!(A_N*B)";')
    result = compare(tmp_path, library(tmp_path), kit_path=kit_path)
    assert any("is not the kit's" in error for error in result.errors)
    assert not result.passed


@pytest.mark.parametrize("when, message", [("B&C", "not a side input"), ("B&(", "operand expected"),
                                           ("B&!B", "holds in no side state")])
def test_garbled_when_fails(tmp_path, when, message):
    path = edited(tmp_path, library(tmp_path), 'when : "B";', f'when : "{when}";', "ours.lib")
    result = compare(tmp_path, path)
    assert not result.passed
    assert any(message in error for error in result.errors)


def test_cell_not_in_kit_is_noted_and_fails_its_verdict(tmp_path):
    path = library(tmp_path, measurement(), measurement(cell="demo_other"))
    result = compare(tmp_path, path)
    assert result.passed
    assert result.notes == ["demo_other is not in the kit Liberty, not compared"]
    cells = compare_kit.cell_verdicts(result)
    assert cells["demo_other"] == ("error", "not in the kit Liberty")
    assert cells["demo_nand2b"][0] == "pass"


def test_no_energy_point_fails(tmp_path):
    result = compare(tmp_path, library(tmp_path, measurement(cell="demo_other")))
    assert not result.passed
    assert result.misses == ["no energy point was compared"]


# verdict file and command

def test_verdict_file_is_written(tmp_path, kit_file, capsys):
    kit_file(KIT_LIKE)
    path = library(tmp_path, measurement(), measurement(cell="demo_other"))
    build = tmp_path / "build"
    assert compare_kit.main(["--lib", str(path), "--hist", str(tmp_path / "hist"), "--build", str(build)]) == 0
    cells = verdicts.read(build, "typ", "kit")
    assert cells["demo_other"] == ("error", "not in the kit Liberty")
    # every class is off by 25 %, so the worst is any one of them
    state, figure = cells["demo_nand2b"]
    worst, medians = figure.split("; ")
    assert state == "pass" and worst.startswith("worst ") and worst.endswith(" median 25.00 %")
    assert medians == ("energy medians output rise 25.00 %, output fall 25.00 %, hidden rise 25.00 %, "
                       "hidden fall 25.00 %")
    assert "cell demo_nand2b" in capsys.readouterr().out


def test_failed_run_leaves_no_verdict(tmp_path, kit_file):
    kit_file(KIT_LIKE)
    build = tmp_path / "build"
    verdicts.write(build, "typ", "kit", {"demo_nand2b": ("pass", "old")})
    assert compare_kit.main(["--lib", str(CASES / "garbled.lib"), "--hist", str(tmp_path / "hist"),
                             "--build", str(build)]) == 1
    with pytest.raises(verdicts.VerdictError, match="missing"):
        verdicts.read(build, "typ", "kit")


def test_missing_kit_file_fails(tmp_path, kit_file, capsys):
    kit_file(tmp_path / "absent_kit.lib")
    path = library(tmp_path)
    assert compare_kit.main(["--lib", str(path), "--hist", str(tmp_path / "hist"),
                             "--build", str(tmp_path / "build")]) == 1
    assert "missing" in capsys.readouterr().out


def test_missing_library_fails(tmp_path, capsys):
    with pytest.raises(liberty.LibertyError, match="missing"):
        compare(tmp_path, tmp_path / "absent.lib")
    assert compare_kit.main(["--lib", str(tmp_path / "absent.lib"), "--hist", str(tmp_path / "hist"),
                             "--build", str(tmp_path / "build")]) == 1
    assert "items lib" in capsys.readouterr().out


def test_garbled_library_fails(tmp_path, capsys):
    with pytest.raises(liberty.LibertyError):
        compare(tmp_path, CASES / "garbled.lib")
    with pytest.raises(liberty.LibertyError):
        compare(tmp_path, CASES / "ragged.lib")
    assert compare_kit.main(["--lib", str(CASES / "garbled.lib"), "--hist", str(tmp_path / "hist"),
                             "--build", str(tmp_path / "build")]) == 1
    assert "does not parse" in capsys.readouterr().out


def test_garbled_kit_fails(tmp_path):
    path = library(tmp_path)
    with pytest.raises(liberty.LibertyError, match="does not parse"):
        compare_kit.compare_kit(path, "typ", None, 0.4, kit_path=CASES / "garbled.lib")
    garbled = edited(tmp_path, KIT_LIKE, '"0.0068, 0.0112"', '"0.0068, x"')
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        compare_kit.compare_kit(path, "typ", None, 0.4, kit_path=garbled)


@pytest.mark.parametrize("limit", [-0.1, math.nan, math.inf])
def test_bad_limit_fails(tmp_path, limit):
    with pytest.raises(ValueError):
        compare(tmp_path, library(tmp_path), limit=limit)


def test_limits_file_without_kit_median_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("[nominal]\nrelative = 0.05\n")
    args = argparse.Namespace(lib=library(tmp_path), hist=tmp_path / "hist", corner="typ", limits=limits,
                              build=tmp_path / "build")
    assert compare_kit.main(args) == 1
    assert "[kit] median" in capsys.readouterr().out


def test_main_with_unknown_corner_fails(tmp_path):
    assert compare_kit.main(["--corner", "nokit", "--hist", str(tmp_path / "hist"),
                             "--build", str(tmp_path / "build")]) == 1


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
    assert "not gated" in text and "pass" in text and "tables %" in text


# three-state groups

def three_state_group(pin, related_pin, when, tables, direction="output"):
    group = compare_kit.Group("demo_ebuf", pin, direction, related_pin, when, "internal_power", "")
    for name, values in tables.items():
        values = np.array(values, dtype=float)
        group.tables[name] = {"index_1": np.array([0.1, 0.3]),
                              "index_2": None if values.ndim == 1 else np.array([0.01, 0.02]),
                              "values": values}
    return group


def three_state_comparison():
    # own charge of Z: 0.5 * 2.0 V squared * 0.5 pF = 1.0
    facts = {"demo_ebuf": {"Z": {"direction": "output", "function": "A", "three_state": "TE_B", "capacitance": "0.5"},
                           "A": {"direction": "input", "function": "", "three_state": ""},
                           "TE_B": {"direction": "input", "function": "", "three_state": ""}}}
    # ours: the enable on TE_B falling, the disable on TE_B rising, per side state
    ours = [three_state_group("TE_B", "", "A", {"rise_power": [0.2, 0.4], "fall_power": [10, 12]}, "input"),
            three_state_group("TE_B", "", "!A", {"rise_power": [0.3, 0.5], "fall_power": [20, 22]}, "input")]
    kit = [three_state_group("Z", "TE_B", "", {"rise_power": [[5, 6], [7, 8]], "fall_power": [[50, 60], [70, 80]]}),
           three_state_group("TE_B", "", "", {"rise_power": [0.5, 0.7], "fall_power": [9, 11]}, direction="input")]
    return compare_kit.Comparison(ours, kit, facts, facts, vdd=2.0), ours


def test_three_state_enable_takes_the_kit_output_table_at_its_smallest_load():
    comparison, ours = three_state_comparison()
    found = dict(comparison.three_state(ours[0]))
    enable = found["three-state enable"]
    # A high: Z rises on the enable, so the kit's Z rise table at its first load plus its TE_B fall
    assert [(point.table, point.slew, point.ours, point.kit) for point in enable] == [
        ("fall_power", 0.1, 10 + 1, 9 + 5), ("fall_power", 0.3, 12 + 1, 11 + 7)]
    disable = found["three-state disable"]
    # the disable has no kit output table, only the TE_B rise of the pin group, and moves no charge of Z
    assert [(point.table, point.ours, point.kit) for point in disable] == [("rise_power", 0.2, 0.5),
                                                                          ("rise_power", 0.4, 0.7)]


def test_three_state_enable_to_zero_takes_the_fall_table():
    comparison, ours = three_state_comparison()
    found = dict(comparison.three_state(ours[1]))
    assert [point.kit for point in found["three-state enable"]] == [9 + 50, 11 + 70]
    assert [point.kit for point in found["three-state disable"]] == [0.5, 0.7]


def test_three_state_kind_of_a_failed_group():
    comparison, ours = three_state_comparison()
    assert comparison.kind_of(ours[0], "fall_power") == "three-state enable"
    assert comparison.kind_of(ours[0], "rise_power") == "three-state disable"


def test_three_state_group_that_does_not_enable_fails():
    comparison, ours = three_state_comparison()
    comparison.facts["demo_ebuf"]["Z"]["three_state"] = "TE_B|!TE_B"
    with pytest.raises(liberty.LibertyError, match="does not enable Z"):
        list(comparison.three_state(ours[0]))


def test_three_state_group_over_both_levels_fails():
    comparison, ours = three_state_comparison()
    group = three_state_group("TE_B", "", "", {"rise_power": [1, 1]}, "input")
    with pytest.raises(liberty.LibertyError, match="not one level"):
        list(comparison.three_state(group))


def test_three_state_group_without_kit_counterpart_fails():
    comparison, ours = three_state_comparison()
    comparison.reference = {}
    with pytest.raises(liberty.LibertyError, match="no kit counterpart"):
        list(comparison.three_state(ours[0]))


def test_own_charge_goes_on_edges_that_move_a_three_state_output_only():
    comparison, _ = three_state_comparison()
    comparison.facts["demo_ebuf"]["Z"].update(rise_capacitance="0.25", fall_capacitance="0.75")
    assert comparison.own_charge("demo_ebuf", "Z", "rise") == pytest.approx(0.5, rel=1e-12)
    assert comparison.own_charge("demo_ebuf", "Z", "fall") == pytest.approx(1.5, rel=1e-12)
    assert comparison.own_charge("demo_ebuf", "A", "rise") == 0.0
    comparison.facts["demo_ebuf"]["Z"]["three_state"] = ""
    assert comparison.own_charge("demo_ebuf", "Z", "rise") == 0.0


def test_output_group_of_a_three_state_output_gets_its_own_charge():
    comparison, _ = three_state_comparison()
    comparison.facts["demo_ebuf"]["Z"].update(rise_capacitance="0.5", fall_capacitance="0.25")
    comparison.kit_facts = {"demo_ebuf": {"Z": {"rise_capacitance": "0.5", "fall_capacitance": "0.25"}}}
    data = three_state_group("Z", "A", "!TE_B", {"rise_power": [[1, 2], [3, 4]], "fall_power": [[5, 6], [7, 8]]})
    comparison.ours = comparison.index([data])
    comparison.reference = comparison.index(
        [three_state_group("Z", "A", "", {"rise_power": [[1, 2], [3, 4]], "fall_power": [[5, 6], [7, 8]]})])
    found = dict(comparison.output(data))
    # 0.5 * 2.0 V squared * 0.5 pF on the rise and * 0.25 pF on the fall, on top of the table
    assert [point.ours_own for point in found["output rise"]] == pytest.approx([1.0] * 4, rel=1e-12)
    assert [point.ours_own for point in found["output fall"]] == pytest.approx([0.5] * 4, rel=1e-12)
    assert [point.ours for point in found["output rise"]] == pytest.approx([2, 3, 4, 5], rel=1e-12)
    assert [point.table_error for point in found["output fall"]] == pytest.approx([0.1, 0.5 / 6, 1 / 14, 0.0625])


def test_hidden_group_of_a_three_state_cell_gets_no_own_charge():
    comparison, _ = three_state_comparison()
    data = three_state_group("A", "", "TE_B", {"rise_power": [1, 2], "fall_power": [3, 4]}, "input")
    comparison.reference = comparison.index(
        [three_state_group("A", "", "", {"rise_power": [1, 2], "fall_power": [3, 4]}, "input")])
    for _, points in comparison.hidden(data):
        assert [point.ours_own for point in points] == [0.0, 0.0]
        assert [point.error for point in points] == [0.0, 0.0]


def test_own_charge_needs_the_capacitance_and_vdd():
    comparison, _ = three_state_comparison()
    comparison.vdd = None
    with pytest.raises(liberty.LibertyError, match="needs vdd"):
        comparison.own_charge("demo_ebuf", "Z", "rise")
    comparison, _ = three_state_comparison()
    del comparison.facts["demo_ebuf"]["Z"]["capacitance"]
    with pytest.raises(liberty.LibertyError, match="needs its own capacitance"):
        comparison.own_charge("demo_ebuf", "Z", "rise")


@pytest.mark.parametrize("unit, volts", [("1V", 1.0), ("1mV", 1e-3), ("10mV", 1e-2)])
def test_voltage_unit_of_the_library(tmp_path, unit, volts):
    path = edited(tmp_path, library(tmp_path), 'voltage_unit : "1V"', f'voltage_unit : "{unit}"')
    assert compare_kit.voltage_unit(path) == pytest.approx(volts, rel=1e-12)


def test_library_without_a_voltage_unit_fails(tmp_path):
    path = edited(tmp_path, library(tmp_path), 'voltage_unit : "1V";', "")
    with pytest.raises(liberty.LibertyError, match="no voltage_unit"):
        compare_kit.voltage_unit(path)


def test_cell_energy_medians_and_the_conversion_note():
    result = compare_kit.Result(limit=0.4)
    # errors 0.6, 0.3 and 0.2, the first with its own charge
    result.points = [Point("output rise", "demo_ebuf", "Z", "A", "", "", "rise_power", 0.1, 0.01, ours, 1.0,
                           ours_own=own) for ours, own in ((1.1, 0.5), (1.3, 0.0), (1.2, 0.0))]
    result.points.append(Point("hidden fall", "demo_nand", "A", "", "B", "", "fall_power", 0.1, None, 0.5, 1.0))
    assert compare_kit.class_medians(result, "demo_ebuf", compare_kit.ENERGY_CLASSES) == "output rise 30.00 %"
    assert compare_kit.class_medians(result, "demo_nand", compare_kit.ENERGY_CLASSES) == "hidden fall 50.00 %"
    assert compare_kit.class_medians(result, "demo_other", compare_kit.ENERGY_CLASSES) == "none compared"
    assert compare_kit.converted(result, "demo_ebuf") and not compare_kit.converted(result, "demo_nand")


def test_load_map_of_a_three_state_output_reads_the_same_outside_load():
    comparison, _ = three_state_comparison()
    comparison.facts["demo_ebuf"]["Z"].update(capacitance="0.0052", rise_capacitance="0.0052",
                                              fall_capacitance="0.0052")
    comparison.kit_facts = {"demo_ebuf": {"Z": {"capacitance": "0.006", "rise_capacitance": "0.0045",
                                                "fall_capacitance": "0.0074"}}}
    # the kit's first rise point is 1 fF outside plus its 4.5 fF, its first fall point 1 fF plus 7.4 fF
    assert comparison.load_map("demo_ebuf", "Z", "cell_rise")(0.0055) == pytest.approx(0.0062)
    assert comparison.load_map("demo_ebuf", "Z", "fall_power")(0.0084) == pytest.approx(0.0062)


def test_load_map_of_a_plain_output_is_the_same_load():
    comparison, _ = three_state_comparison()
    comparison.facts["demo_ebuf"]["Z"]["three_state"] = ""
    assert comparison.load_map("demo_ebuf", "Z", "cell_rise")(0.0123) == 0.0123


def test_load_map_without_a_capacitance_fails():
    comparison, _ = three_state_comparison()
    comparison.kit_facts = {"demo_ebuf": {"Z": {}}}
    with pytest.raises(liberty.LibertyError, match="needs its capacitance in both"):
        comparison.load_map("demo_ebuf", "Z", "cell_rise")


def test_three_state_kind_of_an_active_high_enable():
    comparison, ours = three_state_comparison()
    # released while TE_B is low, so TE_B falling disables and rising enables
    comparison.facts["demo_ebuf"]["Z"]["three_state"] = "!TE_B"
    assert comparison.kind_of(ours[0], "fall_power") == "three-state disable"
    assert comparison.kind_of(ours[0], "rise_power") == "three-state enable"


# histograms

def drawn(tmp_path, monkeypatch, values):
    """What draw hands matplotlib for hidden rise points of (ours, kit), with a median of 10 %."""
    from matplotlib.axes import Axes

    seen = {}
    hist, set_title = Axes.hist, Axes.set_title

    def record_hist(self, data, **kwargs):
        seen["range"] = kwargs["range"]
        return hist(self, data, **kwargs)

    def record_title(self, label, *args, **kwargs):
        seen["title"] = label
        return set_title(self, label, *args, **kwargs)

    monkeypatch.setattr(Axes, "hist", record_hist)
    monkeypatch.setattr(Axes, "set_title", record_title)
    points = [Point("hidden rise", "c", "A", "", "B", "B", "rise_power", 0.02, None, ours, kit) for ours, kit in values]
    compare_kit.draw({"hidden rise": Summary(len(points), 0.1, 0.1, None)}, points, tmp_path / "hist")
    assert (tmp_path / "hist" / "kit_hidden_rise.png").is_file()
    return seen


@pytest.mark.parametrize("step, widened", [(0.0, True), (5e-8, True), (2e-7, False)])
def test_histogram_widens_a_flat_spread(tmp_path, monkeypatch, step, widened):
    # a spread under 1e-6 of the larger error, 1e-5 % at 10 %, counts as flat
    low, high = 100 * 0.1, 100 * (0.1 + step)
    expected = (low - 0.5, high + 0.5) if widened else (low, high)
    found = drawn(tmp_path, monkeypatch, [(1.1, 1.0), (1.1 + step, 1.0)])["range"]
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_histogram_title_counts_points_against_a_zero_kit_value(tmp_path, monkeypatch):
    # ours 0 against a kit 0 is no error and is drawn
    title = drawn(tmp_path, monkeypatch, [(1.1, 1.0), (0.1, 0.0), (0.0, 0.0)])["title"]
    assert title == "hidden rise: median 10.0 %, 3 points, 1 against a zero kit value"
    title = drawn(tmp_path, monkeypatch, [(1.1, 1.0), (0.0, 0.0)])["title"]
    assert title == "hidden rise: median 10.0 %, 2 points"

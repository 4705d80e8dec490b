import argparse
import csv
import json
import math

import pytest

from items import characterise, decks, fit, sample
from items.characterise import CharacteriseError
from items.decks import Hold, Schedule, Slot
from items.fit import FitError


# one schedule of several plans

def plan(pins, states, hold=None):
    slots = []
    for index, (before, after) in enumerate(zip(states, states[1:])):
        slots.append(Slot(index, pins[0], "rise", index == len(states) - 2, 0, dict(before), dict(after),
                          hold={"Z": hold} if hold is not None else {}))
    return Schedule(list(pins), slots)


def test_plans_run_in_turn_with_a_slot_between():
    first = plan(["A", "B"], [{"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 1, "B": 1}])
    second = plan(["A", "B"], [{"A": 0, "B": 1}, {"A": 1, "B": 1}])
    joined, maps = decks.concatenate(["A", "B"], [first, second])
    assert [slot.role for slot in joined.slots] == ["event", "event", "between", "event"]
    assert maps == [{0: 0, 1: 1}, {0: 3}]
    between = joined.slots[2]
    assert (between.before, between.after, between.pin, between.measured) == (
        {"A": 1, "B": 1}, {"A": 0, "B": 1}, "A", False)
    assert [slot.index for slot in joined.slots] == [0, 1, 2, 3]
    assert [slot.measured for slot in joined.measured()] == [True, True]


def test_a_held_level_changes_inside_the_slot_between():
    # held straight on, the level would step 2 ps before the end of the last measured slot of the first plan
    first = plan(["A"], [{"A": 0}, {"A": 1}, {"A": 0}], Hold(0, 0))
    second = plan(["A"], [{"A": 0}, {"A": 1}, {"A": 0}], Hold(1, 1))
    joined, _ = decks.concatenate(["A"], [first, second])
    assert joined.slots[2].role == "between" and joined.slots[2].before == joined.slots[2].after
    level, switch = joined.holder("Z")
    assert level == "pwl(0 {0.0*vdd} {3*slot-2*1p} {0.0*vdd} {3*slot-1p} {1*vdd})"
    assert "{2*slot} {1*1} {2*slot+1p} {0*1}" in switch and "{3*slot} {0*1} {3*slot+1p} {1*1}" in switch


def test_no_plans_give_an_empty_schedule():
    joined, maps = decks.concatenate(["A"], [Schedule(["A"]), Schedule(["A"])])
    assert joined.slots == [] and maps == [{}, {}]


# figures of one deck

def record(energy, capacitance=0.004, edge="rise", outputs=None):
    return {"energy": energy, "capacitance": capacitance, "edge": edge, "outputs": outputs or {}}


def records():
    side = (("B", 1),)
    return {
        "output": {
            (6, 6, "A", side, "rise"): record(3.0, 0.004, "rise", {"Y": {"edge": "fall", "delay": 0.2,
                                                                           "transition": 0.3}}),
            (6, 6, "A", side, "fall"): record(4.0, 0.006, "fall", {"Y": {"edge": "rise", "delay": 0.25,
                                                                           "transition": 0.35}}),
        },
        "hidden": {(6, 0, "B", (("A", 0),), "rise"): record(1.5)},
        "three_state": {},
    }


def test_rows_of_one_deck():
    rows = characterise.monte_carlo_rows(records())
    # an energy row is the cell's own energy alone, whatever charge its input takes
    assert rows == pytest.approx({
        ("Y", "A", "B", "fall", "output_energy"): 3.0, ("Y", "A", "B", "fall", "delay"): 0.2,
        ("Y", "A", "B", "fall", "transition"): 0.3, ("Y", "A", "B", "rise", "output_energy"): 4.0,
        ("Y", "A", "B", "rise", "delay"): 0.25, ("Y", "A", "B", "rise", "transition"): 0.35,
        ("B", "", "!A", "rise", "hidden_energy"): 1.5,
        ("A", "", "", "rise", "switching_capacitance"): 0.004, ("A", "", "", "fall", "switching_capacitance"): 0.006,
    })


def test_three_state_rows():
    found = records()
    side = (("A", 1),)
    found["three_state"] = {
        (6, 6, "TE_B", side, "enable"): record(8.0, 0.006, "fall", {"Z": {"edge": "rise", "delay": 0.5,
                                                                          "transition": 0.4}}),
        (6, 6, "TE_B", side, "disable"): record(0.2, 0.008, "rise"),
        (6, 6, "TE_B", side, "disable_timing"): {"edge": "rise", "output": "Z", "level": 1, "delay": 0.05},
    }
    rows = characterise.monte_carlo_rows(found)
    assert rows[("TE_B", "", "A", "fall", "enable_energy")] == pytest.approx(8.0)
    assert rows[("TE_B", "", "A", "rise", "disable_energy")] == pytest.approx(0.2)
    assert rows[("Z", "TE_B", "A", "rise", "enable_delay")] == 0.5
    assert rows[("Z", "TE_B", "A", "rise", "enable_transition")] == 0.4
    # Liberty's disable fall tables are 1 to Z
    assert rows[("Z", "TE_B", "A", "fall", "disable_delay")] == 0.05
    assert rows[("TE_B", "", "", "fall", "switching_capacitance")] == 0.006
    assert rows[("TE_B", "", "", "rise", "switching_capacitance")] == 0.008


def test_capacitance_is_the_mean_over_the_events_of_an_edge():
    found = records()
    found["output"][(6, 6, "A", (("B", 0),), "rise")] = record(2.0, 0.008, "rise", {"Y": {"edge": "rise",
                                                                                        "delay": 1, "transition": 1}})
    assert characterise.monte_carlo_rows(found)[("A", "", "", "rise", "switching_capacitance")] == \
        pytest.approx(0.006)


@pytest.mark.parametrize("kind, key, field, row", [
    ("hidden", (6, 0, "B", (("A", 0),), "rise"), "energy", "hidden_energy"),
    ("output", (6, 6, "A", (("B", 1),), "rise"), "capacitance", "switching_capacitance"),
])
@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_a_figure_that_is_not_a_number_fails(kind, key, field, row, value):
    found = records()
    found[kind][key][field] = value
    with pytest.raises(CharacteriseError, match=row):
        characterise.monte_carlo_rows(found)


# step scatter

def scattered(share):
    # sigma of the reference is 1 exactly; the differences scatter by share of it
    reference = [-1.0, 0.0, 1.0]
    return {("Y", "A", "", "rise", "delay"): reference}, {
        ("Y", "A", "", "rise", "delay"): [value + offset for value, offset in zip(reference, (-share, 0, share))]}


@pytest.mark.parametrize("share, passes", [(0.0999, True), (0.1001, False)])
def test_step_scatter_at_its_limit(share, passes):
    reference, candidate = scattered(share)
    found, failing = sample.step_scatter(reference, candidate)
    assert found[("Y", "A", "", "rise", "delay")] == (pytest.approx(share), pytest.approx(1.0))
    assert (failing == []) == passes


def test_a_common_step_error_does_not_scatter():
    reference, _ = scattered(0)
    candidate = {key: [value + 5.0 for value in values] for key, values in reference.items()}
    assert sample.step_scatter(reference, candidate)[1] == []


@pytest.mark.parametrize("candidate", [{}, {("Y", "A", "", "rise", "delay"): [1.0, 2.0]},
                                       {("Y", "A", "", "rise", "delay"): [1.0]}])
def test_step_scatter_of_other_rows_or_draws_fails(candidate):
    reference = {("Y", "A", "", "rise", "delay"): [1.0, 2.0, 3.0]} if len(candidate) else {
        ("Y", "A", "", "rise", "delay"): [1.0]}
    with pytest.raises(CharacteriseError):
        sample.step_scatter(reference, candidate or {("Y", "B", "", "rise", "delay"): [1.0]})


def test_worst_row_whatever_the_order():
    rows = [(("Y", "A", "", "rise", "delay"), (0.05, 1.0)), (("Y", "A", "", "fall", "delay"), (0.02, 0.1))]
    for order in (rows, rows[::-1]):
        assert sample.worst_row(dict(order))[0] == ("Y", "A", "", "fall", "delay")


@pytest.mark.parametrize("passed, chosen", [
    ({"200p": False, "400p": False}, "100p"),
    ({"200p": True, "400p": False}, "200p"),
    ({"200p": True, "400p": True}, "400p"),
    ({"200p": False, "400p": True}, "100p"),
])
def test_longest_ceiling_that_passes(passed, chosen):
    assert sample.choose_ceiling(passed) == chosen


# fit

def nominal():
    tables = {name: [[0.0, 0.0], [0.0, 0.0]] for name in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition", "rise_energy", "fall_energy")}
    tables["fall_energy"] = [[1.0, 2.0], [3.0, 4.0]]
    tables["cell_rise"] = [[0.1, 0.2], [0.3, 0.4]]
    return {
        "cell": "demo", "corner": "typ", "slews": [0.1, 0.3294], "loads": [0.01, 0.05],
        "arcs": [{"pin": "Y", "related_pin": "A", "when": "B", "timing_type": "combinational", **tables},
                 {"pin": "Y", "related_pin": "A", "when": "!B", "timing_type": "combinational", **tables}],
        "hidden": [{"pin": "B", "when": "!A", "rise_energy": [5.0, 6.0], "fall_energy": [7.0, 8.0]}],
        "three_state_power": [{"pin": "E", "when": "A", "rise_energy": [0.5, 0.6], "fall_energy": [9.0, 9.5]}],
        "switching_capacitance": {"A": {"rise": 0.004, "fall": 0.005}},
    }


@pytest.mark.parametrize("key, value", [
    (("Y", "A", "B", "fall", "output_energy"), 4.0),
    (("Y", "A", "B", "rise", "delay"), 0.4),
    (("B", "", "!A", "fall", "hidden_energy"), 8.0),
    (("E", "", "A", "fall", "enable_energy"), 9.5),
    (("E", "", "A", "rise", "disable_energy"), 0.6),
    (("A", "", "", "fall", "switching_capacitance"), 0.005),
    (("Z", "E", "A", "rise", "enable_delay"), None),
])
def test_nominal_value_of_each_kind(key, value):
    assert fit.nominal_value(nominal(), key, 1, 1) == value


def test_nominal_leakage_of_a_vector():
    data = {**nominal(), "leakage": [{"when": "!A&B", "value": 12.5}, {"when": "A&B", "value": 30.0}]}
    assert fit.nominal_value(data, ("", "", "A&B", "", "leakage"), 1, 1) == 30.0
    with pytest.raises(FitError, match="0 entries"):
        fit.nominal_value(data, ("", "", "A&!B", "", "leakage"), 1, 1)


@pytest.mark.parametrize("key", [("Y", "A", "C", "fall", "output_energy"), ("B", "", "A", "fall", "hidden_energy"),
                                 ("Y", "A", "B", "fall", "leakage"), ("C", "", "", "rise", "switching_capacitance")])
def test_nominal_value_that_is_not_there_fails(key):
    with pytest.raises(FitError):
        fit.nominal_value(nominal(), key, 1, 1)


def monte_carlo(values=(1.0, 2.0, 3.0, 4.0), zero=2.0, samples=4):
    return {"cell": "demo", "corner": "typ", "samples": samples, "seed": 7, "run": "ci", "ceiling": "100p",
            "sigma_point": {"i": 1, "j": 1, "slew": 0.3294, "load": 0.05},
            "rows": [{"key": ["Y", "A", "B", "fall", "output_energy"], "values": list(values), "zero": zero},
                     {"key": ["Z", "E", "A", "rise", "enable_delay"], "values": [0.5, 0.7, 0.6, 0.6],
                      "zero": 0.55}]}


def test_fit_by_hand():
    energy, delay = fit.fit_samples(monte_carlo(), nominal())
    # the nominal 4.0 plus the shift of the mean 2.5 from the zero-offset 2.0
    assert energy["mean"] == pytest.approx(4.5, rel=1e-12)
    assert energy["sigma"] == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert delay["mean"] == pytest.approx(0.6, rel=1e-12)
    assert delay["sigma"] == pytest.approx(math.sqrt(0.02 / 3), rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(samples=5), "4 finite samples of 5"),
    (lambda data: data["rows"][0]["values"].__setitem__(1, math.nan), "3 finite samples|finite samples"),
    (lambda data: data.update(cell="other"), "fitted against"),
    (lambda data: data["sigma_point"].update(load=0.01), "not at"),
    (lambda data: data.update(rows=[]), "no Monte Carlo rows"),
])
def test_fit_of_a_bad_sample_set_fails(change, message):
    data = monte_carlo()
    change(data)
    with pytest.raises(FitError, match=message):
        fit.fit_samples(data, nominal())


def test_fit_without_samples_names_the_command(tmp_path):
    with pytest.raises(FitError, match="items sample --run ci"):
        fit.fit(["demo"], "typ", "brute", tmp_path)


def test_fit_of_a_garbled_file_fails(tmp_path):
    path = sample.monte_carlo_path(tmp_path, "typ", "brute", "demo")
    path.parent.mkdir(parents=True)
    path.write_text("{not json")
    nominal_file = sample.nominal_path(tmp_path, "typ", "demo")
    nominal_file.parent.mkdir(parents=True)
    nominal_file.write_text(json.dumps(nominal()))
    with pytest.raises(FitError, match="garbled"):
        fit.fit(["demo"], "typ", "brute", tmp_path)


def test_fit_of_an_unknown_method_fails(tmp_path):
    with pytest.raises(FitError, match="not built yet"):
        fit.fit(["demo"], "typ", "nokit", tmp_path)


def test_bpv_fit_needs_the_run_whose_round_trip_it_fits(tmp_path):
    with pytest.raises(FitError, match="needs --run"):
        fit.fit(["demo"], "typ", "bpv", tmp_path)


def test_bpv_fit_without_round_trip_runs_fails(tmp_path):
    with pytest.raises(FitError, match="round_trip/sg13g2_nand2b_2.json is missing"):
        fit.fit(["sg13g2_nand2b_2"], "typ", "bpv", tmp_path, run="ci")


def test_sigma_csv(tmp_path):
    content = {"cell": "demo", "corner": "typ", "method": "brute", "run": "ci", "seed": 7, "ceiling": "100p",
               "slew": 0.3294, "load": 0.05, "rows": fit.fit_samples(monte_carlo(), nominal())}
    path = fit.write_sigma_csv({"brute": content}, tmp_path / "items_typ" / "demo.csv", "items lib")
    lines = path.read_text().splitlines()
    assert lines[1] == ("# sigma_smos is empty: smos is not fitted for this cell and sigma_bpv is empty: bpv is not "
                        "fitted for this cell")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert tuple(rows[0]) == fit.COLUMNS
    assert rows[0] == {"cell": "demo", "pin": "Y", "related_pin": "A", "when": "B", "edge": "fall",
                       "kind": "output_energy", "slew_ns": "0.3294", "load_pf": "0.05", "mean": "4.5",
                       "sigma_brute": f"{math.sqrt(5 / 3):.6g}", "sigma_smos": "", "sigma_bpv": "", "samples": "4",
                       "seed": "7", "run": "ci"}


def test_sigma_csv_path_sits_beside_the_library(tmp_path):
    assert fit.sigma_csv_path(tmp_path / "items_typ.lib", "demo") == tmp_path / "items_typ" / "demo.csv"


def test_a_refused_statistics_file_fails_the_run(monkeypatch, capsys, tmp_path):
    from items import statistics

    def refuse(*_):
        raise statistics.StatisticsError("data/statistics.toml: nmos.correlation is not symmetric")

    monkeypatch.setattr(statistics, "read", refuse)
    args = argparse.Namespace(run=None, cells=["sg13g2_nand2b_2"], n=4, seed=7, corner="typ", build=tmp_path,
                              jobs=1)
    assert sample.main(args) == 1
    assert "items sample failed: data/statistics.toml: nmos.correlation is not symmetric" in capsys.readouterr().out


def test_sigma_csv_with_the_smos_column(tmp_path):
    brute = {"cell": "demo", "corner": "typ", "method": "brute", "run": "ci", "seed": 7, "ceiling": "100p",
             "slew": 0.3294, "load": 0.05, "rows": fit.fit_samples(monte_carlo(), nominal())}
    smos = {**brute, "method": "smos", "rows": [{**row, "sigma": 2 * row["sigma"]} for row in brute["rows"]]}
    path = fit.write_sigma_csv({"brute": brute, "smos": smos}, tmp_path / "demo.csv", "items lib")
    lines = path.read_text().splitlines()
    assert lines[1] == "# sigma_bpv is empty: bpv is not fitted for this cell"
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert rows[0]["sigma_smos"] == f"{2 * math.sqrt(5 / 3):.6g}" and rows[0]["sigma_bpv"] == ""
    with pytest.raises(FitError, match="the smos fit is of run proof"):
        fit.write_sigma_csv({"brute": brute, "smos": {**smos, "run": "proof"}}, tmp_path / "demo.csv", "items lib")
    smos["rows"] = smos["rows"][:1]
    with pytest.raises(FitError, match="the smos fit holds other rows"):
        fit.write_sigma_csv({"brute": brute, "smos": smos}, tmp_path / "demo.csv", "items lib")


def test_sigma_csv_with_the_bpv_column_and_a_leakage_row(tmp_path):
    data = {**nominal(), "leakage": [{"when": "A&B", "value": 30.0}]}
    content = monte_carlo()
    content["rows"].append({"key": ["", "", "A&B", "", "leakage"], "values": [29.0, 31.0, 30.0, 30.0], "zero": 30.0})
    brute = {"cell": "demo", "corner": "typ", "method": "brute", "run": "ci", "seed": 7, "ceiling": "100p",
             "slew": 0.3294, "load": 0.05, "rows": fit.fit_samples(content, data)}
    # bpv is fitted on the round-trip runs, whose seed is their own
    bpv = {**brute, "method": "bpv", "seed": 11, "rows": [{**row, "sigma": 3 * row["sigma"]} for row in brute["rows"]]}
    path = fit.write_sigma_csv({"brute": brute, "smos": {**brute, "method": "smos"}, "bpv": bpv},
                               tmp_path / "demo.csv", "items lib")
    lines = path.read_text().splitlines()
    assert "sensitivities fitted on the round-trip runs (seed 11)" in lines[1]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    leakage = rows[-1]
    assert (leakage["kind"], leakage["slew_ns"], leakage["load_pf"], leakage["mean"]) == ("leakage", "", "", "30")
    assert leakage["sigma_bpv"] == f"{3 * math.sqrt(2 / 3):.6g}" and leakage["seed"] == "7"
    with pytest.raises(FitError, match="the bpv fit is of run proof"):
        fit.write_sigma_csv({"brute": brute, "bpv": {**bpv, "run": "proof"}}, tmp_path / "demo.csv", "items lib")
    with pytest.raises(FitError, match="the smos fit is of run ci with seed 11"):
        fit.write_sigma_csv({"brute": brute, "smos": {**brute, "seed": 11}}, tmp_path / "demo.csv", "items lib")


class Leaky:
    """The parts of a characterisation that the Monte Carlo reduction of leakage uses."""
    def __init__(self):
        self.inputs = ["A"]
        self.vdd = 1.2
        self.cell = type("Cell", (), {"name": "demo"})

    leakage_power = characterise.Characterisation.leakage_power
    leakage_rows = characterise.Characterisation.leakage_rows


def test_leakage_rows_of_one_deck_by_hand():
    rows = Leaky().leakage_rows({"l0_vdd": 1e-11, "l0_vss": 1.1e-11, "l1_vdd": 2e-11, "l1_vss": 2e-11})
    # 10 pA from 1.2 V is 12 pW
    assert rows == {("", "", "!A", "", "leakage"): pytest.approx(12.0, rel=1e-12),
                    ("", "", "A", "", "leakage"): pytest.approx(24.0, rel=1e-12)}


@pytest.mark.parametrize("values, message", [({"l0_vdd": 1e-11, "l0_vss": 1e-11}, "no 'l1_vdd'"),
                                             ({"l0_vdd": math.nan, "l0_vss": 0, "l1_vdd": 0, "l1_vss": 0}, "is nan")])
def test_a_missing_or_bad_leakage_figure_fails(values, message):
    with pytest.raises(CharacteriseError, match=message):
        Leaky().leakage_rows(values)


def test_an_odd_number_of_results_fails():
    with pytest.raises(CharacteriseError, match="3 Monte Carlo results, not two a sample"):
        sample.sample_rows(Leaky(), [], [{}, {}, {}])


def test_row_text_of_each_kind_of_row():
    assert sample.row_text(("Y", "A", "B", "rise", "delay")) == "A->Y rise delay when B"
    assert sample.row_text(("A", "", "", "fall", "switching_capacitance")) == "A fall switching_capacitance when 1"
    assert sample.row_text(("", "", "!A_N&B", "", "leakage")) == "leakage when !A_N&B"

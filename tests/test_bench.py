import resource

import pytest

from items import bench, measure, runner
from items.bench import BenchError

CONFIG = """\
repeats = {repeats}
baseline = "{baseline}"

[reference]
options = "reltol=1e-6"
ceiling = "1p"

[twin]
options = "reltol=1e-6 chgtol=1e-14"
ceiling = "{twin}"

[[setting]]
name = "before"
options = "reltol=1e-5 trtol=0.5"
ceiling = "50p"

[[setting]]
name = "faster"
options = "reltol=1e-5 trtol=2 chgtol=1e-15"
ceiling = "100p"

[[deck]]
cell = "sg13g2_buf_8"
kind = "{kind}"
slews = [0.0186, 2.5074]
{loads}
"""


def config_file(tmp_path, repeats=3, baseline="before", twin="2p", kind="output", loads="loads = [0.001, 2.4]"):
    path = tmp_path / "bench.toml"
    path.write_text(CONFIG.format(repeats=repeats, baseline=baseline, twin=twin, kind=kind, loads=loads))
    return path


def key(quantity, slew=0.3294, pin="A"):
    output = "X" if quantity in ("delay", "transition") else ""
    return ("sg13g2_buf_8", "output", slew, 0.001, pin, (), "rise", output, quantity)


# bounds

@pytest.mark.parametrize("quantity, reference, inside, past", [
    ("delay", 0.100, 0.10099, 0.10101),
    ("delay", 0.010, 0.01049, 0.01051),
    ("transition", 0.200, 0.19801, 0.19799),
    ("transition", 0.020, 0.02049, 0.02051),
    ("energy", 50.0, 50.249, 50.251),
    ("energy", 2.0, 1.901, 1.899),
    ("energy", -3.0, -3.099, -3.101),
    ("capacitance", 0.02, 0.020099, 0.020101),
    ("capacitance", 0.004, 0.003931, 0.003929),
])
def test_score_just_inside_and_just_past_each_bound(quantity, reference, inside, past):
    assert bench.score(quantity, inside, reference) < 1
    assert bench.score(quantity, past, reference) > 1


def test_reference_of_a_figure_sets_its_bound():
    # a factor of two in the reference changes the bound, and the score with it
    assert bench.bound("delay", 0.2) == pytest.approx(0.002)
    assert bench.bound("delay", 0.01) == pytest.approx(0.0005)
    assert bench.bound("energy", -40.0) == pytest.approx(0.2)
    assert bench.bound("energy", 4.0) == pytest.approx(0.1)
    assert bench.bound("capacitance", 0.02) == pytest.approx(0.0001)
    assert bench.bound("capacitance", 0.004) == pytest.approx(0.00007)


def full(values):
    return {key(quantity, slew): value for (quantity, slew), value in values.items()}


REFERENCE = full({("delay", 0.1): 0.1, ("delay", 0.2): 0.2, ("transition", 0.1): 0.05, ("energy", 0.1): 10.0,
                  ("capacitance", 0.1): 0.003})


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_worst_score_is_the_largest_in_either_order(order):
    found = full({("delay", 0.1): 0.1005, ("delay", 0.2): 0.203, ("transition", 0.1): 0.05, ("energy", 0.1): 10.0,
                  ("capacitance", 0.1): 0.003})
    found = dict(list(found.items())[::order])
    reference = dict(list(REFERENCE.items())[::order])
    worst = bench.worst_scores(found, reference)
    assert worst["delay"][0] == pytest.approx(1.5)
    assert worst["delay"][1] == key("delay", 0.2)
    assert worst["transition"][0] == worst["energy"][0] == worst["capacitance"][0] == 0


def test_missing_reference_figure_fails():
    found = dict(REFERENCE)
    reference = dict(REFERENCE)
    del reference[key("delay", 0.2)]
    with pytest.raises(BenchError, match="missing from the reference"):
        bench.worst_scores(found, reference)


def test_missing_run_figure_fails():
    found = dict(REFERENCE)
    del found[key("energy", 0.1)]
    with pytest.raises(BenchError, match="missing from the run"):
        bench.worst_scores(found, REFERENCE)


def test_subset_without_a_quantity_fails():
    reference = {name: value for name, value in REFERENCE.items() if name[-1] != "transition"}
    with pytest.raises(BenchError, match="no transition"):
        bench.worst_scores(dict(reference), reference)


# figures of reduced records

def test_figures_take_every_quantity_and_the_disable_delay():
    records = {
        (0, 1, "A", (), "rise"): {"energy": 5.0, "capacitance": 0.003,
                                  "outputs": {"X": {"delay": 0.1, "transition": 0.2}}},
        (0, 1, "TE_B", (("A", 1),), "disable_timing"): {"output": "Z", "delay": 0.3},
        (0, 1, "B", (), "fall"): {"energy": -1.0, "capacitance": 0.004, "outputs": {}},
        (0, 0, "B", (), "fall"): {"energy": -2.0, "capacitance": 0.005, "outputs": {}},
    }
    deck = bench.Deck("sg13g2_buf_8", "output", (0.0186,), (0.002,))
    found = bench.figures(deck, records, {(0, 1): (0.0186, 0.002), (0, 0): (0.0186, 0.001)})
    point = ("sg13g2_buf_8", "output", 0.0186, 0.002)
    first = ("sg13g2_buf_8", "output", 0.0186, 0.001)
    # the capacitance counts at the grid's first point alone, where the library takes it
    assert found == {
        (*point, "A", (), "rise", "", "energy"): 5.0,
        (*point, "A", (), "rise", "X", "delay"): 0.1,
        (*point, "A", (), "rise", "X", "transition"): 0.2,
        (*point, "TE_B", (("A", 1),), "disable_timing", "Z", "delay"): 0.3,
        (*point, "B", (), "fall", "", "energy"): -1.0,
        (*first, "B", (), "fall", "", "energy"): -2.0,
        (*first, "B", (), "fall", "", "capacitance"): 0.005,
    }


def test_hidden_records_give_no_capacitance():
    records = {(0, 0, "B", (), "fall"): {"energy": -2.0, "capacitance": 0.005, "outputs": {}}}
    deck = bench.Deck("sg13g2_nand2b_2", "hidden", (0.0186,), ())
    found = bench.figures(deck, records, {(0, 0): (0.0186, 0.001)})
    assert [name[-1] for name in found] == ["energy"]


# usage

USAGE = """\
Transient iterations = 1200

Transient analysis time = 0.50
p0_0s1_qvdd = 1e-15
Transient iterations = 800
Transient analysis time = 0.25
"""


def test_usage_sums_over_the_transients():
    assert bench.usage(USAGE, 2, "deck") == (2000, pytest.approx(0.75))


def test_usage_with_a_missing_transient_fails():
    with pytest.raises(BenchError, match="analysis time 2 times for 3 transients"):
        bench.usage(USAGE.replace("Transient iterations = 800\n", "Transient iterations = 800\n"
                                  "Transient iterations = 7\n"), 3, "deck")


@pytest.mark.parametrize("text", ["Transient iterations = many", "Transient analysis time = -",
                                  "Transient iterations ="])
def test_garbled_usage_fails(text):
    with pytest.raises(BenchError):
        bench.usage(USAGE + text + "\n", 3, "deck")


def test_output_without_usage_fails():
    with pytest.raises(BenchError, match="0 times for 1 transients"):
        bench.usage("p0_0s1_qvdd = 1e-15\n", 1, "deck")


# medians, ratios and the choice

def test_median_of_an_odd_count_is_one_run():
    assert bench.median([3.0, 1.0, 2.0]) == 2.0
    with pytest.raises(BenchError):
        bench.median([1.0, 2.0])


def measured(before_seconds, faster_seconds, faster_delay=0.1):
    figures = dict(REFERENCE)
    slower = dict(REFERENCE)
    slower[key("delay", 0.1)] = faster_delay
    return {
        "before": {"figures": figures, "seconds": before_seconds, "iterations": [100.0, 100.0, 100.0]},
        "faster": {"figures": slower, "seconds": faster_seconds, "iterations": [60.0, 80.0, 70.0]},
    }


def test_ratios_are_taken_within_each_repeat(tmp_path):
    config = bench.read_config(config_file(tmp_path))
    rows = bench.score_rows(config, measured([10.0, 30.0, 20.0], [9.0, 12.0, 13.0]), REFERENCE)
    assert [row["name"] for row in rows] == ["before", "faster"]
    assert rows[0]["cpu_ratio"] == 1.0
    # 0.9, 0.4 and 0.65 within the repeats; the ratio of the medians would be 0.6
    assert rows[1]["cpu_ratio"] == pytest.approx(0.65)
    assert rows[1]["cpu_range"] == (pytest.approx(0.4), pytest.approx(0.9))
    assert rows[1]["iteration_ratio"] == pytest.approx(0.7)
    assert rows[1]["seconds"] == 12.0


def row(name, ratio, score):
    return {"name": name, "iteration_ratio": ratio, "cpu_ratio": 1.0,
            "worst": {"delay": (score, None), "transition": (0.1, None), "energy": (0.1, None),
                      "capacitance": (0.1, None)}}


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_choice_is_the_fastest_within_the_margin_in_either_order(order):
    rows = [row("slow", 1.0, 0.2), row("fast", 0.6, 0.5), row("fastest", 0.4, 0.76)][::order]
    assert bench.choose(rows) == "fast"


def test_choice_keeps_a_score_at_the_margin_and_drops_one_past_it():
    assert bench.choose([row("slow", 1.0, 0.2), row("fast", 0.6, 0.75)]) == "fast"
    assert bench.choose([row("slow", 1.0, 0.2), row("fast", 0.6, 0.7501)]) == "slow"
    assert bench.choose([row("slow", 1.0, 0.8)]) is None


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_equally_cheap_settings_are_split_by_their_worst_score(order):
    rows = [row("thin", 0.60, 0.70), row("wide", 0.69, 0.50)][::order]
    assert bench.choose(rows) == "wide"


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_a_setting_just_past_the_cost_band_is_not_equal(order):
    rows = [row("thin", 0.60, 0.70), row("wide", 0.7001, 0.50)][::order]
    assert bench.choose(rows) == "thin"


def test_current_setting_is_found_among_the_candidates(tmp_path, monkeypatch):
    config = bench.read_config(config_file(tmp_path))
    monkeypatch.setattr(measure, "NOMINAL_OPTIONS", "reltol=1e-5 trtol=2 chgtol=1e-15")
    monkeypatch.setattr(measure, "MAX_STEP", "100p")
    assert bench.current(config) == "faster"
    monkeypatch.setattr(measure, "MAX_STEP", "60p")
    assert bench.current(config) is None


# configuration

def test_config_is_read(tmp_path):
    config = bench.read_config(config_file(tmp_path))
    assert config.reference.ceiling == "1p" and config.twin.ceiling == "2p"
    assert config.twin.options == "reltol=1e-6 chgtol=1e-14"
    assert [item.name for item in config.settings] == ["before", "faster"]
    assert config.decks[0].loads == (0.001, 2.4)


def test_project_config_is_read():
    config = bench.read_config()
    assert config.baseline in [item.name for item in config.settings]
    assert {deck.kind for deck in config.decks} == set(bench.KINDS)


@pytest.mark.parametrize("change, match", [
    ({"repeats": 4}, "odd count"),
    ({"repeats": 1}, "odd count"),
    ({"baseline": "nokit"}, "baseline"),
    ({"twin": "2ns"}, "ceiling"),
    ({"kind": "hidden"}, "smallest load"),
    ({"loads": ""}, "loads"),
    ({"loads": "loads = [0.001, -2.4]"}, "positive"),
    ({"kind": "leakage"}, "unknown kind"),
    ({"loads": "load_positions = [0, 1.5]"}, "whole numbers"),
    ({"loads": "load_positions = []"}, "whole numbers"),
    ({"loads": "loads = [0.001]\nload_positions = [0]"}, "either loads or load_positions"),
])
def test_bad_config_fails(tmp_path, change, match):
    with pytest.raises(BenchError, match=match):
        bench.read_config(config_file(tmp_path, **change))


def test_missing_or_garbled_config_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.read_config(tmp_path / "absent.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("repeats = = 3\n")
    with pytest.raises(BenchError):
        bench.read_config(path)


class Grid:
    slews = [0.0186, 0.3294, 2.5074]
    loads = [0.001, 0.01, 2.4]


def test_points_follow_the_grid():
    deck = bench.Deck("sg13g2_buf_8", "output", (0.0186, 2.5074), (2.4,))
    assert bench.deck_points(deck, Grid) == [((0, 2), 0.0186, 2.4), ((2, 2), 2.5074, 2.4)]
    hidden = bench.Deck("sg13g2_buf_8", "hidden", (0.3294,), ())
    assert bench.deck_points(hidden, Grid) == [((1, 0), 0.3294, 0.001)]


def test_load_positions_count_from_either_end():
    deck = bench.Deck("sg13g2_buf_8", "three_state", (0.3294,), (), (0, -1))
    assert bench.deck_points(deck, Grid) == [((1, 0), 0.3294, 0.001), ((1, 2), 0.3294, 2.4)]


@pytest.mark.parametrize("position", [3, -4])
def test_load_position_past_the_grid_fails(position):
    with pytest.raises(BenchError, match="outside the grid"):
        bench.deck_points(bench.Deck("sg13g2_buf_8", "three_state", (0.3294,), (), (position,)), Grid)


@pytest.mark.parametrize("slews, loads", [((0.0187,), (2.4,)), ((0.0186,), (2.5,))])
def test_point_off_the_grid_fails(slews, loads):
    with pytest.raises(BenchError, match="not a point of the grid"):
        bench.deck_points(bench.Deck("sg13g2_buf_8", "output", slews, loads), Grid)


# one deck through ngspice

@pytest.mark.ngspice
def test_usage_lines_come_once_for_each_point(tmp_path):
    work = bench.prepare(["sg13g2_buf_8"], "typ", tmp_path, 1)["sg13g2_buf_8"]
    deck = bench.Deck("sg13g2_buf_8", "output", (0.0186,), (0.001, 0.003699))
    chosen = bench.Setting("nominal", measure.NOMINAL_OPTIONS, measure.MAX_STEP)
    [(job, layout)] = bench.deck_jobs(work, deck, chosen, "bench_usage", True)
    [(values, output, _)] = runner.run_fresh([job], 1, tmp_path)
    iterations, seconds = bench.usage(output, len(layout["names"]), job.name)
    assert len(layout["names"]) == 2
    assert iterations > 100 and seconds > 0
    found = bench.figures(deck, work.reduce("output", layout, values), layout["values"])
    # delay, transition and energy of both edges at both points, and the capacitance at the first
    assert len(found) == 2 * 2 * 3 + 2


@pytest.mark.ngspice
def test_process_cpu_time_matches_the_operating_system_and_holds_the_analysis(tmp_path):
    # two other measures of the CPU time: the operating system's count for all children of this process, and
    # ngspice's own transient analysis time, which leaves out start-up and parsing
    work = bench.prepare(["sg13g2_buf_8"], "typ", tmp_path, 1)["sg13g2_buf_8"]
    deck = bench.Deck("sg13g2_buf_8", "output", (0.3294, 2.5074), (0.05061, 2.4))
    chosen = bench.Setting("nominal", measure.NOMINAL_OPTIONS, measure.MAX_STEP)
    [(job, layout)] = bench.deck_jobs(work, deck, chosen, "bench_cpu", True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    [(_, output, seconds)] = runner.run_fresh([job], 1, tmp_path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    _, analysis = bench.usage(output, len(layout["names"]), job.name)
    assert seconds == pytest.approx(children, rel=0.02)
    assert 0.5 * seconds < analysis <= seconds


def test_a_cell_that_cannot_be_prepared_fails_the_bench(tmp_path):
    with pytest.raises(BenchError, match="sg13g2_nokit_1"):
        bench.prepare(["sg13g2_nokit_1"], "typ", tmp_path, 1)

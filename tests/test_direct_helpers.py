import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from items import characterise, direct, liberty, logic, runner, sample
from items.direct import DirectError, Point

RELATIVE = 0.05
ABSOLUTE = 0.5
PJ = 1e-12

SLEWS = [0.1, 0.3, 0.9]
LOADS = [0.01, 0.02, 0.05]
# every corner differs, so a swapped axis or weight shows
RISE = [[0.001, 0.002, 0.004], [0.003, 0.005, 0.008], [0.006, 0.009, 0.015]]


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def record(table="rise_power", when="B", values=RISE, pin="Y", related_pin="A", index_2=LOADS):
    return {"cell": "demo_nand", "group": "internal_power", "pin": pin, "related_pin": related_pin,
            "when": when, "table": table, "index_1": SLEWS, "index_2": index_2, "values": values}


def records():
    return [
        record(),
        record(table="fall_power", values=[[value * 2 for value in row] for row in RISE]),
        record(when="!B", values=[[value * 3 for value in row] for row in RISE]),
        record(pin="A", related_pin=None, when="!B", index_2=None, values=[0.001, 0.002, 0.005]),
        {**record(), "group": "timing", "table": "cell_rise"},
        {**record(), "cell": "demo_inv"},
    ]


def point(library, direct_value, name="demo"):
    return Point(name, "output", "A", "Y", "B", "rise", 0.3, 0.02, library, direct_value)


# check points

def test_check_points_thirteen():
    index = [float(k + 1) for k in range(13)]
    assert direct.check_points(index) == near([math.sqrt(2), math.sqrt(56), math.sqrt(156)])


def test_check_points_seven():
    index = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
    assert direct.check_points(index) == near([math.sqrt(0.0002), math.sqrt(0.0128), math.sqrt(0.2048)])


def test_check_points_with_more_intervals():
    index = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0, 512.0]
    found = direct.check_points(index, range(4))
    assert found == near([math.sqrt(2), math.sqrt(8), math.sqrt(32), math.sqrt(128), math.sqrt(512),
                          math.sqrt(512 * 256)])
    # intervals past the end of the index add nothing
    assert direct.check_points([1.0, 2.0, 4.0], range(9)) == near([math.sqrt(2), math.sqrt(8)])


def test_check_points_zero_lower_end():
    index = [0.0, 0.01, 0.04, 0.09, 0.16, 0.25, 0.36]
    assert direct.check_points(index) == near([0.005, math.sqrt(0.09 * 0.16), math.sqrt(0.25 * 0.36)])


def test_check_points_short_index():
    assert direct.check_points([0.01, 0.04]) == near([0.02])
    with pytest.raises(DirectError, match="needs two points"):
        direct.check_points([0.01])
    with pytest.raises(DirectError, match="needs two points"):
        direct.check_points([])


def test_midpoint():
    assert direct.midpoint(0.01, 0.04) == near(0.02)
    assert direct.midpoint(0.0, 0.04) == near(0.02)


# limits

def test_allowed_picks_larger_bound():
    assert direct.allowed(20.0, RELATIVE, ABSOLUTE) == near(1.0)
    assert direct.allowed(-20.0, RELATIVE, ABSOLUTE) == near(1.0)
    assert direct.allowed(4.0, RELATIVE, ABSOLUTE) == near(0.5)
    assert direct.allowed(0.0, RELATIVE, ABSOLUTE) == near(0.5)


@pytest.mark.parametrize("direct_value, error, passes", [
    # 5 % of 20 fJ is 1 fJ, above the 0.5 fJ floor
    (20.0, 0.99, True), (20.0, -0.99, True), (20.0, 0.51, True), (20.0, -0.51, True),
    (20.0, 1.01, False), (20.0, -1.01, False),
    # 5 % of 4 fJ is 0.2 fJ, below the 0.5 fJ floor
    (4.0, 0.21, True), (4.0, -0.21, True), (4.0, 0.49, True), (4.0, -0.49, True),
    (4.0, 0.51, False), (4.0, -0.51, False),
    (-20.0, 0.99, True), (-20.0, -1.01, False),
])
def test_point_passes_at_bounds(direct_value, error, passes):
    assert point(direct_value + error, direct_value).passes(RELATIVE, ABSOLUTE) is passes


def test_point_error_sign():
    assert point(21.0, 20.0).error == near(1.0)
    assert point(19.0, 20.0).error == near(-1.0)


# worst point

def test_worst_is_relative_to_bound():
    # 0.8 fJ of 1 fJ allowed against 0.45 fJ of 0.5 fJ allowed
    large = point(20.8, 20.0, "large")
    small = point(3.55, 4.0, "small")
    assert direct.worst([large, small], RELATIVE, ABSOLUTE).cell == "small"
    assert direct.worst([small, large], RELATIVE, ABSOLUTE).cell == "small"


def test_worst_in_both_orders_other_way():
    # 0.95 fJ of 1 fJ allowed against 0.3 fJ of 0.5 fJ allowed
    large = point(19.05, 20.0, "large")
    small = point(4.3, 4.0, "small")
    assert direct.worst([large, small], RELATIVE, ABSOLUTE).cell == "large"
    assert direct.worst([small, large], RELATIVE, ABSOLUTE).cell == "large"


def test_worst_of_nothing_raises():
    with pytest.raises(DirectError, match="no off-grid point"):
        direct.worst([], RELATIVE, ABSOLUTE)


# library values

def test_library_energy_last_interval_off_grid():
    # slew weights 0.75 and 0.25, load weights 0.8 and 0.2, over corners 5, 8, 9 and 15 fJ
    value = direct.library_energy(records(), "demo_nand", "Y", "A", "B", "rise", 0.45, 0.026, PJ)
    assert value == near(0.75 * 0.8 * 5 + 0.75 * 0.2 * 8 + 0.25 * 0.8 * 9 + 0.25 * 0.2 * 15)
    assert value == near(6.75)


def test_library_energy_first_interval_off_grid():
    # slew weights 0.5 and 0.5, load weights 0.75 and 0.25, over corners 1, 2, 3 and 5 fJ
    value = direct.library_energy(records(), "demo_nand", "Y", "A", "B", "rise", 0.2, 0.0125, PJ)
    assert value == near(2.375)


def test_library_energy_on_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            value = direct.library_energy(records(), "demo_nand", "Y", "A", "B", "rise", slew, load, PJ)
            assert value == near(RISE[i][j] * 1000)


def test_library_energy_picks_edge_and_when():
    assert direct.library_energy(records(), "demo_nand", "Y", "A", "B", "fall", 0.45, 0.026, PJ) == near(13.5)
    assert direct.library_energy(records(), "demo_nand", "Y", "A", "!B", "rise", 0.45, 0.026, PJ) == near(20.25)


def test_library_energy_one_axis():
    # hidden tables have no related pin and no load axis
    assert direct.library_energy(records(), "demo_nand", "A", "", "!B", "rise", 0.6, 0.026, PJ) == near(3.5)


def test_library_energy_energy_unit():
    assert direct.library_energy(records(), "demo_nand", "Y", "A", "B", "rise", 0.45, 0.026, 1e-15) == near(0.00675)


@pytest.mark.parametrize("cell, pin, related_pin, when, edge", [
    ("demo_nand", "Y", "A", "A", "rise"),
    ("demo_nand", "Y", "B", "B", "rise"),
    ("demo_nand", "Z", "A", "B", "rise"),
    ("demo_nand", "A", "", "!B", "fall"),
    ("demo_buf", "Y", "A", "B", "rise"),
])
def test_library_energy_no_table_raises(cell, pin, related_pin, when, edge):
    with pytest.raises(DirectError, match=f"0 {edge}_power tables in the library, expected one"):
        direct.library_energy(records(), cell, pin, related_pin, when, edge, 0.45, 0.026, PJ)


def test_library_energy_two_tables_raise():
    with pytest.raises(DirectError, match="2 rise_power tables in the library, expected one"):
        direct.library_energy(records() + [record()], "demo_nand", "Y", "A", "B", "rise", 0.45, 0.026, PJ)


# disable arcs

def disable_records():
    timing = {"cell": "demo_ebuf", "group": "timing", "pin": "Z", "related_pin": "TE_B", "when": None,
              "timing_type": "three_state_disable", "index_1": SLEWS, "index_2": LOADS}
    # values in ns; every corner differs
    return [{**timing, "table": "cell_rise", "values": RISE},
            {**timing, "table": "cell_fall", "values": [[value * 2 for value in row] for row in RISE]},
            {**timing, "timing_type": "three_state_enable", "table": "cell_rise", "values": RISE}]


def test_library_timing_off_grid_in_both_axes_and_the_last_interval():
    value = direct.library_timing(disable_records(), "demo_ebuf", "Z", "TE_B", "three_state_disable",
                                  "cell_fall", 0.45, 0.026, 1e-9)
    assert value == near(2 * 0.00675)


def test_library_timing_missing_table_fails():
    with pytest.raises(DirectError, match="0 fall_transition tables"):
        direct.library_timing(disable_records(), "demo_ebuf", "Z", "TE_B", "three_state_disable",
                              "fall_transition", 0.45, 0.026, 1e-9)


def timing_point(library, direct_value):
    return direct.TimingPoint("demo_ebuf", "TE_B->Z disable cell_fall", "A", 0.3, 0.02, library, direct_value)


@pytest.mark.parametrize("direct_value, error, passes", [
    (0.020, 0.001999, True), (0.020, 0.002001, False), (0.020, -0.002001, False),
    (0.100, 0.004999, True), (0.100, 0.005001, False), (0.100, -0.005001, False),
])
def test_timing_point_bound(direct_value, error, passes):
    assert timing_point(direct_value + error, direct_value).passes() is passes


def test_cell_verdict_names_a_disable_miss_in_either_order():
    energy = [Point("demo_ebuf", "enable", "TE_B", "Z", "A", "rise", 0.3, 0.02, 10.0, 10.0)]
    late = timing_point(0.0300, 0.0250)
    fine = timing_point(0.0251, 0.0250)
    for timings in ([late, fine], [fine, late]):
        judged = direct.cell_verdicts(energy, RELATIVE, ABSOLUTE, ["demo_ebuf"], timings)
        state, figure = judged["demo_ebuf"]
        assert state == "miss"
        assert "three-state timing worst TE_B->Z disable cell_fall when A" in figure and "+5.00 ps" in figure
        assert "1 of 2 points miss" in figure
    assert direct.cell_verdicts(energy, RELATIVE, ABSOLUTE, ["demo_ebuf"], [fine])["demo_ebuf"][0] == "pass"


# jobs and the comparison on a three-state cell

EBUFN = {"cell": "sg13g2_ebufn_2", "slews": [0.02, 0.1, 0.5], "loads": [0.006, 0.01, 0.05, 0.2],
         "output_capacitance": {"Z": {"rise": 0.005, "fall": 0.005}}}


def dc_values(inputs):
    """DC results of the enable buffer: Z follows A while TE_B is low and sits at mid-rail while it is high."""
    function = {}
    leakage = {}
    for number, vector in enumerate(logic.vectors(inputs)):
        function[f"f{number}_z"] = 0.6 if vector["TE_B"] else 1.2 * vector["A"]
        leakage[f"l{number}_vdd"] = 1e-12
        leakage[f"l{number}_vss"] = 1e-12
    return function, leakage


def ebufn():
    work = direct.plan_cell(EBUFN, "typ", Path("build"))
    work.set_dc(*dc_values(work.inputs))
    return work


def test_direct_jobs_hold_hidden_events_to_the_smallest_load():
    jobs = direct.direct_jobs(ebufn(), EBUFN)
    slews = direct.check_points(EBUFN["slews"])
    loads = direct.check_points(EBUFN["loads"], range(4))
    assert len(slews) == 2 and len(loads) == 3
    # TE_B has a pair for each level of A, and A one with TE_B low
    for kind, pairs in (("three_state", 2), ("output", 1)):
        found = [(point[1], point[2]) for found_kind, _, point, _, _ in jobs if found_kind == kind]
        assert found == [(slew, load) for slew in slews for load in loads] * pairs
    hidden = [(point[1], point[2], layout["released_level"])
              for kind, _, point, _, layout in jobs if kind == "hidden"]
    # a released output is held at vss and then at vdd
    assert hidden == [(slew, EBUFN["loads"][0], level) for slew in slews for level in (0, 1)]


def held_energy(self, kind, layout, values):
    pin, side = layout["pairs"][0]
    level = layout["released_level"]
    record = {"energy": 1.0 + level, "vdd_rail": 0.0, "vss_rail": 0.0, "peaks": {}, "delay": 0.1,
              "capacitance": 0.003 + 0.001 * level, "outputs": {"Z": {"edge": "rise", "delay": 0.1, "transition": 0.05}}}
    edges = {"rise": "rise", "fall": "fall", "enable": "fall", "disable": "rise", "disable_timing": "rise"}
    return {(0, 0, pin, side, step): {**record, "edge": edge} for step, edge in edges.items()}


def run_compare(tmp_path, monkeypatch):
    """compare on the enable buffer with ngspice, the library and the reduction stubbed; returns its energy points
    and what the transient runner was handed."""
    path = sample.nominal_path(tmp_path, "typ", EBUFN["cell"])
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(EBUFN))
    handed = []

    def run_jobs(jobs, jobs_n=None, build=None, label=""):
        if label == "direct dc":
            return list(dc_values(["A", "TE_B"]))
        handed.extend(jobs)
        return [{} for _ in jobs]

    # the kit's own library is still read for the load index
    library = tmp_path / "items_typ.lib"
    read_tables = liberty.read_tables
    monkeypatch.setattr(liberty, "read_tables",
                        lambda path, **kwargs: [] if path == library else read_tables(path, **kwargs))
    monkeypatch.setattr(runner, "run_jobs", run_jobs)
    monkeypatch.setattr(direct, "library_value", lambda *args, **kwargs: 0.0)
    monkeypatch.setattr(characterise.Characterisation, "reduce", held_energy)
    points, _ = direct.compare(library, "typ", [EBUFN["cell"]], build=tmp_path)
    return points, handed


def test_compare_hands_the_runner_jobs(tmp_path, monkeypatch):
    _, handed = run_compare(tmp_path, monkeypatch)
    assert len(handed) == 22
    assert all(isinstance(job, runner.Job) for job in handed)


def test_compare_averages_hidden_energy_over_both_bus_levels(tmp_path, monkeypatch):
    points, _ = run_compare(tmp_path, monkeypatch)
    hidden = [found for found in points if found.group == "hidden"]
    assert len(hidden) == 4
    # the cell's own energy alone, with nothing added for the input's charge
    assert [found.direct for found in hidden] == near([1.5] * 4)


# three-state energy edges

def enable_records():
    moved = {"Z": {"edge": "rise", "delay": 0.1, "transition": 0.05}}
    return {(0, 0, "TE", (("A", 1),), "enable"): {"energy": 4.0, "outputs": moved},
            (0, 0, "TE", (("A", 1),), "disable"): {"energy": 3.0},
            (0, 0, "TE", (("A", 1),), "disable_timing"): {"delay": 0.2}}


@pytest.mark.parametrize("sense, edges", [
    ("negative_unate", [("enable", "fall", 2.0, 4.0), ("disable", "rise", 1.0, 3.0)]),
    ("positive_unate", [("enable", "rise", 1.0, 4.0), ("disable", "fall", 2.0, 3.0)]),
])
def test_three_state_points_take_the_enabling_edge_from_the_sense(monkeypatch, sense, edges):
    energy = {"rise_power": 1.0, "fall_power": 2.0}
    monkeypatch.setattr(direct, "library_value", lambda records, cell, pin, related_pin, name, *args, **kwargs:
                        energy.get(name, 0.0))
    event = logic.Event("TE", (("A", 1),), "three_state", "Z", sense, 1)
    work = SimpleNamespace(events=[event], cell=SimpleNamespace(name="demo_ebuf"))
    points, _ = direct.three_state_points(work, [], enable_records(), "TE", (("A", 1),), 0.1, 0.02, 1e-15, 1e-9)
    assert [(found.group, found.edge, found.library, found.direct) for found in points] == edges

import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from items import cli, draws, geometry, sigma_space, spec, statistics
from items.netlist import Cell, Device
from items.sigma_space import Item, SigmaSpaceError
from items.statistics import Mismatch

CASES = Path(__file__).parent / "cases" / "sigma_space"
SAMPLES = 100_000
# five standard errors of a sample sigma, sigma / sqrt(2 n)
SPREAD = 5 / math.sqrt(2 * SAMPLES)
CORRELATION = np.array([
    [1.00, -0.45, 0.55, -0.35],
    [-0.45, 1.00, -0.30, 0.20],
    [0.55, -0.30, 1.00, 0.10],
    [-0.35, 0.20, 0.10, 1.00],
])


def device(name, kind="nmos", w=0.74, l=0.13, m=1):
    return Device(name, kind, "D", "G", "S", "B", w * 1e-6, l * 1e-6, 1, m)


def cell(name, *devices):
    return Cell(name, ["Y"], {"Y": "output"}, list(devices))


def constants(area=3.0, gradient=0.5, correlation=CORRELATION):
    """The same area and gradient constant for every parameter, in file units."""
    mismatch = Mismatch(dict.fromkeys(statistics.PARAMETERS, area), dict.fromkeys(statistics.PARAMETERS, gradient),
                        np.asarray(correlation))
    return {"nmos": mismatch, "pmos": mismatch}


def at(*places):
    return {name: {"x": x, "y": y, "fingers": [[x, y]]} for name, (x, y) in places}


def pair_sigma(values, first, second, index):
    return np.std(values[:, first, index] - values[:, second, index], ddof=1)


def case_cells():
    with open(CASES / "cells.toml", "rb") as handle:
        data = tomllib.load(handle)
    cells = []
    positions = {}
    for name, entries in data.items():
        devices = [device(key, entry["kind"], entry["w"], entry["l"]) for key, entry in entries.items()]
        cells.append(cell(name, *devices))
        positions[name] = {key: {"x": entry["x"], "y": entry["y"]} for key, entry in entries.items()}
    return cells, positions


# three devices at 3, 4 and 5 um from each other

THREE = at(("N0", (1.0, 2.0)), ("N1", (4.0, 2.0)), ("N2", (1.0, 6.0)))
DISTANCES = {(0, 1): 3.0, (0, 2): 4.0, (1, 2): 5.0}


def three():
    return cell("sg13g2_three", device("N0"), device("N1", w=1.44), device("N2", w=0.55, m=2))


def test_three_devices_take_two_axes_at_their_distances():
    group, = sigma_space.groups(three(), THREE)
    assert group.axes == 2
    assert np.allclose(group.coordinates[0], 0)
    for (first, second), expected in DISTANCES.items():
        assert np.linalg.norm(group.coordinates[first] - group.coordinates[second]) == pytest.approx(expected,
                                                                                                    rel=1e-12)


def test_pairwise_sigma_of_three_devices_in_closed_form():
    # A^2 / (2 W1 L1) + A^2 / (2 W2 L2) + S^2 D^2 with A = 3, S = 0.5, W and L in um, N2 two devices of 0.55 um
    areas = [0.74 * 0.13, 1.44 * 0.13, 2 * 0.55 * 0.13]
    given = constants(area=3.0, gradient=0.5)
    group, = sigma_space.groups(three(), THREE)
    for area in (False, True):
        found = sigma_space.covariance(group, given["nmos"], area=area)
        for (first, second), separation in DISTANCES.items():
            variance = (0.5 * separation) ** 2
            if area:
                variance += 3.0 ** 2 / (2 * areas[first]) + 3.0 ** 2 / (2 * areas[second])
            for index, parameter in enumerate(statistics.PARAMETERS):
                pair = (found[first, index, first, index] + found[second, index, second, index]
                        - 2 * found[first, index, second, index])
                assert math.sqrt(pair) == pytest.approx(math.sqrt(variance) * statistics.SCALE[parameter],
                                                        rel=1e-12)

    sample = sigma_space.draw(three(), given, THREE, SAMPLES, 3)
    for (first, second), separation in DISTANCES.items():
        assert pair_sigma(sample.gradient, first, second, 0) == pytest.approx(0.5e-3 * separation, rel=SPREAD)


def test_collinear_row_drops_an_axis():
    row = at(("N0", (0.5, 0.8)), ("N1", (1.3, 0.8)), ("N2", (2.6, 0.8)), ("N3", (3.6, 0.8)))
    group, = sigma_space.groups(cell("sg13g2_row", *(device(name) for name in row)), row)
    assert group.axes == 1
    for first, second in ((0, 1), (0, 3), (1, 2), (2, 3)):
        assert abs(group.coordinates[first, 0] - group.coordinates[second, 0]) == pytest.approx(
            abs(row[f"N{first}"]["x"] - row[f"N{second}"]["x"]), rel=1e-12)


@pytest.mark.parametrize("height, axes", [(math.sqrt(2e-12), 2), (math.sqrt(0.5e-12), 1)])
def test_pivot_share_just_above_and_below_the_limit(height, axes):
    # the third device's pivot is its squared height off the line through the first two, which are 1 um apart
    assert sigma_space.coordinates(np.array([[0.0, 0.0], [1.0, 0.0], [0.5, height]])).shape == (3, axes)


def test_single_device_has_no_axis():
    group, = sigma_space.groups(cell("sg13g2_one", device("N0")), at(("N0", (1.0, 1.0))))
    assert group.axes == 0


# the per-device sigma of smos

def test_smos_sigma_of_one_device_by_hand():
    # 3 mV um / sqrt(2 x 0.74 um x 0.13 um) = 6.8394 mV
    hand = 6.8394e-3
    single = cell("sg13g2_one", device("N0"))
    group, = sigma_space.groups(single, at(("N0", (0.0, 0.0))))
    exact = math.sqrt(sigma_space.covariance(group, constants(area=3.0)["nmos"])[0, 0, 0, 0])
    assert exact == pytest.approx(hand, rel=1e-4), f"smos sigma {exact:.6g} V differs from the hand calculation"
    drawn = sigma_space.draw(single, constants(area=3.0), at(("N0", (0.0, 0.0))), SAMPLES, 2).offsets[:, 0, 0]
    assert np.std(drawn, ddof=1) == pytest.approx(hand, rel=SPREAD), "smos draws differ from the hand calculation"


def test_smos_area_sigma_equals_brute():
    committed = statistics.read()
    for kind, w in (("nmos", 1.44), ("pmos", 2.24)):
        shaped = device("X", kind, w=w, m=2)
        assert np.allclose(sigma_space.area_sigmas(shaped, committed[kind]), draws.sigma(shaped, committed),
                           rtol=1e-12, atol=0)


def test_smos_gives_brute_shape():
    pair = cell("sg13g2_pair", device("N0"), device("P0", "pmos", w=1.12))
    places = at(("N0", (0.5, 0.8)), ("P0", (0.5, 2.9)))
    samples = sigma_space.smos(pair, statistics.read(), places, 3, 7)
    assert len(samples) == 3
    assert all(set(sample) == {"N0", "P0"} and set(sample["N0"]) == set(draws.OFFSETS.values())
               for sample in samples)


def test_first_samples_do_not_depend_on_the_count():
    first = sigma_space.draw(three(), constants(), THREE, 5, 7).offsets
    more = sigma_space.draw(three(), constants(), THREE, 50, 7).offsets
    assert np.array_equal(first, more[:5])


# principal components

def test_components_reproduce_the_correlation():
    loadings = sigma_space.components(CORRELATION)
    assert np.allclose(loadings @ loadings.T, CORRELATION, rtol=0, atol=1e-12)


@pytest.mark.parametrize("share, count", [(1.0, 4), (0.96, 4), (0.926, 3), (0.93, 4), (0.48, 1)])
def test_retained_share(share, count):
    # the committed nmos eigenvalues keep 48.9 %, 76.2 % and 92.6 % of the variance with one to three components
    assert sigma_space.components(CORRELATION, share).shape == (4, count)


@pytest.mark.parametrize("share", [0.0, 1.01, -0.5])
def test_share_outside_range_fails(share):
    with pytest.raises(SigmaSpaceError, match="retained share"):
        sigma_space.components(CORRELATION, share)


# limits

def test_limits_come_from_the_specification():
    with open(spec.LIMITS, "rb") as handle:
        section = tomllib.load(handle)["sigma_space"]
    bounds = sigma_space.limits()
    assert (bounds.draws, bounds.pairwise, bounds.correlation, bounds.covariance) == (
        section["draws"], section["pairwise_relative"], section["correlation"], section["covariance"])


@pytest.mark.parametrize("text, message", [
    ("[sigma_space]\ndraws = 100000\npairwise_relative = 0.01\ncorrelation = 0.01\n", "covariance"),
    ("[sigma_space]\ndraws = 1000.5\npairwise_relative = 0.01\ncorrelation = 0.01\ncovariance = 1e-9\n", "whole"),
    ("[sigma_space]\ndraws = 100000\npairwise_relative = 0\ncorrelation = 0.01\ncovariance = 1e-9\n", "above zero"),
    ("[sigma_space\n", "can't read"),
])
def test_missing_or_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SigmaSpaceError, match=message):
        sigma_space.limits(path)


# each check just inside and just past its limit

def exact_sigma(values, sigma):
    values = values - values.mean()
    return values / np.std(values, ddof=1) * sigma


@pytest.mark.parametrize("factor, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_pairwise_limit(factor, passed):
    group, = sigma_space.groups(cell("sg13g2_pair", device("N0"), device("N1")),
                                 at(("N0", (0.0, 0.0)), ("N1", (2.0, 0.0))))
    normals = np.random.default_rng(1).standard_normal((1000, 4))
    values = np.zeros((1000, 2, 4))
    values[:, 1] = np.column_stack([exact_sigma(normals[:, index], factor * 2e-3) for index in range(4)])
    items = sigma_space.pairwise_items("sg13g2_pair", group, values, lambda first, second, index: 2e-3)
    assert sigma_space.verdict(items, 0.01)[0] is passed


def exact_correlation(matrix, count=2000):
    normals = np.random.default_rng(4).standard_normal((count, 4))
    normals -= normals.mean(axis=0)
    whitened = normals @ np.linalg.inv(np.linalg.cholesky(np.cov(normals.T)).T)
    return whitened @ np.linalg.cholesky(matrix).T


@pytest.mark.parametrize("shift, passed", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_correlation_limit(shift, passed):
    moved = CORRELATION.copy()
    moved[0, 2] += shift
    moved[2, 0] += shift
    items = sigma_space.correlation_items("sg13g2_demo nmos N0 area", exact_correlation(moved), CORRELATION)
    ok, found = sigma_space.verdict(items, 0.01)
    assert ok is passed
    assert found.label == "sg13g2_demo nmos N0 area threshold and length"


@pytest.mark.parametrize("shift, passed", [(0.99e-9, True), (1.01e-9, False)])
def test_covariance_limit(shift, passed):
    group, = sigma_space.groups(three(), THREE)
    mismatch = constants()["nmos"]
    wanted = sigma_space.target(group, mismatch)
    generated = wanted.copy()
    # the largest threshold sigma over the three devices sets the scale of the threshold entries
    scale = max(wanted[number, 0, number, 0] for number in range(3))
    generated[1, 0, 2, 0] += shift * scale
    items = sigma_space.covariance_items("sg13g2_three nmos whole", ["N0", "N1", "N2"], generated, wanted)
    assert sigma_space.verdict(items, 1e-9)[0] is passed


def test_covariance_of_a_zero_target_fails_on_any_entry():
    group, = sigma_space.groups(three(), THREE)
    wanted = np.zeros((3, 4, 3, 4))
    generated = wanted.copy()
    generated[0, 1, 0, 1] = 1e-30
    items = sigma_space.covariance_items("sg13g2_three nmos gradient", ["N0", "N1", "N2"], generated, wanted)
    assert sigma_space.verdict(items, 1e-9)[0] is False


def test_covariance_of_other_shapes_fails():
    with pytest.raises(SigmaSpaceError, match="shape"):
        sigma_space.covariance_items("x", ["N0"], np.zeros((1, 4, 1, 4)), np.zeros((2, 4, 2, 4)))


# the worst item

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    items = [Item("a", 0.004, ""), Item("b", 0.012, ""), Item("c", 0.009, "")][::order]
    passed, found = sigma_space.verdict(items, 0.01)
    assert (passed, found.label) == (False, "b")


def test_figure_that_is_not_a_number_is_worst():
    items = [sigma_space.item("a", 0.5, ""), sigma_space.item("b", float("nan"), "")]
    assert sigma_space.worst(items).label == "b"
    assert sigma_space.worst(items[::-1]).label == "b"


def test_no_item_fails():
    with pytest.raises(SigmaSpaceError, match="nothing to judge"):
        sigma_space.verdict([], 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_in_either_device_order(order):
    names = ["N0", "N1", "N2"][::order]
    devices = [device(name) for name in names]
    group, = sigma_space.groups(cell("sg13g2_three", *devices), THREE)
    normals = np.random.default_rng(5).standard_normal((1000, 4))
    values = np.zeros((1000, 3, 4))
    # only N2 moves, so the pairs with N2 hold a sigma 1.02 and 1.03 times what the test expects of them
    values[:, names.index("N2")] = np.column_stack([exact_sigma(normals[:, index], 1.0) for index in range(4)])
    expected = {frozenset({"N0", "N2"}): 1 / 1.02, frozenset({"N1", "N2"}): 1 / 1.03, frozenset({"N0", "N1"}): 0.0}

    def wanted(first, second, index):
        return expected[frozenset({names[first], names[second]})]

    found = sigma_space.worst(sigma_space.pairwise_items("sg13g2_three", group, values, wanted))
    assert set(found.label.split()[2:5:2]) == {"N1", "N2"}
    assert found.error == pytest.approx(0.03, rel=1e-9)


# positions

@pytest.mark.parametrize("positions, message", [
    ([("N0", 1.0, 2.0)], "not a table of devices"),
    (None, "not a table of devices"),
    ({"N0": {"x": 1.0, "y": 2.0}, "N1": {"x": 4.0, "y": 2.0}}, r"lack \['N2'\]"),
    ({**THREE, "N9": {"x": 0.0, "y": 0.0}}, r"unknown devices \['N9'\]"),
    ({**THREE, "N1": {"x": "4.0", "y": 2.0}}, "N1 has x = '4.0'"),
    ({**THREE, "N1": {"x": 4.0, "y": float("nan")}}, "N1 has y = nan"),
    ({**THREE, "N1": {"x": 4.0}}, "N1 has y = None"),
    ({**THREE, "N1": {"x": True, "y": 2.0}}, "N1 has x = True"),
    ({**THREE, "N1": [4.0, 2.0]}, "not a table with x and y"),
    ({**THREE, "N1": {"x": 1.0, "y": 2.0}}, "N0 and N1 lie at one point"),
])
def test_missing_or_garbled_positions_fail(positions, message):
    with pytest.raises(SigmaSpaceError, match=message):
        sigma_space.groups(three(), positions)


def test_other_device_types_at_one_point_are_allowed():
    pair = cell("sg13g2_pair", device("N0"), device("P0", "pmos"))
    assert len(sigma_space.groups(pair, at(("N0", (1.0, 1.0)), ("P0", (1.0, 1.0))))) == 2


# the check on the positions of tests/cases

@pytest.fixture(scope="module")
def case_items():
    cells, positions = case_cells()
    bounds = sigma_space.limits()
    return sigma_space.check(cells, statistics.read(), positions, bounds.draws, 7), bounds


@pytest.mark.parametrize("name", sigma_space.CHECKS)
def test_case_passes(case_items, name):
    items, bounds = case_items
    passed, found, count = sigma_space.judged(items, bounds)[name]
    shown = sigma_space.figure(name, found, count, bounds)
    assert passed, f"the {name} check misses on {CASES / 'cells.toml'}: {shown}"


def test_case_has_both_kinds_of_row():
    cells, positions = case_cells()
    axes = {(each.name, group.kind): group.axes
            for each in cells for group in sigma_space.groups(each, positions[each.name])}
    assert axes[("sg13g2_nand2b_2", "nmos")] == 2
    assert axes[("sg13g2_ebufn_2", "pmos")] == 1


def test_check_without_positions_of_a_cell_fails():
    cells, positions = case_cells()
    del positions["sg13g2_xnor2_1"]
    with pytest.raises(SigmaSpaceError, match="no positions for sg13g2_xnor2_1"):
        sigma_space.check(cells, statistics.read(), positions, 10, 7)


# claims

def test_paper_ratio_by_hand():
    # 7.33e-5 V/um x 150 um over 0.0623 V um / sqrt(20 um x 4 um)
    assert sigma_space.paper_ratios()[20.0, 4.0, 150.0] == pytest.approx(1.5786, rel=1e-4)


def test_cell_ratio_of_a_pair():
    pair = cell("sg13g2_pair", device("N0"), device("N1", w=1.48))
    largest, label = sigma_space.cell_ratios(pair, constants(area=3.0, gradient=0.5),
                                             at(("N0", (0.0, 0.0)), ("N1", (3.0, 4.0))))
    assert largest == pytest.approx(2.5 / math.sqrt(9 / (2 * 0.74 * 0.13) + 9 / (2 * 1.48 * 0.13)), rel=1e-12)
    assert "5.000 um apart" in label


# the command

def stub_geometry(monkeypatch, positions):
    # the positions of tests/cases stand in for the kit's LVS, which tests/test_geometry.py runs
    def found(cell_name, build):
        if isinstance(positions, Exception):
            raise positions
        return positions[cell_name]

    monkeypatch.setattr(geometry, "positions", found)
    # the command tests share one run of the draws for the same cells, positions, count and seed
    for name in ("check", "correlations"):
        monkeypatch.setattr(sigma_space, name, remembered(getattr(sigma_space, name)))


DRAWN = {}


def remembered(function):
    def call(cells, statistics, positions, count, seed, *rest):
        key = (function.__name__, tuple(cell.name for cell in cells), json.dumps(positions, sort_keys=True), count,
               seed, rest)
        if key not in DRAWN:
            DRAWN[key] = function(cells, statistics, positions, count, seed, *rest)
        return DRAWN[key]

    return call


def run(tmp_path, pending="", limits=None):
    path = tmp_path / "pending"
    path.write_text(pending)
    return cli.main(["check", "sigma-space", "--build", str(tmp_path), "--pending", str(path),
                     "--limits", str(limits or spec.LIMITS)])


def test_command_on_case_positions(monkeypatch, tmp_path, capsys):
    stub_geometry(monkeypatch, case_cells()[1])
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    for name in sigma_space.CHECKS:
        assert f"pass own:sigma_space:ci/{name}: worst " in out
    assert "claim II-D: worst reproduced correlation" in out
    assert "claim II-A paper, Table I VFB, W/L 20/4 um: 0.526 at 50 um, 1.052 at 100 um, 1.579 at 150 um" in out


def test_command_fails_on_a_listed_row_that_passes(monkeypatch, tmp_path, capsys):
    stub_geometry(monkeypatch, case_cells()[1])
    assert run(tmp_path, "own:sigma_space:ci/covariance  a reason\n") == 1
    assert "FAIL own:sigma_space:ci/covariance" in capsys.readouterr().out


@pytest.mark.parametrize("listed, status", [(False, 1), (True, 0)])
def test_command_on_a_miss(monkeypatch, tmp_path, capsys, listed, status):
    # a tighter covariance limit than rounding allows makes a miss
    limits = tmp_path / "limits.toml"
    limits.write_text(spec.LIMITS.read_text().replace("covariance = 1e-9", "covariance = 1e-30"))
    stub_geometry(monkeypatch, case_cells()[1])
    assert run(tmp_path, "own:sigma_space:ci/covariance  a reason\n" if listed else "", limits) == status
    out = capsys.readouterr().out
    assert ("listed miss own:sigma_space:ci/covariance" if listed else "FAIL own:sigma_space:ci/covariance") in out


@pytest.mark.parametrize("positions, message", [
    (geometry.GeometryError("the LVS found no device"),
     "no device positions for sg13g2_nand2b_2: the LVS found no device"),
    ({**case_cells()[1], "sg13g2_nand2b_2": {}}, "the positions of sg13g2_nand2b_2 lack"),
])
def test_command_without_positions_fails(monkeypatch, tmp_path, capsys, positions, message):
    stub_geometry(monkeypatch, positions)
    assert run(tmp_path) == 1
    assert message in capsys.readouterr().out


import argparse
import json
import math

import numpy as np
import pytest

from items import replay
from items.replay import ReplayError

# rows of the CI run: sg13g2_nand2b_2 20, sg13g2_xnor2_1 28, sg13g2_ebufn_2 22
CI_ROWS = 70


def test_ratio_interval_of_the_architecture():
    low, high = replay.ratio_interval(200, 100, 0.003, 360)
    assert (low, high) == (pytest.approx(0.69, abs=0.01), pytest.approx(1.51, abs=0.01))


def test_fewer_rows_give_a_narrower_interval():
    wide = replay.ratio_interval(200, 100, 0.003, 360)
    narrow = replay.ratio_interval(200, 100, 0.003, CI_ROWS)
    assert wide[0] < narrow[0] < 1 < narrow[1] < wide[1]


@pytest.mark.parametrize("arguments", [(200, 100, 0.003, 0), (200, 1, 0.003, 5), (200, 100, 0.0, 5),
                                       (200, 100, 1.0, 5)])
def test_ratio_interval_refuses_what_it_cannot_judge(arguments):
    with pytest.raises(ReplayError):
        replay.ratio_interval(*arguments)


def sample_sets(scale, rows=CI_ROWS, seed=11):
    generator = np.random.default_rng(seed)
    sigmas = np.exp(generator.normal(size=rows))
    fitted = {}
    replayed = {}
    for number, sigma in enumerate(sigmas):
        key = ("demo", "Y", "A", "", "rise", f"row{number}")
        first = generator.normal(0, sigma, 200)
        second = generator.normal(0, sigma * scale, 100)
        fitted[key] = (float(np.std(first, ddof=1)), 200)
        replayed[key] = (float(np.std(second, ddof=1)), 100)
    return fitted, replayed


@pytest.mark.parametrize("seed", [11, 12, 13])
def test_two_sample_sets_of_one_generator_pass(seed):
    found, outside = replay.judge(*sample_sets(1.0, seed=seed), 0.003)
    assert len(found) == CI_ROWS and outside == []


@pytest.mark.parametrize("seed", [11, 12, 13])
def test_every_sigma_scaled_by_one_and_a_half_fails(seed):
    _, outside = replay.judge(*sample_sets(1.5, seed=seed), 0.003)
    assert outside


def test_one_row_just_past_its_interval_fails_in_both_directions():
    low, high = replay.ratio_interval(200, 100, 0.003, 2)
    for ratio, passes in ((high * 0.999, True), (high * 1.001, False), (low * 1.001, True), (low * 0.999, False)):
        fitted = {("a",): (ratio, 200), ("b",): (2.0, 200)}
        replayed = {("a",): (1.0, 100), ("b",): (2.0, 100)}
        assert (replay.judge(fitted, replayed, 0.003)[1] == []) == passes, ratio


@pytest.mark.parametrize("fitted, replayed, message", [
    ({("a",): (1.0, 200)}, {("b",): (1.0, 100)}, "other rows"),
    ({}, {}, "no row"),
    ({("a",): (0.0, 200)}, {("a",): (1.0, 100)}, "sigma 0.0"),
    ({("a",): (1.0, 200)}, {("a",): (math.nan, 100)}, "nan replayed"),
    ({("a",): (1.0, 200)}, {("a",): (0.0, 100)}, "0.0 replayed"),
])
def test_replay_of_bad_rows_fails(fitted, replayed, message):
    with pytest.raises(ReplayError, match=message):
        replay.judge(fitted, replayed, 0.003)


# the finite-difference combination

def test_combination_of_a_linear_function_by_hand():
    # f = 3 x - 2 y, sigma x 0.5, sigma y 2, correlation 0.4
    by_hand = math.sqrt(9 * 0.25 + 4 * 4 - 2 * 3 * 2 * 0.4 * 0.5 * 2)
    assert replay.combine([3, -2], [0.5, 2], [[1, 0.4], [0.4, 1]]) == pytest.approx(by_hand, rel=1e-12)
    # the other order of the parameters
    assert replay.combine([-2, 3], [2, 0.5], [[1, 0.4], [0.4, 1]]) == pytest.approx(by_hand, rel=1e-12)
    # a swapped correlation sign shows
    assert replay.combine([3, -2], [0.5, 2], [[1, -0.4], [-0.4, 1]]) > by_hand * 1.1


def test_central_difference_of_a_linear_and_a_square_term():
    function = lambda x: 3 * x + 5 * x ** 2 + 1
    assert replay.central_difference(function(-0.1), function(0.1), 0.1) == pytest.approx(3, rel=1e-12)


def test_sensitivities_and_combination_recover_a_linear_function():
    # the same steps as the flow: one sigma down and up on each parameter
    sigmas = [0.5, 2.0]
    function = lambda x, y: 3 * x - 2 * y
    sensitivities = [replay.central_difference(function(-sigmas[0], 0), function(sigmas[0], 0), sigmas[0]),
                     replay.central_difference(function(0, -sigmas[1]), function(0, sigmas[1]), sigmas[1])]
    assert sensitivities == pytest.approx([3, -2], rel=1e-12)


def test_sampling_interval_catches_a_factor_of_two():
    low, high = replay.sampling_interval(200, 0.003, 2)
    assert 0.75 < low < 1 < high < 1.3
    assert not low <= 2 <= high and not low <= 0.5 <= high


def test_level_of_the_specification(tmp_path):
    assert replay.level() == pytest.approx(0.003)
    path = tmp_path / "limits.toml"
    path.write_text("[replay]\nother = 1\n")
    with pytest.raises(ReplayError, match="replay"):
        replay.level(path)


def test_a_run_without_the_cell_of_the_second_simulation_fails(monkeypatch, capsys, tmp_path):
    from items import fit, sample

    run = sample.MonteCarloRun("ci", ("sg13g2_xnor2_1",), "typ", 200, 7)
    monkeypatch.setattr(sample, "monte_carlo_run", lambda name: run)
    path = fit.fit_path(tmp_path, "typ", "brute", "sg13g2_xnor2_1")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"seed": 7, "ceiling": "100p", "rows": [
        {"key": ["Y", "A", "B", "rise", "delay"], "sigma": 0.01, "samples": 200}]}))
    row = {"key": ["Y", "A", "B", "rise", "delay"], "values": [0.1, 0.11, 0.12], "zero": 0.11}
    written = tmp_path / "replayed.json"
    written.write_text(json.dumps({"cell": "sg13g2_xnor2_1", "rows": [row]}))
    monkeypatch.setattr(sample, "monte_carlo", lambda *arguments, **keywords: ([written], {}, {}))
    args = argparse.Namespace(limits=replay.spec.LIMITS, run="ci", build=tmp_path, corner="typ", jobs=1,
                              pending=tmp_path / "pending")
    assert replay.main(args) == 1
    assert "holds no sg13g2_nand2b_2" in capsys.readouterr().out


def test_sensitivity_decks_move_one_parameter_of_one_device_each():
    from items import draws, netlist, statistics

    cell = netlist.read_cell("sg13g2_nand2b_2")
    mismatch = statistics.read()
    offsets, steps = replay.sensitivity_offsets(cell, mismatch)
    assert len(offsets) == 2 * len(steps) == 2 * 4 * len(cell.devices)
    first = cell.devices[0]
    assert steps[:4] == pytest.approx(list(draws.sigma(first, mismatch)), rel=1e-12)
    for number, moved in enumerate(offsets):
        changed = [(device, key, value) for device, values in moved.items() for key, value in values.items() if value]
        device, key, value = changed[0]
        assert len(changed) == 1 and value == (-1 if number % 2 == 0 else 1) * steps[number // 2]
        assert device == cell.devices[number // 8].name and key == ("dvt", "dmu", "dl", "dw")[number // 2 % 4]


# the bpv sensitivity against a central difference

@pytest.mark.parametrize("coefficient, close", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_sensitivity_within_its_standard_error(coefficient, close):
    assert replay.sensitivity_check(coefficient, 0.1, 1.0) == close


@pytest.mark.parametrize("arguments", [(1.0, 0.0, 1.0), (1.0, 0.1, math.nan), (math.inf, 0.1, 1.0)])
def test_sensitivity_that_cannot_be_judged_fails(arguments):
    with pytest.raises(ReplayError):
        replay.sensitivity_check(*arguments)


def test_largest_contribution_whatever_the_order():
    from items import draws, netlist, statistics

    cell = netlist.read_cell("sg13g2_nand2b_2")
    mismatch = statistics.read()
    spreads = np.concatenate([draws.sigma(device, mismatch) for device in cell.devices])
    # equal contributions but for two: the third and the seventh parameter, in both orders
    for first, second in ((2, 6), (6, 2)):
        slopes = 1 / spreads
        slopes[first] *= 3
        slopes[second] *= -2
        assert replay.largest_contribution(cell, mismatch, slopes) == first
    assert replay.parameter_name(cell, 6) == f"{cell.devices[1].name} length"
    with pytest.raises(ReplayError, match="slopes for"):
        replay.largest_contribution(cell, mismatch, slopes[:-1])


def replay_file(tmp_path, cell, seed=8, samples=100, run="ci"):
    from items import sample

    path = sample.monte_carlo_path(tmp_path, "typ", "brute_replay", cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    values = [1.0, 2.0] * (samples // 2)
    path.write_text(json.dumps({"cell": cell, "seed": seed, "samples": samples, "run": run,
                                "rows": [{"key": ["Y", "A", "B", "rise", "output_energy"], "values": values}]}))
    return path


def test_replayed_brute_sigmas_of_a_run(tmp_path):
    from items import sample

    run = sample.MonteCarloRun("ci", ("demo",), "typ", 200, 7)
    replay_file(tmp_path, "demo")
    found = replay.replayed_sigmas(tmp_path, "typ", run)
    assert found["demo"][("Y", "A", "B", "rise", "output_energy")] == pytest.approx(math.sqrt(25 / 99), rel=1e-12)
    replay_file(tmp_path, "demo", seed=7)
    with pytest.raises(ReplayError, match="not 100 with seed 8"):
        replay.replayed_sigmas(tmp_path, "typ", run)
    replay_file(tmp_path, "demo").write_text("{")
    with pytest.raises(ReplayError, match="garbled"):
        replay.replayed_sigmas(tmp_path, "typ", run)
    with pytest.raises(ReplayError, match="is missing"):
        replay.replayed_sigmas(tmp_path / "none", "typ", run)

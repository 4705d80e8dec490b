import json
import math

import numpy as np
import pytest

from items import bpv, characterise, draws, regression, sample, statistics
from items.bpv import BpvError
from items.netlist import Cell, Device

MISMATCH = statistics.read()
CORRELATIONS = {kind: MISMATCH[kind].correlation for kind in statistics.KINDS}
FILE = np.array([MISMATCH[kind].area[parameter] for kind, parameter in bpv.CONSTANTS])
INDEX = {bpv.constant_name(constant): number for number, constant in enumerate(bpv.CONSTANTS)}
# a cube term on the nmos threshold that moves the slope by about 2 % at the file's sigma and 3 % at the round
# trip's 1.3 times, the order of the 1.2 % spread of the proof's round-trip sigmas about the brute prediction
CUBE = 100


def device(name, kind, w=0.74e-6, l=0.13e-6, m=1):
    return Device(name, kind, "D", "G", "S", "B", w, l, 1, m)


def demo_cell():
    return Cell("demo", ["A", "Y"], {"A": "input", "Y": "output"},
                [device("MN0", "nmos"), device("MN1", "nmos", w=1.5e-6), device("MP0", "pmos", w=1.12e-6),
                 device("MP1", "pmos", w=2.2e-6, l=0.15e-6)])


def demo_sensitivities(rows=40, seed=5):
    """Sensitivities of many rows of the demo cell, in output units per V, per unit of factuo and per m."""
    generator = np.random.default_rng(seed)
    unit = np.array([10.0, 1.0, 1e7, 1e6] * 4)
    return generator.standard_normal((rows, 16)) * unit


def round_trip(factors=None, samples=200, seed=11):
    factors = factors or {"nmos": {"threshold": 1.3, "mobility": 0.8, "length": 1.2, "width": 0.7},
                          "pmos": {"threshold": 0.75, "mobility": 1.4, "length": 0.9, "width": 1.1}}
    return bpv.RoundTrip(samples, seed, factors)


# the model

def test_quadratic_form_against_the_covariance_of_the_offsets():
    cell = demo_cell()
    sensitivities = demo_sensitivities(rows=3)
    forms = bpv.quadratic_forms(cell, CORRELATIONS, sensitivities)
    # second calculation: b' S b with the covariance that the brute draws use
    covariance = draws.covariance(cell, MISMATCH)
    expected = np.sqrt(np.einsum("rp,pq,rq->r", sensitivities, covariance, sensitivities))
    assert np.allclose(bpv.forward(forms, FILE), expected, rtol=1e-12)


def test_forward_by_hand_for_one_threshold_sensitivity():
    # one nmos device of 0.74 um by 0.13 um at 3.5 mV um: 3.5 / sqrt(2 x 0.74 x 0.13) = 7.97 mV
    cell = Cell("one", ["A"], {"A": "input"}, [device("MN0", "nmos")])
    forms = bpv.quadratic_forms(cell, CORRELATIONS, [[2.0, 0.0, 0.0, 0.0]])
    assert bpv.forward(forms, FILE)[0] == pytest.approx(2.0 * 3.5e-3 / math.sqrt(2 * 0.74 * 0.13), rel=1e-12)


def test_the_covariance_of_the_injected_constants():
    cell = demo_cell()
    injected = draws.covariance(cell, draws.injected(MISMATCH, round_trip().factors))
    plain = draws.covariance(cell, MISMATCH)
    # nmos threshold of the first device: 1.3 squared; its covariance with mobility: 1.3 times 0.8
    assert injected[0, 0] / plain[0, 0] == pytest.approx(1.69, rel=1e-12)
    assert injected[0, 1] / plain[0, 1] == pytest.approx(1.04, rel=1e-12)
    assert injected[8, 9] / plain[8, 9] == pytest.approx(0.75 * 1.4, rel=1e-12)


def test_sensitivities_of_the_wrong_width_fail():
    with pytest.raises(BpvError, match="16 sensitivities a row for 1 devices"):
        bpv.quadratic_forms(Cell("one", [], {}, [device("MN0", "nmos")]), CORRELATIONS, demo_sensitivities(1))


# the backward step

def r7_cell():
    """Equal and opposite threshold and mobility sensitivities, as the case of the design review."""
    sensitivities = []
    generator = np.random.default_rng(9)
    for _ in range(30):
        row = np.zeros(16)
        for offset in (0, 8):
            threshold = generator.uniform(5, 20)
            sigma_ratio = 3.5e-3 / 1.0e-2
            row[offset] = threshold
            row[offset + 1] = -threshold * sigma_ratio * generator.uniform(0.8, 1.2)
            row[offset + 2] = generator.uniform(-1, 1) * 3e7
            row[offset + 3] = generator.uniform(-1, 1) * 5e6
        sensitivities.append(row)
    return demo_cell(), np.array(sensitivities)


def test_the_backward_step_recovers_correlated_constants_and_misses_without_the_correlations():
    cell, sensitivities = r7_cell()
    injected = round_trip().injected(MISMATCH)
    # the true sigmas from the covariance that the round-trip draws use, apart from the model
    covariance = draws.covariance(cell, draws.injected(MISMATCH, round_trip().factors))
    sigmas = np.sqrt(np.einsum("rp,pq,rq->r", sensitivities, covariance, sensitivities))
    forms = bpv.quadratic_forms(cell, CORRELATIONS, sensitivities)
    zero = np.zeros(len(sigmas))
    solution = bpv.backward(forms, sigmas, zero, FILE)
    assert np.allclose(solution.constants / injected, 1, atol=0.01), "the backward step misses the injected constants"
    assert math.isfinite(solution.condition) and solution.condition > 1

    independent = {kind: np.eye(4) for kind in statistics.KINDS}
    missed = bpv.backward(bpv.quadratic_forms(cell, independent, sensitivities), sigmas, zero, FILE)
    assert np.max(np.abs(missed.constants / injected - 1)) > 0.10


def test_an_ill_conditioned_case_reports_its_condition_number():
    cell = Cell("pair", ["A"], {"A": "input"}, [device("MN0", "nmos"), device("MP0", "pmos")])
    generator = np.random.default_rng(4)
    sensitivities = np.zeros((20, 8))
    # nmos and pmos thresholds move every row alike: only their sum is seen
    sensitivities[:, 0] = sensitivities[:, 4] = generator.uniform(5, 10, 20)
    sensitivities[:, [1, 2, 3, 5, 6, 7]] = generator.standard_normal((20, 6)) * [1, 1e7, 1e6, 1, 1e7, 1e6]
    independent = {kind: np.eye(4) for kind in statistics.KINDS}
    forms = bpv.quadratic_forms(cell, independent, sensitivities)
    sigmas = bpv.forward(forms, FILE)
    solution = bpv.backward(forms, sigmas, np.zeros(20), FILE)
    sensitivities[:, 4] *= generator.uniform(0.2, 3, 20)
    better = bpv.quadratic_forms(cell, independent, sensitivities)
    well = bpv.backward(better, bpv.forward(better, FILE), np.zeros(20), FILE)
    assert solution.condition > 100 * well.condition


def test_a_constant_that_no_row_sees_gives_an_infinite_condition_number():
    cell = Cell("one", ["A"], {"A": "input"}, [device("MN0", "nmos")])
    forms = bpv.quadratic_forms(cell, CORRELATIONS, [[2.0, 0.5, 1e6, 1e5], [1.0, -0.5, 2e6, 3e5]])
    solution = bpv.backward(forms, bpv.forward(forms, FILE), np.zeros(2), FILE)
    assert solution.condition == math.inf


@pytest.mark.parametrize("change, message", [
    (lambda forms, sigmas, start: (forms, sigmas[:-1], start), "rows of sensitivities"),
    (lambda forms, sigmas, start: (forms, np.where(sigmas == sigmas[0], 0.0, sigmas), start), "above zero"),
    (lambda forms, sigmas, start: (forms, np.where(sigmas == sigmas[0], np.nan, sigmas), start), "above zero"),
    (lambda forms, sigmas, start: (forms, sigmas, start[:4]), "is not 8 constants"),
])
def test_a_garbled_backward_input_fails(change, message):
    cell, sensitivities = r7_cell()
    forms = bpv.quadratic_forms(cell, CORRELATIONS, sensitivities)
    sigmas = bpv.forward(forms, FILE)
    forms, sigmas, start = change(forms, sigmas, FILE)
    with pytest.raises(BpvError, match=message):
        bpv.backward(forms, sigmas, np.zeros(len(sigmas)) if len(sigmas) == len(forms) else np.zeros(len(forms)),
                     start)


# the judgement

@pytest.mark.parametrize("recovered, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_a_recovered_constant_at_the_limit(recovered, passed):
    injected = np.ones(8)
    found = bpv.judge(injected, np.where(np.arange(8) == 2, recovered, 1.0), np.full(8, 0.01), 0.10)
    assert found[2].observable and found[2].passed == passed
    assert all(item.passed for number, item in enumerate(found) if number != 2)


@pytest.mark.parametrize("expected, observable", [(0.0333, True), (0.0334, False)])
def test_observable_at_three_standard_deviations(expected, observable):
    found = bpv.judge(np.ones(8), np.ones(8), np.full(8, expected), 0.10)
    assert all(item.observable == observable for item in found)


def test_an_unobservable_constant_that_passes_at_one_seed_still_stands_as_unobservable():
    # the measured error is 1 %, but three expected errors are 24 %: a pass at this seed would be chance
    found = bpv.judge(np.ones(8), np.full(8, 1.01), np.where(np.arange(8) == 3, 0.08, 0.01), 0.10)
    assert not found[3].observable and not found[3].passed
    assert found[3].error == pytest.approx(0.01)
    assert all(item.observable and item.passed for number, item in enumerate(found) if number != 3)


def test_the_check_lists_an_unobservable_constant_under_its_own_row(tmp_path, capsys, monkeypatch):
    build = synthetic_runs(tmp_path)
    plan = bpv.make_plan([demo_cell()], "typ", build, "ci", MISMATCH, round_trip(), 0.10, trials=20)
    plan["expected"]["pmos_width"] = 0.05
    characterise.write(plan, bpv.plan_path(build, "typ", "ci"))
    monkeypatch.setattr(bpv, "read_round_trip", lambda *_: round_trip())
    pending = tmp_path / "pending"
    pending.write_text("own:round_trip:ci/pmos_width/observable   not observable at 200 samples\n")
    args = arguments(build, pending)
    with monkeypatch.context() as patched:
        patched.setattr("items.netlist.read_cell", lambda name: demo_cell())
        patched.setattr("items.sample.monte_carlo_run", lambda name: sample.MonteCarloRun("ci", ("demo",), "typ",
                                                                                          200, 7))
        assert bpv.main(args) == 0
    out = capsys.readouterr().out
    assert "listed miss own:round_trip:ci/pmos_width/observable" in out
    assert "pass own:round_trip:ci/nmos_threshold" in out
    pending.write_text("")
    with monkeypatch.context() as patched:
        patched.setattr("items.netlist.read_cell", lambda name: demo_cell())
        patched.setattr("items.sample.monte_carlo_run", lambda name: sample.MonteCarloRun("ci", ("demo",), "typ",
                                                                                          200, 7))
        assert bpv.main(args) == 1
    assert "FAIL own:round_trip:ci/pmos_width/observable" in capsys.readouterr().out


# the expected error

def test_a_constant_with_small_sensitivities_has_a_large_expected_error():
    cell = demo_cell()
    generator = np.random.default_rng(2)
    sensitivities = demo_sensitivities(rows=30)
    # pmos width barely moves any row
    sensitivities[:, [11, 15]] *= 0.01
    offsets = np.vstack([np.concatenate([[draw[name][key] for key in ("dvt", "dmu", "dl", "dw")]
                                         for name in ("MN0", "MN1", "MP0", "MP1")])
                         for draw in draws.brute(cell, MISMATCH, 200, 7)])
    outputs = offsets @ sensitivities.T + 0.002 * np.std(offsets @ sensitivities.T, axis=0) * \
        generator.standard_normal((200, 30))
    model = bpv.CellModel(cell, regression.fit(offsets, outputs, list(range(30))), 200)
    expected, condition = bpv.expected_errors([model], MISMATCH, round_trip(), trials=30, seed=1)
    assert expected[INDEX["pmos_width"]] > 0.034
    assert expected[INDEX["nmos_threshold"]] < 0.02
    assert condition > 1


# the round trip on disk: the brute runs give the sensitivities, the round-trip runs only their sigmas

def monte_carlo_content(cell, method, drawn, sensitivities, seed, noise=1e-3):
    offsets = np.array([[draw[name][key] for name in [item.name for item in cell.devices]
                         for key in ("dvt", "dmu", "dl", "dw")] for draw in drawn])
    generator = np.random.default_rng(seed + 100)
    outputs = 1.0 + offsets @ sensitivities.T
    outputs += noise * np.std(outputs, axis=0) * generator.standard_normal(outputs.shape)
    return {"cell": cell.name, "corner": "typ", "method": method, "run": "ci", "seed": seed,
            "samples": len(drawn), "ceiling": "100p", "sigma_point": {"i": 3, "j": 4, "slew": 0.3, "load": 0.01},
            "devices": [item.name for item in cell.devices], "parameters": ["dvt", "dmu", "dl", "dw"],
            "offsets": offsets.tolist(),
            "rows": [{"key": ["Y", "A", "", "rise", f"kind{number}"], "values": outputs[:, number].tolist(),
                      "zero": 1.0} for number in range(outputs.shape[1])]}


def synthetic_runs(tmp_path, round_trip_sensitivities=None):
    cell = demo_cell()
    sensitivities = demo_sensitivities()
    brute = monte_carlo_content(cell, "brute", draws.brute(cell, MISMATCH, 200, 7), sensitivities, 7)
    again = round_trip_sensitivities if round_trip_sensitivities is not None else sensitivities
    matched = monte_carlo_content(cell, "round_trip", draws.round_trip(cell, MISMATCH, round_trip().factors, 200, 11),
                                  again, 11)
    for method, content in (("brute", brute), ("round_trip", matched)):
        path = sample.monte_carlo_path(tmp_path, "typ", method, "demo")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(content))
    return tmp_path


def arguments(build, pending):
    import argparse
    from items import spec
    return argparse.Namespace(build=build, corner="typ", run="ci", limits=spec.LIMITS, pending=pending, plan=False)


def recover(build, plan=None):
    cells = [demo_cell()]
    plan = plan or bpv.make_plan(cells, "typ", build, "ci", MISMATCH, round_trip(), 0.10, trials=20)
    return bpv.recover(cells, "typ", build, "ci", MISMATCH, round_trip(), plan, 0.10)


def test_the_round_trip_recovers_its_constants_from_independent_runs(tmp_path):
    solution, judged, count = recover(synthetic_runs(tmp_path))
    assert count == 40
    assert all(abs(item.error) < 0.03 for item in judged)


def test_the_round_trip_does_not_reuse_the_runs_that_it_inverts(tmp_path):
    # the round-trip runs answer with sensitivities 1.3 times the brute ones; a regression fitted on them would
    # meet the backward equations by construction, while the brute sensitivities miss by about 1.3
    sensitivities = demo_sensitivities()
    solution, judged, _ = recover(synthetic_runs(tmp_path, round_trip_sensitivities=1.3 * sensitivities))
    assert all(item.error == pytest.approx(0.3, abs=0.05) for item in judged), \
        "the round trip met its own runs: the sensitivities came from the runs it inverts"
    # and the offsets of the round-trip runs are never read
    path = sample.monte_carlo_path(tmp_path, "typ", "round_trip", "demo")
    content = json.loads(path.read_text())
    del content["offsets"]
    path.write_text(json.dumps(content))
    again, _, _ = recover(tmp_path)
    assert np.allclose(again.constants, solution.constants, rtol=1e-12)


def test_a_plan_from_other_brute_runs_fails(tmp_path):
    build = synthetic_runs(tmp_path)
    plan = bpv.make_plan([demo_cell()], "typ", build, "ci", MISMATCH, round_trip(), 0.10, trials=5)
    path = sample.monte_carlo_path(build, "typ", "brute", "demo")
    content = json.loads(path.read_text())
    content["rows"][0]["values"][0] += 1e-3
    path.write_text(json.dumps(content))
    with pytest.raises(BpvError, match="brute runs changed"):
        recover(build, plan)


@pytest.mark.parametrize("change, message", [
    (lambda content: content.update(method="brute"), "a brute file of the ci run"),
    (lambda content: content.update(seed=12), "with seed 12"),
    (lambda content: content["rows"].pop(), "other rows"),
    (lambda content: content["rows"][0]["values"].__setitem__(3, "x"), "not two or more numbers"),
])
def test_garbled_round_trip_runs_fail(tmp_path, change, message):
    build = synthetic_runs(tmp_path)
    plan = bpv.make_plan([demo_cell()], "typ", build, "ci", MISMATCH, round_trip(), 0.10, trials=5)
    path = sample.monte_carlo_path(build, "typ", "round_trip", "demo")
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))
    with pytest.raises(BpvError, match=message):
        recover(build, plan)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(BpvError, match="is missing"):
        bpv.make_plan([demo_cell()], "typ", tmp_path, "ci", MISMATCH, round_trip(), 0.10, trials=5)


def test_brute_runs_with_other_devices_fail(tmp_path):
    build = synthetic_runs(tmp_path)
    path = sample.monte_carlo_path(build, "typ", "brute", "demo")
    content = json.loads(path.read_text())
    content["devices"] = content["devices"][::-1]
    path.write_text(json.dumps(content))
    with pytest.raises(BpvError, match="names the devices"):
        bpv.make_plan([demo_cell()], "typ", build, "ci", MISMATCH, round_trip(), 0.10, trials=5)


# the forward step

def test_the_forward_step_against_the_sigma_of_the_brute_runs(tmp_path):
    build = synthetic_runs(tmp_path)
    found = bpv.forward_fit([demo_cell()], "typ", build, "ci", MISMATCH)["demo"]
    brute = json.loads(sample.monte_carlo_path(build, "typ", "brute", "demo").read_text())
    ratios = [row["sigma"] / np.std(values["values"], ddof=1) for row, values in zip(found["rows"], brute["rows"])]
    # 200 brute samples: a sample sigma is within about 3 x 5 % of the true one
    assert np.all(np.abs(np.array(ratios) - 1) < 0.16)
    assert found["seed"] == 11 and found["method"] == "bpv"
    assert all(row["explained"] > 0.99 for row in found["rows"])


def test_the_forward_step_of_another_run_fails(tmp_path):
    build = synthetic_runs(tmp_path)
    with pytest.raises(BpvError, match="of the ci run, not proof"):
        bpv.forward_fit([demo_cell()], "typ", build, "proof", MISMATCH)


# the round-trip file

def write_round_trip(tmp_path, text):
    path = tmp_path / "round_trip.toml"
    path.write_text(text)
    return path


FACTORS = """
samples = 200
seed = 11
[factors.nmos]
threshold = {value}
mobility = 0.8
length = 1.2
width = 0.7
[factors.pmos]
threshold = 0.75
mobility = 1.4
length = 0.9
width = 1.1
"""


@pytest.mark.parametrize("value, good", [(0.7, True), (1.4, True), (0.699, False), (1.401, False), ('"x"', False)])
def test_round_trip_factors_at_their_range(tmp_path, value, good):
    path = write_round_trip(tmp_path, FACTORS.format(value=value))
    if good:
        assert bpv.read_round_trip(path).factors["nmos"]["threshold"] == value
    else:
        with pytest.raises(BpvError, match="factors.nmos.threshold"):
            bpv.read_round_trip(path)


@pytest.mark.parametrize("text, message", [
    (FACTORS.format(value=1.3).replace("seed = 11\n", ""), "not factors, samples and seed"),
    (FACTORS.format(value=1.3).replace("width = 1.1\n", ""), r"factors.pmos\] must hold"),
    ("samples = [", "can't read"),
    (FACTORS.format(value=1.3).replace("samples = 200", "samples = 1"), "samples = 1"),
])
def test_a_garbled_round_trip_file_fails(tmp_path, text, message):
    with pytest.raises(BpvError, match=message):
        bpv.read_round_trip(write_round_trip(tmp_path, text))


def test_the_committed_round_trip_file():
    found = bpv.read_round_trip()
    assert (found.samples, found.seed) == (200, 11)
    values = [value for kind in found.factors.values() for value in kind.values()]
    assert min(values) == 0.7 and max(values) == 1.4 and len(set(values)) == 8


def bent_recovery(tmp_path, bent):
    """The round trip of the demo cell whose rows also move by bent(offsets), samples by rows."""
    cell = demo_cell()
    for method, drawn, seed in (("brute", draws.brute(cell, MISMATCH, 200, 7), 7),
                                ("round_trip", draws.round_trip(cell, MISMATCH, round_trip().factors, 200, 11), 11)):
        made = monte_carlo_content(cell, method, drawn, demo_sensitivities(), seed)
        moved = bent(np.array(made["offsets"]))
        for number, row in enumerate(made["rows"]):
            row["values"] = (np.array(row["values"]) + moved[:, number]).tolist()
        path = sample.monte_carlo_path(tmp_path, "typ", method, "demo")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(made))
    _, judged, _ = recover(tmp_path)
    return judged


def within_expected(judged):
    return all(abs(item.error) <= bpv.DEVIATIONS * item.expected for item in judged)


def errors(judged):
    return [(bpv.constant_name(item.constant), round(item.error, 4), round(item.expected, 4)) for item in judged]


# the expected errors of the plan take the brute residuals as unchanged in the round trip, so a row whose nonlinear
# part grows with the injected constants is recovered worse than expected; listed as
# own:round_trip:nonlinear_expected_error
@pytest.mark.xfail(strict=True, reason="own:round_trip:nonlinear_expected_error")
def test_expected_errors_hold_for_rows_with_a_square_term(tmp_path):
    # each row also moves with the square of the nmos threshold offsets, as a delay or a leakage does
    bend = 30 * np.abs(demo_sensitivities()[:, 0])
    judged = bent_recovery(tmp_path, lambda offsets: np.outer(offsets[:, 0] ** 2 + offsets[:, 4] ** 2, bend))
    assert within_expected(judged), errors(judged)


# with a cube term the slope that a regression finds grows with the spread, so the brute slopes misjudge the wider
# round-trip runs; the proof round trip shows the same (own:round_trip:nonlinear_expected_error)
@pytest.mark.xfail(strict=True, reason="own:round_trip:nonlinear_expected_error")
def test_expected_errors_hold_for_rows_with_a_cube_term(tmp_path):
    # each row also moves with the cube of the first nmos threshold offset
    bend = CUBE * demo_sensitivities()[:, 0]
    judged = bent_recovery(tmp_path, lambda offsets: np.outer(offsets[:, 0] ** 3, bend))
    assert within_expected(judged), errors(judged)

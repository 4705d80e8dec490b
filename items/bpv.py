# propagation of variance after Unified Statistical Modeling for Circuit Simulation, section 5
import hashlib
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from items import characterise, draws, regression, sample
from items.statistics import KINDS, PARAMETERS, SCALE

ROUND_TRIP = Path(__file__).resolve().parents[1] / "data" / "round_trip.toml"
# the unknowns of the backward step, in this order
CONSTANTS = tuple((kind, parameter) for kind in KINDS for parameter in PARAMETERS)
# the injected factors must lie in this range
FACTORS = (0.7, 1.4)
# trials of the arrangement that give the expected error of each constant
TRIALS = 200
# an expected error is judged at this many standard deviations
DEVIATIONS = 3


class BpvError(RuntimeError):
    pass


def constant_name(constant):
    kind, parameter = constant
    return f"{kind}_{parameter}"


@dataclass(frozen=True)
class RoundTrip:
    samples: int
    seed: int
    factors: dict  # {kind: {parameter: factor}}

    def injected(self, statistics):
        """The injected area constants in file units, in the order of CONSTANTS."""
        return np.array([statistics[kind].area[parameter] * self.factors[kind][parameter]
                         for kind, parameter in CONSTANTS])


def read_round_trip(path=ROUND_TRIP):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BpvError(f"can't read {path}: {error}") from None
    if set(data) != {"samples", "seed", "factors"}:
        raise BpvError(f"{path}: the keys are {sorted(data)}, not factors, samples and seed")
    for key in ("samples", "seed"):
        value = data[key]
        least = 2 if key == "samples" else 0
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise BpvError(f"{path}: {key} = {value!r} is not a whole number of at least {least}")
    factors = data["factors"]
    if not isinstance(factors, dict) or set(factors) != set(KINDS):
        raise BpvError(f"{path}: [factors] must hold {', '.join(KINDS)}")
    for kind in KINDS:
        if not isinstance(factors[kind], dict) or set(factors[kind]) != set(PARAMETERS):
            raise BpvError(f"{path}: [factors.{kind}] must hold {', '.join(PARAMETERS)}")
        for parameter, value in factors[kind].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not FACTORS[0] <= value <= FACTORS[1]:
                raise BpvError(f"{path}: factors.{kind}.{parameter} = {value!r} is not a number from {FACTORS[0]} "
                               f"to {FACTORS[1]}")
    return RoundTrip(data["samples"], data["seed"], {kind: dict(factors[kind]) for kind in KINDS})


# the model: the variance of row i is c' Q_i c, c the area constants in file units

def device_scales(device):
    """Per-device sigma of each parameter for an area constant of 1 in file units."""
    return np.array([SCALE[parameter] for parameter in PARAMETERS]) / math.sqrt(2 * draws.area_um2(device))


def file_constants(statistics):
    """The area constants of the statistics file in the order of CONSTANTS."""
    return np.array([statistics[kind].area[parameter] for kind, parameter in CONSTANTS])


def correlations(statistics):
    return {kind: statistics[kind].correlation for kind in KINDS}


def quadratic_forms(cell, correlations, coefficients):
    """One matrix for each row of a cell such that the variance of the row is c' Q c for the constants c of
    CONSTANTS; coefficients are rows by parameters, device by device in the order of PARAMETERS, and correlations
    {kind: matrix}."""
    coefficients = np.atleast_2d(np.asarray(coefficients, dtype=float))
    size = len(PARAMETERS)
    if coefficients.shape[1] != size * len(cell.devices):
        raise BpvError(f"{cell.name}: {coefficients.shape[1]} sensitivities a row for {len(cell.devices)} devices")
    forms = np.zeros((coefficients.shape[0], len(CONSTANTS), len(CONSTANTS)))
    for index, device in enumerate(cell.devices):
        if device.kind not in KINDS:
            raise BpvError(f"{cell.name}: device {device.name} is a {device.kind!r}")
        scaled = coefficients[:, index * size:(index + 1) * size] * device_scales(device)
        start = KINDS.index(device.kind) * size
        block = slice(start, start + size)
        forms[:, block, block] += np.einsum("rp,rq,pq->rpq", scaled, scaled, np.asarray(correlations[device.kind]))
    return forms


def forward(forms, constants):
    """The sigma of every row for the constants c: the square root of c' Q c."""
    constants = np.asarray(constants, dtype=float)
    return np.sqrt(np.maximum(np.einsum("p,rpq,q->r", constants, forms, constants), 0.0))


@dataclass(frozen=True)
class Solution:
    constants: np.ndarray
    condition: float


def column_scaled_condition(jacobian):
    """The condition number of the Jacobian with every column scaled to unit length; a column of zeros makes it
    infinite."""
    norms = np.linalg.norm(jacobian, axis=0)
    if np.any(norms == 0) or not np.all(np.isfinite(jacobian)):
        return math.inf
    values = np.linalg.svd(jacobian / norms, compute_uv=False)
    return float(values[0] / values[-1]) if values[-1] > 0 else math.inf


def backward(forms, sigmas, residual_variance, start):
    """The constants that make the rows' sigmas, each the square root of c' Q c plus its residual variance, match
    the measured ones in the least-squares sense of relative error, with c at least zero (scipy's least_squares,
    trust-region reflective), and the condition number of the column-scaled Jacobian at the solution."""
    forms = np.asarray(forms, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    residual_variance = np.asarray(residual_variance, dtype=float)
    start = np.asarray(start, dtype=float)
    if forms.ndim != 3 or forms.shape[0] != sigmas.shape[0] or residual_variance.shape != sigmas.shape:
        raise BpvError(f"{forms.shape[0] if forms.ndim == 3 else '?'} rows of sensitivities for {sigmas.shape[0]} "
                       f"sigmas and {residual_variance.shape[0]} residual variances")
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise BpvError("a measured sigma is not a number above zero")
    if start.shape != (forms.shape[1],) or np.any(start <= 0):
        raise BpvError(f"the start {start} is not {forms.shape[1]} constants above zero")

    def modelled(constants):
        return np.sqrt(np.einsum("p,rpq,q->r", constants, forms, constants) + residual_variance)

    def residuals(constants):
        return modelled(constants) / sigmas - 1

    def jacobian(constants):
        model = np.maximum(modelled(constants), 1e-300)
        return np.einsum("rpq,q->rp", forms, constants) / (model * sigmas)[:, None]

    found = least_squares(residuals, start, jac=jacobian, bounds=(0, np.inf), x_scale=start, method="trf",
                          xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=1000)
    if found.status <= 0:
        raise BpvError(f"the backward step did not converge: {found.message}")
    return Solution(found.x, column_scaled_condition(jacobian(found.x)))


# one cell's share of the backward step

@dataclass(frozen=True)
class CellModel:
    """A cell's devices, the sensitivities fitted on its brute runs and the sample count of those runs."""
    cell: object
    fit: regression.Sensitivities
    samples: int


def residual_draws(generator, samples, residuals, freedom):
    """Residual rows whose covariance is that of the fitted residuals: random mixtures of the fitted rows."""
    return generator.standard_normal((samples, residuals.shape[0])) @ residuals / math.sqrt(freedom)


def expected_errors(models, statistics, round_trip, trials=TRIALS, seed=None):
    """The root-mean-square relative error of each recovered constant over trials of the whole arrangement on a
    linear model: the brute sensitivities and residuals taken as true, a brute run of each model's sample count
    fitted again, a moment-matched round-trip run of the injected constants, and the backward step with the
    refitted sensitivities. Returns the errors in the order of CONSTANTS and the median condition number."""
    if not models:
        raise BpvError("no cell to compute the expected errors from")
    generator = np.random.default_rng([round_trip.seed if seed is None else seed, 2])
    injected = round_trip.injected(statistics)
    start = file_constants(statistics)
    matrices = correlations(statistics)
    prepared = []
    for model in models:
        nominal = draws.covariance(model.cell, statistics)
        target = draws.covariance(model.cell, draws.injected(statistics, round_trip.factors))
        freedom = model.fit.samples - model.fit.coefficients.shape[1] - 1
        prepared.append((model, np.linalg.cholesky(nominal), target, freedom))
    errors = []
    conditions = []
    for _ in range(trials):
        forms = []
        sigmas = []
        variances = []
        for model, colour, target, freedom in prepared:
            truth = model.fit.coefficients
            offsets = generator.standard_normal((model.samples, colour.shape[0])) @ colour.T
            outputs = offsets @ truth.T + residual_draws(generator, model.samples, model.fit.residuals, freedom)
            refit = regression.fit(offsets, outputs, model.fit.rows)
            forms.append(quadratic_forms(model.cell, matrices, refit.coefficients))
            variances.append(refit.residual_variance)
            matched = draws.matched(generator.standard_normal((round_trip.samples, target.shape[0])), target)
            again = matched @ truth.T + residual_draws(generator, round_trip.samples, model.fit.residuals, freedom)
            sigmas.append(np.std(again, axis=0, ddof=1))
        solution = backward(np.concatenate(forms), np.concatenate(sigmas), np.concatenate(variances), start)
        errors.append(solution.constants / injected - 1)
        conditions.append(solution.condition)
    return np.sqrt(np.mean(np.square(errors), axis=0)), float(np.median(conditions))


@dataclass(frozen=True)
class Judged:
    constant: tuple
    injected: float
    recovered: float
    error: float
    expected: float
    observable: bool
    passed: bool


def judge(injected, recovered, expected, limit, deviations=DEVIATIONS):
    """Each constant: observable when its expected error at the given standard deviations is within the limit,
    and then passed when its measured error is within the limit; an unobservable constant never passes, because a
    pass at one seed would be chance."""
    found = []
    for constant, value, again, spread in zip(CONSTANTS, injected, recovered, expected):
        if not (value > 0 and math.isfinite(again) and math.isfinite(spread)):
            raise BpvError(f"{constant_name(constant)}: injected {value}, recovered {again}, expected error {spread}")
        error = again / value - 1
        observable = bool(deviations * spread <= limit)
        found.append(Judged(constant, float(value), float(again), float(error), float(spread), observable,
                            bool(observable and abs(error) <= limit)))
    return found


def digest(paths):
    """One hash over the named files, so that a plan is known to belong to the runs it was computed from."""
    hashed = hashlib.sha256()
    for path in sorted(Path(item) for item in paths):
        hashed.update(path.name.encode())
        hashed.update(path.read_bytes())
    return hashed.hexdigest()


def load_content(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BpvError(f"{path} is missing") from None
    except (OSError, ValueError) as error:
        raise BpvError(f"{path} is garbled: {error!r}") from None


# the runs on disk

def cell_model(content, cell, method):
    """The sensitivities of one cell from a Monte Carlo file of the given method."""
    if content.get("method") != method or content.get("cell") != cell.name:
        raise BpvError(f"{content.get('cell')}: a {content.get('method')} file where the {method} runs of "
                       f"{cell.name} belong")
    if content.get("devices") != [device.name for device in cell.devices]:
        raise BpvError(f"{cell.name}: the Monte Carlo file names the devices {content.get('devices')}, the netlist "
                       f"{[device.name for device in cell.devices]}")
    if content.get("parameters") != [draws.OFFSETS[parameter] for parameter in PARAMETERS]:
        raise BpvError(f"{cell.name}: the offsets are of {content.get('parameters')}")
    try:
        offsets, outputs, rows = regression.content_arrays(content)
        return CellModel(cell, regression.fit(offsets, outputs, rows), offsets.shape[0])
    except regression.RegressionError as error:
        raise BpvError(f"{cell.name}: {error}") from None


def row_sigmas(content, rows):
    """The sample sigma of each row of a Monte Carlo file, in the order of rows; its offsets are not read."""
    found = {}
    for row in content.get("rows", []):
        values = row.get("values")
        if not isinstance(values, list) or len(values) < 2 or not all(
                isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise BpvError(f"{content.get('cell')} {row.get('key')}: the values are not two or more numbers")
        found[tuple(row["key"])] = sample.sample_sigma(values)
    if set(found) != set(rows):
        raise BpvError(f"{content.get('cell')}: the round-trip runs hold other rows than the brute runs")
    return np.array([found[key] for key in rows])


def brute_models(cells, corner, build, run):
    models = []
    for cell in cells:
        path = sample.monte_carlo_path(build, corner, "brute", cell.name)
        content = load_content(path)
        if content.get("run") != run:
            raise BpvError(f"{path} is of the {content.get('run')} run, not {run}")
        models.append(cell_model(content, cell, "brute"))
    return models


def plan_path(build, corner, run):
    return Path(build) / corner / "round_trip" / f"{run}.plan.json"


def result_path(build, corner, run):
    return Path(build) / corner / "round_trip" / f"{run}.json"


def make_plan(cells, corner, build, run, statistics, round_trip, limit, trials=TRIALS):
    """The expected error of each constant for this arrangement, computed from the brute runs alone before the
    round-trip runs, and whether each is observable."""
    models = brute_models(cells, corner, build, run)
    expected, condition = expected_errors(models, statistics, round_trip, trials)
    paths = [sample.monte_carlo_path(build, corner, "brute", cell.name) for cell in cells]
    return {
        "run": run, "cells": [cell.name for cell in cells], "brute": digest(paths),
        "round_trip": {"samples": round_trip.samples, "seed": round_trip.seed, "factors": round_trip.factors},
        "trials": trials, "deviations": DEVIATIONS, "limit": limit, "condition": condition,
        "expected": {constant_name(constant): float(value) for constant, value in zip(CONSTANTS, expected)},
    }


def recover(cells, corner, build, run, statistics, round_trip, plan, limit):
    """The backward step: the brute runs give the sensitivities and residual variances, the round-trip runs only
    the sigma of each row. Returns the solution and the judged constants."""
    if plan.get("run") != run or plan.get("cells") != [cell.name for cell in cells]:
        raise BpvError(f"the plan is of the {plan.get('run')} run with {plan.get('cells')}; run "
                       f"`items check round-trip --plan --run {run}` again")
    paths = [sample.monte_carlo_path(build, corner, "brute", cell.name) for cell in cells]
    if plan.get("brute") != digest(paths):
        raise BpvError("the brute runs changed after the plan was made; run `items check round-trip --plan` again")
    if plan.get("round_trip") != {"samples": round_trip.samples, "seed": round_trip.seed,
                                  "factors": round_trip.factors}:
        raise BpvError(f"the plan is for the round trip {plan.get('round_trip')}, not the one in "
                       f"{ROUND_TRIP.name}; run `items check round-trip --plan` again")
    models = brute_models(cells, corner, build, run)
    matrices = correlations(statistics)
    forms = []
    sigmas = []
    variances = []
    for model in models:
        path = sample.monte_carlo_path(build, corner, "round_trip", model.cell.name)
        content = load_content(path)
        if content.get("method") != "round_trip" or content.get("run") != run:
            raise BpvError(f"{path} is a {content.get('method')} file of the {content.get('run')} run")
        if (content.get("samples"), content.get("seed")) != (round_trip.samples, round_trip.seed):
            raise BpvError(f"{path} holds {content.get('samples')} samples with seed {content.get('seed')}, not "
                           f"{round_trip.samples} with seed {round_trip.seed}")
        forms.append(quadratic_forms(model.cell, matrices, model.fit.coefficients))
        sigmas.append(row_sigmas(content, model.fit.rows))
        variances.append(model.fit.residual_variance)
    solution = backward(np.concatenate(forms), np.concatenate(sigmas), np.concatenate(variances),
                        file_constants(statistics))
    try:
        expected = [float(plan["expected"][constant_name(constant)]) for constant in CONSTANTS]
    except (KeyError, TypeError, ValueError) as error:
        raise BpvError(f"the plan has no expected error {error}") from None
    judged = judge(round_trip.injected(statistics), solution.constants, expected, limit)
    return solution, judged, sum(len(model.fit.rows) for model in models)


def forward_fit(cells, corner, build, run, statistics):
    """Each row's sigma from sensitivities fitted on the round-trip runs and the constants of the statistics file,
    {cell: content} of build/CORNER/fit/bpv/."""
    matrices = correlations(statistics)
    constants = file_constants(statistics)
    found = {}
    for cell in cells:
        path = sample.monte_carlo_path(build, corner, "round_trip", cell.name)
        content = load_content(path)
        if content.get("run") != run:
            raise BpvError(f"{path} is of the {content.get('run')} run, not {run}")
        model = cell_model(content, cell, "round_trip")
        sigmas = forward(quadratic_forms(cell, matrices, model.fit.coefficients), constants)
        point = content["sigma_point"]
        found[cell.name] = {
            "cell": cell.name, "corner": corner, "method": "bpv", "run": run, "seed": content["seed"],
            "ceiling": content["ceiling"], "slew": point["slew"], "load": point["load"],
            "devices": content["devices"], "parameters": content["parameters"],
            "rows": [{"key": list(key), "sigma": float(sigma), "samples": model.samples,
                      "explained": float(share), "coefficients": model.fit.coefficients[number].tolist(),
                      "standard_errors": model.fit.standard_errors[number].tolist()}
                     for number, (key, sigma, share) in enumerate(zip(model.fit.rows, sigmas, model.fit.explained))],
        }
    return found


def limit_of(path):
    from items import spec
    try:
        return spec.number("round_trip", "relative", path)
    except spec.SpecError as error:
        raise BpvError(str(error)) from None


def percent(value):
    return f"{100 * value:.2f} %"


def main(args):
    """items check round-trip [--plan]"""
    from items import kit, netlist, pending, sample, statistics

    try:
        limit = limit_of(args.limits)
        run = sample.monte_carlo_run(args.run)
        mismatch = statistics.read()
        round_trip = read_round_trip()
        cells = [netlist.read_cell(name) for name in run.cells]
        if getattr(args, "plan", False):
            plan = make_plan(cells, args.corner, args.build, run.name, mismatch, round_trip, limit)
            path = plan_path(args.build, args.corner, run.name)
            characterise.write(plan, path)
        else:
            rows = pending.read(args.pending)
            plan = load_content(plan_path(args.build, args.corner, run.name))
            solution, judged, count = recover(cells, args.corner, args.build, run.name, mismatch, round_trip, plan,
                                              limit)
    except (BpvError, sample.RunError, statistics.StatisticsError, netlist.NetlistError, kit.KitError,
            pending.PendingError, OSError) as error:
        print(f"items check round-trip failed: {error}")
        return 1

    if getattr(args, "plan", False):
        print(f"round-trip plan of the {run.name} run ({', '.join(run.cells)}): {plan['trials']} trials of "
              f"{round_trip.samples} moment-matched samples against the brute sensitivities, median condition number "
              f"{plan['condition']:.3g}")
        for constant in CONSTANTS:
            name = constant_name(constant)
            spread = plan["expected"][name]
            state = "observable" if DEVIATIONS * spread <= limit else "not observable at this sample count"
            print(f"  {name}: expected error {percent(spread)}, {DEVIATIONS} standard deviations "
                  f"{percent(DEVIATIONS * spread)} against {limit:.0%}: {state}")
        print(f"wrote {path}")
        return 0

    print(f"round trip of the {run.name} run ({', '.join(run.cells)}): constants injected at fixed factors of "
          f"data/statistics.toml, {round_trip.samples} moment-matched samples with seed {round_trip.seed}, recovered "
          f"from {count} row sigmas with the sensitivities of the brute runs (seed {run.seed}); condition number of "
          f"the column-scaled Jacobian {solution.condition:.3g}")
    status = 0
    for item in judged:
        name = constant_name(item.constant)
        figure = (f"injected {item.injected:.4g}, recovered {item.recovered:.4g}, error {percent(item.error)}, "
                  f"expected error {percent(item.expected)} ({DEVIATIONS} standard deviations "
                  f"{percent(DEVIATIONS * item.expected)})")
        if item.observable:
            verdict = pending.judge(rows, f"own:round_trip:{run.name}/{name}", item.passed, f"{figure} against "
                                    f"{limit:.0%}")
        else:
            verdict = pending.judge(rows, f"own:round_trip:{run.name}/{name}/observable", False,
                                    f"{figure}: not observable at {round_trip.samples} samples, so the measured "
                                    "error is printed and not gated")
        print(verdict.line())
        status |= int(verdict.fails)
    characterise.write({"run": run.name, "cells": list(run.cells), "condition": solution.condition,
                "samples": round_trip.samples, "seed": round_trip.seed, "rows": count, "limit": limit,
                "constants": [{"name": constant_name(item.constant), "injected": item.injected,
                               "recovered": item.recovered, "error": item.error, "expected": item.expected,
                               "observable": item.observable, "passed": item.passed} for item in judged]},
               result_path(args.build, args.corner, run.name))
    return status

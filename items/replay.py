import json
import math
from pathlib import Path

import numpy as np
from scipy import stats

from items import characterise, draws, fit, pending, runner, sample, spec, statistics

SAMPLES = 100
# the rows whose sigma a second simulation recomputes: one output event, one hidden event and the leakage state
# with the largest sigma of this cell
SENSITIVITY_CELL = "sg13g2_nand2b_2"
SENSITIVITY_ROWS = (("Y", "A_N", "B", "rise", "output_energy"), ("A_N", "", "!B", "rise", "hidden_energy"),
                    ("", "", "!A_N&B", "", "leakage"))
# finite-difference step, in per-device sigmas
STEP_SIGMAS = 1.0


class ReplayError(RuntimeError):
    pass


def level(path=spec.LIMITS):
    try:
        return spec.number("replay", "level", path)
    except spec.SpecError as error:
        raise ReplayError(str(error)) from None


def ratio_interval(fitted, replayed, family_level, rows):
    """The interval of the ratio of two sample sigmas of one normal population, fitted over replayed samples, at
    the family-wise level over rows."""
    if rows < 1 or replayed < 2 or fitted < 2 or not 0 < family_level < 1:
        raise ReplayError(f"no interval for {rows} rows of {fitted} and {replayed} samples at {family_level}")
    alpha = family_level / rows
    low = stats.f.ppf(alpha / 2, fitted - 1, replayed - 1)
    high = stats.f.ppf(1 - alpha / 2, fitted - 1, replayed - 1)
    return math.sqrt(low), math.sqrt(high)


def judge(fitted, replayed, family_level):
    """fitted and replayed: {row: (sigma, samples)} over the same rows. Returns (row, ratio, low, high) of every
    row, and the rows whose ratio lies outside its interval."""
    if set(fitted) != set(replayed):
        missing = sorted(set(fitted) ^ set(replayed))
        raise ReplayError(f"the replay and the fit hold other rows: {missing[:3]}")
    if not fitted:
        raise ReplayError("no row to replay")
    found = []
    outside = []
    for key in sorted(fitted):
        (sigma, samples), (again, count) = fitted[key], replayed[key]
        if not sigma > 0 or not math.isfinite(sigma):
            raise ReplayError(f"{' '.join(key)}: sigma {sigma} fitted")
        if not again > 0:
            raise ReplayError(f"{' '.join(key)}: sigma {again} replayed")
        low, high = ratio_interval(samples, count, family_level, len(fitted))
        ratio = sigma / again
        found.append((key, ratio, low, high))
        if not low <= ratio <= high:
            outside.append(key)
    return found, outside


# second simulation of a sigma

def combine(sensitivities, sigmas, correlation):
    """The sigma of a linear function of correlated parameters: sensitivities and sigmas per parameter."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    covariance = np.outer(sigmas, sigmas) * np.asarray(correlation, dtype=float)
    return math.sqrt(float(sensitivities @ covariance @ sensitivities))


def central_difference(low, high, step):
    return (high - low) / (2 * step)


def sensitivity_offsets(cell, mismatch):
    """Offsets of two decks for each device and parameter, the parameter moved by a per-device sigma down and up,
    device by device, and the step of each pair."""
    offsets = []
    steps = []
    keys = [draws.OFFSETS[parameter] for parameter in statistics.PARAMETERS]
    for device in cell.devices:
        for key, sigma in zip(keys, draws.sigma(device, mismatch)):
            steps.append(STEP_SIGMAS * sigma)
            for sign in (-1, 1):
                moved = draws.zero(cell)
                moved[device.name][key] = sign * steps[-1]
                offsets.append(moved)
    return offsets, steps


def finite_differences(corner, build, jobs_n, ceiling):
    """The rows of the zero-offset cell with each device parameter of SENSITIVITY_CELL moved down and up by a
    per-device sigma, as (cell, statistics, {row: [slope per device parameter]})."""
    failed = {}
    mismatch = statistics.read()
    work = sample.prepared([SENSITIVITY_CELL], corner, build, jobs_n, failed).get(SENSITIVITY_CELL)
    if failed or work is None:
        raise ReplayError(f"{SENSITIVITY_CELL} can't be prepared: {failed}")
    offsets, steps = sensitivity_offsets(work.cell, mismatch)
    jobs, layouts = sample.monte_carlo_jobs(work, offsets, ceiling, "fd")
    results = runner.run_jobs(jobs, jobs_n=jobs_n, build=build, label="finite differences")
    rows = sample.sample_rows(work, layouts, results)
    slopes = {key: [central_difference(rows[2 * number][key], rows[2 * number + 1][key], step)
                    for number, step in enumerate(steps)] for key in rows[0]}
    return work.cell, mismatch, slopes


def second_simulation(cell, mismatch, slopes, fitted_rows):
    """For each row of SENSITIVITY_ROWS: the sigma from central-difference sensitivities to every device parameter,
    combined with the per-device sigmas and the correlation of its type, against the brute sigma."""
    count = len(statistics.PARAMETERS)
    found = {}
    for key in SENSITIVITY_ROWS:
        if key not in fitted_rows:
            raise ReplayError(f"the brute fit of {SENSITIVITY_CELL} has no row {sample.row_text(key)}")
        variance = 0.0
        for number, device in enumerate(cell.devices):
            variance += combine(slopes[key][number * count:(number + 1) * count], draws.sigma(device, mismatch),
                                mismatch[device.kind].correlation) ** 2
        found[key] = math.sqrt(variance)
    return found


def largest_contribution(cell, mismatch, slopes):
    """The index of the device parameter whose slope times its per-device sigma is largest, chosen from the
    finite differences alone."""
    spreads = np.concatenate([draws.sigma(device, mismatch) for device in cell.devices])
    if len(spreads) != len(slopes):
        raise ReplayError(f"{len(slopes)} slopes for {len(spreads)} device parameters")
    return int(np.argmax(np.abs(np.asarray(slopes) * spreads)))


def parameter_name(cell, index):
    count = len(statistics.PARAMETERS)
    return f"{cell.devices[index // count].name} {statistics.PARAMETERS[index % count]}"


def sensitivity_check(coefficient, standard_error, slope):
    """A regression coefficient against the central difference of the same parameter: within its standard
    error."""
    if not standard_error > 0 or not all(math.isfinite(value) for value in (coefficient, standard_error, slope)):
        raise ReplayError(f"coefficient {coefficient}, standard error {standard_error}, difference {slope}")
    return abs(coefficient - slope) <= standard_error


def sampling_interval(samples, family_level, rows):
    """The interval of a sample sigma over the true sigma, for samples from a normal population."""
    alpha = family_level / rows
    return (math.sqrt(stats.chi2.ppf(alpha / 2, samples - 1) / (samples - 1)),
            math.sqrt(stats.chi2.ppf(1 - alpha / 2, samples - 1) / (samples - 1)))


def fit_rows(build, corner, cell, method="brute"):
    path = fit.fit_path(build, corner, method, cell)
    if not path.is_file():
        raise ReplayError(f"{path} is missing; run `items fit --method {method}` first")
    try:
        content = json.loads(path.read_text())
        return content, {tuple(row["key"]): (row["sigma"], row["samples"]) for row in content["rows"]}
    except (ValueError, KeyError, TypeError) as error:
        raise ReplayError(f"{path} is garbled: {error!r}") from None


def replayed_sigmas(build, corner, run):
    """{cell: {row: sigma}} of the brute replay of a run, which items replay --method brute writes."""
    found = {}
    for cell in run.cells:
        path = sample.monte_carlo_path(build, corner, "brute_replay", cell)
        if not path.is_file():
            raise ReplayError(f"{path} is missing; run `items replay --run {run.name}` first")
        try:
            content = json.loads(path.read_text())
            if (content["seed"], content["samples"], content["run"]) != (run.seed + 1, SAMPLES, run.name):
                raise ReplayError(f"{path} holds {content['samples']} samples of the {content['run']} run with seed "
                                  f"{content['seed']}, not {SAMPLES} with seed {run.seed + 1}")
            found[cell] = {tuple(row["key"]): sample.sample_sigma(row["values"]) for row in content["rows"]}
        except (ValueError, KeyError, TypeError, characterise.CharacteriseError) as error:
            raise ReplayError(f"{path} is garbled: {error!r}") from None
    return found


def bpv_main(args):
    """The bpv column against the replayed brute sigmas by class median, and one sensitivity of the bpv regression
    against a central difference."""
    from items import methods

    try:
        relative = methods.limit(args.limits)
        run = sample.monte_carlo_run(args.run)
        fits = {cell: fit_rows(args.build, args.corner, cell, "bpv") for cell in run.cells}
        if SENSITIVITY_CELL not in fits:
            raise ReplayError(f"the {run.name} run holds no {SENSITIVITY_CELL}, whose sensitivity the second "
                              "simulation recomputes")
        ceilings = {content["ceiling"] for content, _ in fits.values()}
        if len(ceilings) != 1:
            raise ReplayError(f"the bpv fits of the {run.name} run hold ceilings {sorted(ceilings)}")
        found = methods.ratios(replayed_sigmas(args.build, args.corner, run),
                               {cell: {key: sigma for key, (sigma, _) in rows.items()} for cell, (_, rows) in
                                fits.items()})
        result = methods.judge(found, relative)
        cell, mismatch, slopes = finite_differences(args.corner, args.build, args.jobs, ceilings.pop())
        key = SENSITIVITY_ROWS[0]
        index = largest_contribution(cell, mismatch, slopes[key])
        fitted = [row for row in fits[SENSITIVITY_CELL][0]["rows"] if tuple(row["key"]) == key]
        if len(fitted) != 1:
            raise ReplayError(f"the bpv fit of {SENSITIVITY_CELL} has {len(fitted)} rows {sample.row_text(key)}")
        coefficient = fitted[0]["coefficients"][index]
        standard_error = fitted[0]["standard_errors"][index]
        slope = slopes[key][index]
        close = sensitivity_check(coefficient, standard_error, slope)
        rows = pending.read(args.pending)
    except (ReplayError, methods.MethodsError, sample.RunError, pending.PendingError, runner.SimulationError,
            characterise.CharacteriseError, OSError, KeyError, IndexError) as error:
        print(f"items replay failed: {error}")
        return 1
    print(f"bpv sigma of the {run.name} run over the brute sigma replayed with {SAMPLES} samples and seed "
          f"{run.seed + 1}, by class, median within {relative:.0%} of 1:")
    status = 0
    for kind in methods.CLASSES:
        median, worst, count, passed = result[kind]
        verdict = pending.judge(rows, f"own:replay:{run.name}/bpv/{methods.slug(kind)}", passed,
                                methods.class_figure(median, worst, count))
        print(verdict.line())
        status |= int(verdict.fails)
    print(f"second simulation of one bpv sensitivity: {SENSITIVITY_CELL} {sample.row_text(key)} to "
          f"{parameter_name(cell, index)}, the device parameter with the largest slope times sigma, central "
          f"difference of one per-device sigma against the coefficient fitted on the round-trip runs:")
    verdict = pending.judge(rows, f"own:replay:{run.name}/sensitivity", close,
                            f"coefficient {coefficient:.5g} with standard error {standard_error:.3g}, central "
                            f"difference {slope:.5g}, {abs(coefficient - slope) / standard_error:.2f} standard errors "
                            "apart against 1")
    print(verdict.line())
    status |= int(verdict.fails)
    return status


def main(args):
    if getattr(args, "method", None) == "bpv":
        return bpv_main(args)
    try:
        family_level = level(args.limits)
        run = sample.monte_carlo_run(args.run)
        method = getattr(args, "method", None) or "brute"
        fits = {cell: fit_rows(args.build, args.corner, cell, method) for cell in run.cells}
        seeds = {content["seed"] for content, _ in fits.values()}
        ceilings = {content["ceiling"] for content, _ in fits.values()}
        if seeds != {run.seed} or len(ceilings) != 1:
            raise ReplayError(f"the fits of the {run.name} run hold seeds {sorted(seeds)} and ceilings "
                              f"{sorted(ceilings)}, not seed {run.seed} at one ceiling")
        ceiling = ceilings.pop()
        written, failed, _ = sample.monte_carlo(list(run.cells), args.corner, SAMPLES, run.seed + 1, run.name,
                                                args.build, args.jobs, ceiling=ceiling, folder=f"{method}_replay",
                                                method=method)
        if failed:
            raise ReplayError("; ".join(f"{cell}: {' '.join(messages)}" for cell, messages in failed.items()))
        fitted = {}
        replayed = {}
        for path in written:
            content = json.loads(Path(path).read_text())
            for row in content["rows"]:
                key = (content["cell"], *row["key"])
                fitted[key] = fits[content["cell"]][1][tuple(row["key"])]
                replayed[key] = (sample.sample_sigma(row["values"]), len(row["values"]))
        found, outside = judge(fitted, replayed, family_level)
        second = {}
        if method == "brute":
            if SENSITIVITY_CELL not in fits:
                raise ReplayError(f"the {run.name} run holds no {SENSITIVITY_CELL}, whose sigmas the second "
                                  "simulation recomputes")
            fitted_nand = fits[SENSITIVITY_CELL][1]
            cell, mismatch, slopes = finite_differences(args.corner, args.build, args.jobs, ceiling)
            second = second_simulation(cell, mismatch, slopes, fitted_nand)
        rows = pending.read(args.pending)
    except (ReplayError, sample.RunError, fit.FitError, spec.SpecError, pending.PendingError,
            runner.SimulationError, characterise.CharacteriseError, OSError, KeyError) as error:
        print(f"items replay failed: {error}")
        return 1

    low, high = found[0][2], found[0][3]
    print(f"replay of the {method} sigmas of the {run.name} run: {SAMPLES} samples with seed {run.seed + 1} against "
          f"{run.samples} with seed {run.seed}, {len(found)} rows at the family-wise level {family_level:g}, "
          f"sigma ratio interval {low:.3f} to {high:.3f}")
    shown = sorted(found, key=lambda item: abs(math.log(item[1])), reverse=True)[:5]
    for key, ratio, low, high in shown:
        mark = "" if low <= ratio <= high else "  OUTSIDE"
        print(f"  {key[0]} {sample.row_text(key[1:])}: ratio {ratio:.3f}{mark}")
    status = 0
    verdict = pending.judge(rows, f"own:replay:{run.name}/{method}", not outside,
                            f"{len(outside)} of {len(found)} rows outside their interval")
    print(verdict.line())
    status |= int(verdict.fails)

    if method != "brute":
        return status
    interval = sampling_interval(run.samples, family_level, len(second))
    print(f"second simulation of the brute sigma, central differences of one per-device sigma on every "
          f"device parameter of {SENSITIVITY_CELL}, against the brute sigma of {run.samples} samples "
          f"(interval of the ratio {interval[0]:.3f} to {interval[1]:.3f}):")
    misses = []
    for key, value in second.items():
        brute = fitted_nand[key][0]
        ratio = brute / value
        inside = interval[0] <= ratio <= interval[1]
        print(f"  {sample.row_text(key)}: brute {brute:.4g}, finite differences {value:.4g}, ratio {ratio:.3f}"
              f"{'' if inside else '  OUTSIDE'}")
        if not inside:
            misses.append(key)
    verdict = pending.judge(rows, f"own:replay:{run.name}/finite_difference", not misses,
                            f"{len(misses)} of {len(second)} rows outside")
    print(verdict.line())
    status |= int(verdict.fails)
    return status

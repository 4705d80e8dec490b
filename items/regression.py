from dataclasses import dataclass

import numpy as np
from sklearn.linear_model import LinearRegression

# a design matrix whose column-scaled condition number is past this can't give separate sensitivities
MOST_CONDITION = 1e6


class RegressionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sensitivities:
    rows: list                   # the row keys, in the order of the arrays
    coefficients: np.ndarray     # rows by parameters, output unit per parameter unit
    standard_errors: np.ndarray  # rows by parameters
    intercepts: np.ndarray       # rows
    residual_variance: np.ndarray  # rows, the residual sum of squares over n - p - 1
    residuals: np.ndarray        # samples by rows
    samples: int
    explained: np.ndarray        # rows, the share of each row's sample variance that the model carries (R squared)


def fit(offsets, outputs, rows):
    """offsets: samples by parameters; outputs: samples by rows. An ordinary least-squares fit of every row with an
    intercept, and the standard error of each coefficient from the residual variance and (X'X)^-1 of the centred
    offsets."""
    offsets = np.asarray(offsets, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if offsets.ndim != 2 or outputs.ndim != 2 or offsets.shape[0] != outputs.shape[0]:
        raise RegressionError(f"offsets {offsets.shape} and outputs {outputs.shape} are not two tables of the same "
                              "samples")
    samples, parameters = offsets.shape
    if outputs.shape[1] != len(rows) or not rows:
        raise RegressionError(f"{outputs.shape[1]} output columns for {len(rows)} rows")
    if samples < parameters + 2:
        raise RegressionError(f"{samples} samples can't fit {parameters} sensitivities and an intercept")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(outputs))):
        raise RegressionError("an offset or an output is not a finite number")
    centred = offsets - offsets.mean(axis=0)
    scale = np.sqrt(np.sum(centred ** 2, axis=0))
    if np.any(scale == 0):
        raise RegressionError(f"parameter {int(np.argmin(scale))} does not vary over the samples")
    condition = np.linalg.cond(centred / scale)
    if not condition < MOST_CONDITION:
        raise RegressionError(f"the offsets are nearly collinear (condition number {condition:.3g})")

    # the columns are fitted in units of their own spread (V, a fraction and m differ by six orders), and the
    # coefficients are scaled back
    scaled = centred / scale
    model = LinearRegression().fit(scaled, outputs)
    coefficients = np.atleast_2d(model.coef_) / scale
    residuals = outputs - model.predict(scaled).reshape(outputs.shape)
    intercepts = np.atleast_1d(model.intercept_) - coefficients @ offsets.mean(axis=0)
    freedom = samples - parameters - 1
    residual_variance = np.sum(residuals ** 2, axis=0) / freedom
    inverse = np.diag(np.linalg.inv(scaled.T @ scaled)) / scale ** 2
    standard_errors = np.sqrt(np.outer(residual_variance, inverse))
    with np.errstate(divide="ignore", invalid="ignore"):
        explained = 1 - np.var(residuals, axis=0, ddof=1) / np.var(outputs, axis=0, ddof=1)
    return Sensitivities(list(rows), coefficients, standard_errors, intercepts, residual_variance, residuals,
                         samples, explained)


def content_arrays(content):
    """The offsets (samples by parameters) and outputs (samples by rows) of a Monte Carlo file, with its row keys."""
    try:
        offsets = np.array(content["offsets"], dtype=float)
        devices = content["devices"]
        parameters = content["parameters"]
        rows = [tuple(row["key"]) for row in content["rows"]]
        outputs = np.array([row["values"] for row in content["rows"]], dtype=float).T
    except (KeyError, TypeError, ValueError) as error:
        raise RegressionError(f"{content.get('cell', '?')}: the Monte Carlo file has no usable offsets or rows "
                              f"({error!r}); run items sample again") from None
    if offsets.ndim != 2 or offsets.shape != (content.get("samples"), len(devices) * len(parameters)):
        raise RegressionError(f"{content.get('cell', '?')}: offsets of shape {offsets.shape} for "
                              f"{content.get('samples')} samples of {len(devices)} devices")
    if outputs.shape[0] != offsets.shape[0]:
        raise RegressionError(f"{content.get('cell', '?')}: {outputs.shape[0]} outputs a row for "
                              f"{offsets.shape[0]} samples")
    return offsets, outputs, rows

import numpy as np
import pytest

from items import regression
from items.regression import RegressionError


def synthetic(samples=200, seed=3, noise=0.002):
    generator = np.random.default_rng(seed)
    # columns of very different scale, as threshold (V) and length (m) offsets are
    offsets = generator.standard_normal((samples, 3)) * np.array([5e-3, 1e-2, 2e-9])
    truth = np.array([[2.0, -1.0, 3e6], [0.5, 4.0, -1e6]])
    outputs = 7.0 + offsets @ truth.T + noise * generator.standard_normal((samples, 2))
    return offsets, outputs, truth


def test_coefficients_and_standard_errors_against_a_second_calculation():
    offsets, outputs, truth = synthetic()
    found = regression.fit(offsets, outputs, ["a", "b"])
    # the same fit by numpy's least squares on the design matrix with a column of ones
    design = np.column_stack([np.ones(len(offsets)), offsets])
    solved, *_ = np.linalg.lstsq(design, outputs, rcond=None)
    assert np.allclose(found.coefficients, solved[1:].T, rtol=1e-9)
    assert np.allclose(found.intercepts, solved[0], rtol=1e-9)
    residuals = outputs - design @ solved
    variance = np.sum(residuals ** 2, axis=0) / (len(offsets) - 4)
    errors = np.sqrt(np.outer(variance, np.diag(np.linalg.inv(design.T @ design))[1:]))
    assert np.allclose(found.standard_errors, errors, rtol=1e-6)
    # the true sensitivities lie within a few standard errors, and the scale of each column is kept
    assert np.all(np.abs(found.coefficients - truth) < 4 * found.standard_errors)
    assert found.explained[0] > 0.9


def test_standard_error_matches_the_scatter_over_seeds():
    fitted = [regression.fit(*synthetic(seed=seed)[:2], ["a", "b"]) for seed in range(200)]
    spread = np.std([item.coefficients[0, 0] for item in fitted], ddof=1)
    typical = np.median([item.standard_errors[0, 0] for item in fitted])
    assert spread == pytest.approx(typical, rel=0.15)


@pytest.mark.parametrize("samples, fits", [(4, False), (5, True)])
def test_the_fewest_samples(samples, fits):
    offsets, outputs, _ = synthetic(samples=samples)
    if fits:
        regression.fit(offsets, outputs, ["a", "b"])
    else:
        with pytest.raises(RegressionError, match="can't fit 3 sensitivities"):
            regression.fit(offsets, outputs, ["a", "b"])


@pytest.mark.parametrize("change, message", [
    (lambda offsets, outputs: (offsets, outputs[:, :1]), "1 output columns for 2 rows"),
    (lambda offsets, outputs: (offsets[:-1], outputs), "not two tables"),
    (lambda offsets, outputs: (offsets, np.where(outputs > 7, np.nan, outputs)), "not a finite number"),
    (lambda offsets, outputs: (np.column_stack([offsets[:, :2], np.zeros(len(offsets))]), outputs), "does not vary"),
    (lambda offsets, outputs: (np.column_stack([offsets[:, :2], offsets[:, 0] * 2e-7 + offsets[:, 1] * 1e-13]),
                               outputs), "collinear"),
])
def test_a_garbled_input_fails(change, message):
    offsets, outputs, _ = synthetic()
    with pytest.raises(RegressionError, match=message):
        regression.fit(*change(offsets, outputs), ["a", "b"])


def test_arrays_of_a_monte_carlo_file():
    content = {"cell": "demo", "samples": 3, "devices": ["M1"], "parameters": ["dvt", "dmu", "dl", "dw"],
               "offsets": [[0.0, 0.1, 0.2, 0.3], [1.0, 1.1, 1.2, 1.3], [2.0, 2.1, 2.2, 2.3]],
               "rows": [{"key": ["Y", "A", "", "rise", "delay"], "values": [1.0, 2.0, 3.0], "zero": 2.0}]}
    offsets, outputs, rows = regression.content_arrays(content)
    assert offsets.shape == (3, 4) and outputs.tolist() == [[1.0], [2.0], [3.0]]
    assert rows == [("Y", "A", "", "rise", "delay")]
    del content["offsets"]
    with pytest.raises(RegressionError, match="no usable offsets"):
        regression.content_arrays(content)


def test_offsets_of_the_wrong_shape_fail():
    content = {"cell": "demo", "samples": 3, "devices": ["M1", "M2"], "parameters": ["dvt", "dmu", "dl", "dw"],
               "offsets": [[0.0] * 4] * 3, "rows": [{"key": ["Y", "A", "", "rise", "delay"], "values": [1.0] * 3}]}
    with pytest.raises(RegressionError, match="shape"):
        regression.content_arrays(content)

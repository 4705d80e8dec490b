import math

import numpy as np
import pytest

from items.table import TableError, interpolate, interpolate2

# a kinked 3 by 3 table, so each interval has its own plane
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 4.0]
VALUES = [
    [0.0, 2.0, 4.0],
    [10.0, 13.0, 20.0],
    [14.0, 15.0, 30.0],
]


def test_one_axis_inside_and_on_points():
    assert interpolate([0, 1, 3], [0, 10, 14], 0.5) == pytest.approx(5.0)
    assert interpolate([0, 1, 3], [0, 10, 14], 2.0) == pytest.approx(12.0)
    for x, value in zip([0, 1, 3], [0, 10, 14]):
        assert interpolate([0, 1, 3], [0, 10, 14], x) == pytest.approx(value)


def test_one_axis_outside_extends_end_intervals():
    assert interpolate([0, 1, 3], [0, 10, 14], 4.0) == pytest.approx(16.0)
    assert interpolate([0, 1, 3], [0, 10, 14], -1.0) == pytest.approx(-10.0)


def test_two_axes_exact_hits():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert interpolate2(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_two_axes_four_different_corners():
    # corners 1, 2, 4 and 8; at (1.5, 12) the weights are 0.75/0.25 and 0.8/0.2
    value = interpolate2([1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [4.0, 8.0]], 1.5, 12.0)
    assert value == pytest.approx(0.75 * 0.8 * 1 + 0.75 * 0.2 * 2 + 0.25 * 0.8 * 4 + 0.25 * 0.2 * 8)
    assert interpolate2([1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [4.0, 8.0]], 2.0, 15.0) == pytest.approx(3.75)


def test_two_axes_off_grid_and_last_interval():
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 0.5, 1.0) == pytest.approx(6.25)
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 2.0, 3.0) == pytest.approx(19.5)


def test_two_axes_outside_extends_end_intervals():
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 4.0, 5.0) == pytest.approx(44.5)
    assert interpolate2(INDEX_1, INDEX_2, VALUES, -1.0, -2.0) == pytest.approx(-11.0)
    # outside in one axis only
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 4.0, 0.0) == pytest.approx(16.0)


def test_bilinear_function_is_reproduced_everywhere():
    def plane(x, y):
        return 1 + 2 * x + 3 * y + 0.5 * x * y

    values = [[plane(x, y) for y in INDEX_2] for x in INDEX_1]
    for x, y in [(0.3, 0.7), (2.9, 3.9), (-0.5, 6.0), (5.0, -1.0)]:
        assert interpolate2(INDEX_1, INDEX_2, values, x, y) == pytest.approx(plane(x, y))


def test_single_point_axis_is_constant():
    assert interpolate([0.5], [7.0], 3.0) == pytest.approx(7.0)
    assert interpolate2([0.5], [1.0, 3.0], [[2.0, 6.0]], 9.0, 2.0) == pytest.approx(4.0)


@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        ([0, 1], [0, 1], [[1, 2, 3], [4, 5, 6]]),
        ([0, 1, 2], [0, 1], [[1, 2], [3, 4]]),
        ([0, 1], [0, 1], [[1, 2], [3]]),
        ([0, 0], [0, 1], [[1, 2], [3, 4]]),
        ([1, 0], [0, 1], [[1, 2], [3, 4]]),
        ([0, 1], [1, 0.5], [[1, 2], [3, 4]]),
        ([0, 1], [0, 1], [[1, 2], [3, math.nan]]),
        ([0, math.inf], [0, 1], [[1, 2], [3, 4]]),
        ([], [0, 1], []),
    ],
)
def test_garbled_table_raises(index_1, index_2, values):
    with pytest.raises(TableError):
        interpolate2(index_1, index_2, values, 0.5, 0.5)


@pytest.mark.parametrize(
    "index, values",
    [([0, 1, 2], [1, 2]), ([0, 1], [[1, 2]]), ([2, 1], [1, 2]), ([0, 1], [1, None]), ([0, 1], ["a", 2])],
)
def test_garbled_one_axis_raises(index, values):
    with pytest.raises(TableError):
        interpolate(index, values, 0.5)


def test_point_not_finite_raises():
    with pytest.raises(TableError):
        interpolate([0, 1], [1, 2], math.nan)
    with pytest.raises(TableError):
        interpolate2([0, 1], [0, 1], np.eye(2), 0.5, math.inf)

import math

import numpy as np


class TableError(ValueError):
    pass


def numbers(data, name):
    try:
        return np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a regular array of numbers") from None


def axis(index, name="index"):
    values = numbers(index, name)
    if values.ndim != 1 or values.size == 0:
        raise TableError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{name} holds a value that is not finite")
    if np.any(np.diff(values) <= 0):
        raise TableError(f"{name} is not strictly increasing: {values.tolist()}")
    return values


def grid(values, shape):
    table = numbers(values, "table")
    if table.shape != shape:
        raise TableError(f"table shape {table.shape} does not match its index {shape}")
    if not np.all(np.isfinite(table)):
        raise TableError("table holds a value that is not finite")
    return table


def bracket(values, x):
    if not math.isfinite(x):
        raise TableError(f"point {x} is not finite")

    # single point, constant along this axis
    if values.size == 1:
        return 0, 0.0

    # end intervals extend outward, as OpenSTA does
    lower = int(np.searchsorted(values, x, side="right")) - 1
    lower = min(max(lower, 0), values.size - 2)
    fraction = (x - values[lower]) / (values[lower + 1] - values[lower])
    return lower, float(fraction)


def interpolate(index_1, values, x):
    index = axis(index_1, "index_1")
    table = grid(values, (index.size,))
    lower, fraction = bracket(index, float(x))
    if index.size == 1:
        return float(table[0])
    return float((1 - fraction) * table[lower] + fraction * table[lower + 1])


def interpolate2(index_1, index_2, values, x, y):
    first = axis(index_1, "index_1")
    second = axis(index_2, "index_2")
    table = grid(values, (first.size, second.size))
    row, u = bracket(first, float(x))
    column, v = bracket(second, float(y))
    rows = [row] if first.size == 1 else [row, row + 1]
    columns = [column] if second.size == 1 else [column, column + 1]
    row_weights = [1.0] if first.size == 1 else [1 - u, u]
    column_weights = [1.0] if second.size == 1 else [1 - v, v]

    total = 0.0
    for i, row_weight in zip(rows, row_weights):
        for j, column_weight in zip(columns, column_weights):
            total += row_weight * column_weight * table[i, j]
    return float(total)

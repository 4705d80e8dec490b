import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STATISTICS = Path(__file__).resolve().parents[1] / "data" / "statistics.toml"
STATEMENT = "assumed, not measured on silicon"
KINDS = ("nmos", "pmos")
PARAMETERS = ("threshold", "mobility", "length", "width")
UNITS = {"threshold": "mv", "mobility": "pct", "length": "nm", "width": "nm"}
# file unit to wrapper unit: mV to V, per cent to a fraction of factuo, nm to m
SCALE = {"threshold": 1e-3, "mobility": 1e-2, "length": 1e-9, "width": 1e-9}


class StatisticsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mismatch:
    area: dict
    gradient: dict
    correlation: np.ndarray


def area_key(parameter):
    return f"area_{UNITS[parameter]}_um"


def gradient_key(parameter):
    return f"gradient_{UNITS[parameter]}_per_um"


def check_keys(table, expected, path, where):
    if not isinstance(table, dict):
        raise StatisticsError(f"{path}: {where} is not a table")
    keys = set(table)
    if keys != set(expected):
        missing = sorted(set(expected) - keys)
        extra = sorted(keys - set(expected))
        prefix = f"{where}." if where else ""
        raise StatisticsError(f"{path}: missing {[prefix + key for key in missing]}, "
                              f"extra {[prefix + key for key in extra]}")


def number(value, path, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StatisticsError(f"{path}: {key} = {value!r} is not a finite number")
    return float(value)


def correlation(rows, path, key):
    size = len(PARAMETERS)
    if (not isinstance(rows, list) or len(rows) != size
            or not all(isinstance(row, list) and len(row) == size for row in rows)):
        raise StatisticsError(f"{path}: {key} is not a {size} by {size} matrix")
    matrix = np.array([[number(value, path, key) for value in row] for row in rows])
    if np.any(np.diag(matrix) != 1):
        raise StatisticsError(f"{path}: {key} has a diagonal other than 1")
    if np.any(np.abs(matrix) > 1):
        raise StatisticsError(f"{path}: {key} has an entry outside [-1, 1]")
    if np.any(matrix != matrix.T):
        raise StatisticsError(f"{path}: {key} is not symmetric")
    smallest = np.linalg.eigvalsh(matrix)[0]
    if smallest <= 1e-9:
        raise StatisticsError(f"{path}: {key} is not positive definite (smallest eigenvalue {smallest:.3g})")
    return matrix


def read(path=STATISTICS):
    """Per device type, the pair-difference area and gradient constants in file units and the correlation matrix."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StatisticsError(f"can't read statistics {path}: {error}") from None

    first = next(iter(data), None)
    if first != "values" or data["values"] != STATEMENT:
        raise StatisticsError(f'{path}: the first key must be values = "{STATEMENT}"')
    check_keys(data, ("values", *KINDS), path, "")

    statistics = {}
    for kind in KINDS:
        check_keys(data[kind], ("correlation", *PARAMETERS), path, kind)
        area = {}
        gradient = {}
        for parameter in PARAMETERS:
            where = f"{kind}.{parameter}"
            table = data[kind][parameter]
            check_keys(table, (area_key(parameter), gradient_key(parameter)), path, where)
            area[parameter] = number(table[area_key(parameter)], path, f"{where}.{area_key(parameter)}")
            gradient[parameter] = number(table[gradient_key(parameter)], path, f"{where}.{gradient_key(parameter)}")
            if area[parameter] <= 0:
                raise StatisticsError(f"{path}: {where}.{area_key(parameter)} must be above zero")
            if gradient[parameter] < 0:
                raise StatisticsError(f"{path}: {where}.{gradient_key(parameter)} must not be negative")
        matrix = correlation(data[kind]["correlation"], path, f"{kind}.correlation")
        statistics[kind] = Mismatch(area, gradient, matrix)
    return statistics

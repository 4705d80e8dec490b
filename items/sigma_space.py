import math
from dataclasses import dataclass
from itertools import combinations

import numpy as np

from items import draws, spec
from items.statistics import KINDS, PARAMETERS, SCALE

# an axis whose pivot falls below this share of the largest pivot is dropped
PIVOT = 1e-12
CHECKS = ("pairwise_gradient", "pairwise", "correlation", "covariance")
SHOWN_UNITS = {"threshold": "mV", "mobility": "%", "length": "nm", "width": "nm"}

# Statistical Modeling of Device Mismatch for Analog MOS Integrated Circuits, section II-C: the first six
# principal components, 96 % of the variance, are retained
PAPER_SHARE = 0.96
# section II-D: the calculated correlations deviate from the desired ones by less than 1 %
PAPER_CORRELATION = 0.01
# Table I, first row (VFB): the area constant (square root of a_p) in V um and the gradient constant s_p in V/um;
# the text copy of the table loses the alignment of its other rows, so only the first is taken
PAPER_AREA = 0.0623
PAPER_GRADIENT = 7.33e-5
# W/L of the test transistors in um, and the distances of a pair in um (section II-A, and Figs. 8 and 9 of
# section III-A)
PAPER_SIZES = ((3.0, 2.0), (20.0, 2.0), (20.0, 4.0))
PAPER_DISTANCES = (50.0, 100.0, 150.0)


class SigmaSpaceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limits:
    draws: int
    pairwise: float
    correlation: float
    covariance: float


@dataclass(frozen=True)
class Group:
    kind: str
    devices: list
    points: np.ndarray
    coordinates: np.ndarray

    @property
    def axes(self):
        return self.coordinates.shape[1]


@dataclass(frozen=True)
class Item:
    label: str
    error: float
    text: str


@dataclass
class Draw:
    names: list
    area: np.ndarray
    gradient: np.ndarray
    device_normals: dict
    axis_normals: dict

    @property
    def offsets(self):
        return self.area + self.gradient


def limits(path=spec.LIMITS):
    try:
        values = {key: spec.number("sigma_space", key, path)
                  for key in ("draws", "pairwise_relative", "correlation", "covariance")}
    except spec.SpecError as error:
        raise SigmaSpaceError(str(error)) from None
    if values["draws"] != int(values["draws"]) or values["draws"] < 2:
        raise SigmaSpaceError(f"{path}: [sigma_space] draws = {values['draws']:g} is not a whole number above 1")
    for key in ("pairwise_relative", "correlation", "covariance"):
        if not values[key] > 0:
            raise SigmaSpaceError(f"{path}: [sigma_space] {key} = {values[key]:g} is not above zero")
    return Limits(int(values["draws"]), values["pairwise_relative"], values["correlation"], values["covariance"])


# positions and sigma-space coordinates

def points(cell, positions):
    """The x and y in um of every device of the cell, from {device: {"x": um, "y": um, ...}}."""
    if not isinstance(positions, dict):
        raise SigmaSpaceError(f"the positions of {cell.name} are a {type(positions).__name__}, not a table of devices")
    names = [device.name for device in cell.devices]
    missing = [name for name in names if name not in positions]
    extra = sorted(set(positions) - set(names), key=str)
    if missing or extra:
        raise SigmaSpaceError(f"the positions of {cell.name} lack {missing} and hold unknown devices {extra}")
    found = {}
    for name in names:
        entry = positions[name]
        if not isinstance(entry, dict):
            raise SigmaSpaceError(f"{cell.name}: the position of {name} is {entry!r}, not a table with x and y")
        values = []
        for axis in ("x", "y"):
            value = entry.get(axis)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SigmaSpaceError(f"{cell.name}: {name} has {axis} = {value!r}, not a finite number of um")
            values.append(float(value))
        found[name] = np.array(values)
    return found


def coordinates(locations):
    """Sigma-space coordinates in um of devices at locations (n by 2, um), the first device at the origin: a
    pivoted Cholesky factor of the Gram matrix, so that the rows lie as far apart as the devices do."""
    relative = np.asarray(locations, dtype=float) - locations[0]
    gram = relative @ relative.T
    residual = gram.copy()
    largest = float(np.max(np.diag(gram), initial=0.0))
    columns = []
    while largest > 0 and len(columns) < len(gram):
        diagonal = np.diag(residual)
        pivot = int(np.argmax(diagonal))
        if diagonal[pivot] < PIVOT * largest:
            break
        column = residual[:, pivot] / math.sqrt(diagonal[pivot])
        columns.append(column)
        residual = residual - np.outer(column, column)
    if not columns:
        return np.zeros((len(gram), 0))
    return np.column_stack(columns)


def groups(cell, positions):
    """One group for each device type of the cell, with its devices in the cell's order."""
    found = points(cell, positions)
    unknown = [device.name for device in cell.devices if device.kind not in KINDS]
    if unknown:
        raise SigmaSpaceError(f"{cell.name}: {unknown} are of no device type with statistics")
    result = []
    for kind in KINDS:
        devices = [device for device in cell.devices if device.kind == kind]
        if not devices:
            continue
        locations = np.array([found[device.name] for device in devices])
        for (first, one), (second, other) in combinations(enumerate(devices), 2):
            if np.array_equal(locations[first], locations[second]):
                raise SigmaSpaceError(f"{cell.name}: {one.name} and {other.name} lie at one point "
                                      f"{tuple(locations[first])}")
        result.append(Group(kind, devices, locations, coordinates(locations)))
    return result


def distance(group, first, second):
    return float(np.linalg.norm(group.points[first] - group.points[second]))


# principal components

def components(correlation, share=1.0):
    """Loadings V sqrt(Lambda) of the principal components, largest first, enough of them to reach the share of the
    variance. Correlated unit normals are the loadings times independent ones."""
    if not 0 < share <= 1:
        raise SigmaSpaceError(f"a retained share of {share} is not in (0, 1]")
    values, vectors = np.linalg.eigh(np.asarray(correlation, dtype=float))
    order = np.argsort(values)[::-1]
    values = values[order]
    vectors = vectors[:, order]
    if values[-1] <= 0:
        raise SigmaSpaceError(f"the correlation matrix has an eigenvalue of {values[-1]:.3g}")
    count = len(values)
    if share < 1:
        count = int(np.argmax(np.cumsum(values) / values.sum() >= share)) + 1
    return vectors[:, :count] * np.sqrt(values[:count])


def reproduced(loadings):
    """The correlation that the loadings give, whatever variance they leave out."""
    product = loadings @ loadings.T
    scale = np.sqrt(np.diag(product))
    return product / np.outer(scale, scale)


# the smos generator

def area_um2(device):
    return (device.w * 1e6) * (device.l * 1e6) * device.m


def area_sigmas(device, mismatch):
    """Per-device area sigmas of the four parameters in wrapper units, the pair constant over sqrt(2 W L)."""
    if device.w <= 0 or device.l <= 0 or device.m < 1:
        raise SigmaSpaceError(f"device {device.name} has w = {device.w}, l = {device.l}, m = {device.m}")
    constants = np.array([mismatch.area[parameter] * SCALE[parameter] for parameter in PARAMETERS])
    return constants / math.sqrt(2 * area_um2(device))


def slopes(mismatch):
    """Gradient constants in wrapper units per um."""
    return np.array([mismatch.gradient[parameter] * SCALE[parameter] for parameter in PARAMETERS])


def draw(cell, statistics, positions, samples, seed, share=1.0):
    """The smos offsets of a cell in wrapper units, with the correlated normals that make them."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise SigmaSpaceError(f"samples = {samples!r} is not a whole number of at least 1")
    names = [device.name for device in cell.devices]
    if len(set(names)) < len(names):
        raise SigmaSpaceError(f"{cell.name} names a device twice")
    found = groups(cell, positions)
    loadings = {group.kind: components(statistics[group.kind].correlation, share) for group in found}
    widths = [(len(group.devices) + group.axes) * loadings[group.kind].shape[1] for group in found]

    # one row of independent normals per sample, so the first samples do not depend on the count
    normals = draws.generator(seed, cell.name).standard_normal((samples, sum(widths)))

    index = {name: number for number, name in enumerate(names)}
    area = np.zeros((samples, len(names), len(PARAMETERS)))
    gradient = np.zeros_like(area)
    device_normals = {}
    axis_normals = {}
    start = 0
    for group, width in zip(found, widths):
        mismatch = statistics[group.kind]
        factor = loadings[group.kind]
        block = normals[:, start:start + width].reshape(samples, len(group.devices) + group.axes, factor.shape[1])
        start += width
        correlated = block @ factor.T
        device_normals[group.kind] = correlated[:, :len(group.devices)]
        axis_normals[group.kind] = correlated[:, len(group.devices):]
        rows = [index[device.name] for device in group.devices]
        sigmas = np.array([area_sigmas(device, mismatch) for device in group.devices])
        area[:, rows] = device_normals[group.kind] * sigmas
        gradient[:, rows] = np.einsum("da,sap->sdp", group.coordinates, axis_normals[group.kind]) * slopes(mismatch)
    return Draw(names, area, gradient, device_normals, axis_normals)


def smos(cell, statistics, positions, samples, seed, share=1.0):
    """smos offsets as a list of {device: {dvt, dmu, dl, dw}}, as draws.brute gives them."""
    offsets = draw(cell, statistics, positions, samples, seed, share).offsets
    keys = [draws.OFFSETS[parameter] for parameter in PARAMETERS]
    names = [device.name for device in cell.devices]
    return [{name: dict(zip(keys, row)) for name, row in zip(names, sample.tolist())} for sample in offsets]


# exact covariance

def loading_matrix(group, mismatch, share=1.0, area=True, gradient=True):
    """The matrix that takes the independent normals of a device type to its offsets, rows (device, parameter)."""
    factor = components(mismatch.correlation, share)
    count = factor.shape[1]
    size = len(PARAMETERS)
    matrix = np.zeros((len(group.devices) * size, (len(group.devices) + group.axes) * count))
    for number, device in enumerate(group.devices):
        rows = slice(number * size, (number + 1) * size)
        if area:
            matrix[rows, number * count:(number + 1) * count] = area_sigmas(device, mismatch)[:, None] * factor
        if gradient:
            for axis in range(group.axes):
                start = (len(group.devices) + axis) * count
                matrix[rows, start:start + count] = (group.coordinates[number, axis] * slopes(mismatch)[:, None]
                                                     * factor)
    return matrix


def covariance(group, mismatch, share=1.0, area=True, gradient=True):
    """The exact covariance of the generator's offsets of one device type, indexed [device, parameter, device,
    parameter]; [:, p, :, p] is that of parameter p over the devices."""
    matrix = loading_matrix(group, mismatch, share, area, gradient)
    size = len(PARAMETERS)
    return (matrix @ matrix.T).reshape(len(group.devices), size, len(group.devices), size)


def target(group, mismatch, area=True, gradient=True):
    """The covariance that the model asks for, indexed as covariance(): brute's per-device area sigmas with the
    correlation of the type, and the gradient constants times the Gram matrix of the positions about the first
    device, with the same correlation."""
    correlation = mismatch.correlation
    size = len(PARAMETERS)
    result = np.zeros((len(group.devices), size, len(group.devices), size))
    if area:
        for number, device in enumerate(group.devices):
            sigmas = draws.sigma(device, {group.kind: mismatch})
            result[number, :, number, :] = np.outer(sigmas, sigmas) * correlation
    if gradient:
        relative = group.points - group.points[0]
        gram = relative @ relative.T
        result += gram[:, None, :, None] * (np.outer(slopes(mismatch), slopes(mismatch)) * correlation)[None, :, None]
    return result


# checks

def item(label, error, text):
    # a figure that is not a number is the worst there is
    return Item(label, float(error) if math.isfinite(error) else math.inf, text)


def relative(measured, expected):
    if expected == 0:
        return 0.0 if measured == 0 else math.inf
    return abs(measured / expected - 1)


def worst(items):
    if not items:
        raise SigmaSpaceError("nothing to judge")
    return max(items, key=lambda entry: entry.error)


def verdict(items, limit):
    """(passed, worst item)"""
    found = worst(items)
    return found.error <= limit, found


def pairwise_items(name, group, values, expected):
    """values: offsets of the group's devices (samples by devices by parameters); expected(first, second, index)
    is the sigma of a pair difference that the model asks for."""
    items = []
    for first, second in combinations(range(len(group.devices)), 2):
        for index, parameter in enumerate(PARAMETERS):
            measured = float(np.std(values[:, first, index] - values[:, second, index], ddof=1))
            wanted = expected(first, second, index)
            unit = SHOWN_UNITS[parameter]
            items.append(item(f"{name} {group.kind} {group.devices[first].name} and {group.devices[second].name} "
                              f"{parameter}", relative(measured, wanted),
                              f"{measured / SCALE[parameter]:.5g} {unit} against {wanted / SCALE[parameter]:.5g} "
                              f"{unit}"))
    return items


def correlation_items(label, normals, correlation):
    """normals: samples by parameters, against the correlation matrix."""
    found = np.corrcoef(np.asarray(normals).T)
    items = []
    for first, second in combinations(range(len(PARAMETERS)), 2):
        measured = found[first, second]
        wanted = correlation[first][second]
        items.append(item(f"{label} {PARAMETERS[first]} and {PARAMETERS[second]}", abs(measured - wanted),
                          f"{measured:.4f} against {wanted:.4f}"))
    return items


def covariance_items(label, names, generated, wanted):
    """Each entry's error over the product of the largest target sigmas of its two parameters."""
    generated = np.asarray(generated)
    wanted = np.asarray(wanted)
    if generated.shape != wanted.shape:
        raise SigmaSpaceError(f"{label}: a covariance of shape {generated.shape} against {wanted.shape}")
    largest = np.einsum("ipip->ip", wanted).max(axis=0)
    scale = np.sqrt(np.outer(largest, largest))[None, :, None, :]
    difference = np.abs(generated - wanted)
    with np.errstate(divide="ignore", invalid="ignore"):
        errors = np.where(difference == 0, 0.0, difference / scale)
    errors = np.where(np.isnan(errors), np.inf, errors)
    first, one, second, other = np.unravel_index(int(np.argmax(errors)), errors.shape)
    return [item(f"{label}, {names[first]} {PARAMETERS[one]} with {names[second]} {PARAMETERS[other]}",
                 errors[first, one, second, other],
                 f"{generated[first, one, second, other]:.6g} against {wanted[first, one, second, other]:.6g}")]


def group_correlations(name, group, sample, correlation):
    """The correlations of the first device's area normals and of each axis's normals, against the file's."""
    items = correlation_items(f"{name} {group.kind} {group.devices[0].name} area",
                              sample.device_normals[group.kind][:, 0], correlation)
    for axis in range(group.axes):
        items += correlation_items(f"{name} {group.kind} axis {axis + 1}", sample.axis_normals[group.kind][:, axis],
                                   correlation)
    return items


def correlations(cells, statistics, positions, count, seed, share):
    """The correlation items alone, for a retained share of the variance."""
    items = []
    for cell in cells:
        sample = draw(cell, statistics, positions[cell.name], count, seed, share)
        for group in groups(cell, positions[cell.name]):
            items += group_correlations(cell.name, group, sample, statistics[group.kind].correlation)
    return items


def check_cell(cell, statistics, positions, count, seed):
    """The items of the four checks for one cell on the positions given."""
    found = groups(cell, positions)
    sample = draw(cell, statistics, positions, count, seed)
    index = {name: number for number, name in enumerate(sample.names)}
    items = {name: [] for name in CHECKS}
    for group in found:
        mismatch = statistics[group.kind]
        rows = [index[device.name] for device in group.devices]
        gradient = slopes(mismatch)
        sigmas = [draws.sigma(device, {group.kind: mismatch}) for device in group.devices]

        def along(first, second, parameter):
            return gradient[parameter] * distance(group, first, second)

        def whole(first, second, parameter):
            return math.sqrt(sigmas[first][parameter] ** 2 + sigmas[second][parameter] ** 2
                             + along(first, second, parameter) ** 2)

        items["pairwise_gradient"] += pairwise_items(cell.name, group, sample.gradient[:, rows], along)
        items["pairwise"] += pairwise_items(cell.name, group, sample.offsets[:, rows], whole)

        items["correlation"] += group_correlations(cell.name, group, sample, mismatch.correlation)

        names = [device.name for device in group.devices]
        for part, area in (("whole", True), ("gradient", False)):
            items["covariance"] += covariance_items(f"{cell.name} {group.kind} {part}", names,
                                                    covariance(group, mismatch, area=area),
                                                    target(group, mismatch, area=area))
    return items


def check(cells, statistics, positions, count, seed):
    """cells: netlist cells; positions: {cell: {device: {"x": um, "y": um}}}. The items of every check over the
    cells."""
    items = {name: [] for name in CHECKS}
    for cell in cells:
        if cell.name not in positions:
            raise SigmaSpaceError(f"no positions for {cell.name}")
        for name, found in check_cell(cell, statistics, positions[cell.name], count, seed).items():
            items[name] += found
    return items


def judged(items, bounds):
    """{check: (passed, worst item, count)} against the limits."""
    bound = {"pairwise_gradient": bounds.pairwise, "pairwise": bounds.pairwise,
             "correlation": bounds.correlation, "covariance": bounds.covariance}
    return {name: (*verdict(items[name], bound[name]), len(items[name])) for name in CHECKS}


def figure(name, found, count, bounds):
    if name in ("pairwise_gradient", "pairwise"):
        error, limit = f"{found.error * 100:.3f} %", f"{bounds.pairwise * 100:g} %"
    elif name == "correlation":
        error, limit = f"{found.error:.4f}", f"{bounds.correlation:g}"
    else:
        error, limit = f"{found.error:.3g}", f"{bounds.covariance:g}"
    return f"worst {error} of {count} items (limit {limit}) at {found.label}: {found.text}"


# claims of the paper

def gradient_over_area(gradient, separation, area, first_um2, second_um2):
    """S D over the area sigma of a pair, A / sqrt(W L) for two equal devices."""
    return gradient * separation / math.sqrt(area ** 2 / (2 * first_um2) + area ** 2 / (2 * second_um2))


def paper_ratios():
    """{(W, L, D): ratio} for the first row of the paper's Table I on its test transistors."""
    return {(width, length, separation): gradient_over_area(PAPER_GRADIENT, separation, PAPER_AREA,
                                                            width * length, width * length)
            for width, length in PAPER_SIZES for separation in PAPER_DISTANCES}


def cell_ratios(cell, statistics, positions):
    """The largest gradient over area ratio of a cell's device pairs: (ratio, label), or None without a pair."""
    found = []
    for group in groups(cell, positions):
        mismatch = statistics[group.kind]
        for first, second in combinations(range(len(group.devices)), 2):
            one, other = group.devices[first], group.devices[second]
            for parameter in PARAMETERS:
                ratio = gradient_over_area(mismatch.gradient[parameter], distance(group, first, second),
                                           mismatch.area[parameter], area_um2(one), area_um2(other))
                found.append((ratio, f"{group.kind} {one.name} and {other.name} {parameter}, "
                                     f"{distance(group, first, second):.3f} um apart"))
    return max(found, key=lambda entry: entry[0]) if found else None


def correlation_claim(items_all, items_share, statistics, share=PAPER_SHARE):
    """Lines of the section II-D claim, from the correlation items of the check with all components and with the
    retained share."""
    lines = [f"claim II-D: worst reproduced correlation of the draws off by {worst(items_all).error:.4f} with all "
             f"components and {worst(items_share).error:.4f} with the retained share of {share * 100:g} % "
             f"(the paper: under {PAPER_CORRELATION})"]
    for kind in KINDS:
        correlation = statistics[kind].correlation
        values = np.sort(np.linalg.eigvalsh(correlation))[::-1]
        kept = components(correlation, share).shape[1]
        fewer = max(kept - 1, 1)
        exact = np.abs(reproduced(components(correlation, share)) - correlation).max()
        short = np.abs(reproduced(components(correlation)[:, :fewer]) - correlation).max()
        lines.append(f"claim II-D {kind}: the share keeps {kept} of {len(values)} components "
                     f"({values[:kept].sum() / values.sum() * 100:.1f} % of the variance), exact correlation error "
                     f"{exact:.2g}; {fewer} components keep {values[:fewer].sum() / values.sum() * 100:.1f} % with an "
                     f"exact error of {short:.4f}")
    return lines


def ratio_claim(cells, statistics, positions):
    lines = []
    for cell in cells:
        found = cell_ratios(cell, statistics, positions[cell.name])
        text = "no device pair" if found is None else f"largest {found[0]:.3g} ({found[1]})"
        lines.append(f"claim II-A {cell.name}: gradient over area sigma of a pair, {text}")
    ratios = paper_ratios()
    for width, length in PAPER_SIZES:
        shown = ", ".join(f"{ratios[width, length, separation]:.3f} at {separation:g} um"
                          for separation in PAPER_DISTANCES)
        lines.append(f"claim II-A paper, Table I VFB, W/L {width:g}/{length:g} um: {shown}")
    return lines


# command

def positions_of(cells, build):
    from items import geometry

    found = {}
    for cell in cells:
        try:
            found[cell.name] = geometry.positions(cell.name, build)
        except (geometry.GeometryError, OSError) as error:
            raise SigmaSpaceError(f"no device positions for {cell.name}: {error}") from None
    return found


def main(args):
    from items import kit, netlist, pending, sample, statistics

    try:
        bounds = limits(args.limits)
        run = sample.monte_carlo_run(args.run)
        mismatch = statistics.read()
        rows = pending.read(args.pending)
        cells = [netlist.read_cell(name) for name in run.cells]
        positions = positions_of(cells, args.build)
        items = check(cells, mismatch, positions, bounds.draws, run.seed)
        results = judged(items, bounds)
        share_items = correlations(cells, mismatch, positions, bounds.draws, run.seed, PAPER_SHARE)
        claims = (correlation_claim(items["correlation"], share_items, mismatch)
                  + ratio_claim(cells, mismatch, positions))
    except (SigmaSpaceError, sample.RunError, statistics.StatisticsError, pending.PendingError,
            netlist.NetlistError, kit.KitError, draws.DrawError, OSError) as error:
        print(f"items check sigma-space failed: {error}")
        return 1

    print(f"items check sigma-space, {run.name} run: {', '.join(run.cells)}, seed {run.seed}, {bounds.draws} draws")
    status = 0
    for name in CHECKS:
        passed, found, count = results[name]
        result = pending.judge(rows, f"own:sigma_space:{run.name}/{name}", passed,
                               figure(name, found, count, bounds))
        print(result.line())
        status |= int(result.fails)
    for line in claims:
        print(line)
    return status

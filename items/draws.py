import zlib

import numpy as np

from items.statistics import PARAMETERS, SCALE

OFFSETS = {"threshold": "dvt", "mobility": "dmu", "length": "dl", "width": "dw"}


class DrawError(RuntimeError):
    pass


def generator(seed, name):
    """A generator seeded by the run seed and the cell name alone."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise DrawError(f"seed = {seed!r} is not a whole number of at least 0")
    return np.random.default_rng([seed, zlib.crc32(name.encode())])


def area_um2(device):
    """W times L of a device in um2; the m copies of a device share one offset, so they count as one device of m
    times the area."""
    if device.w <= 0 or device.l <= 0 or device.m < 1:
        raise DrawError(f"device {device.name} has w = {device.w}, l = {device.l}, m = {device.m}")
    return (device.w * 1e6) * (device.l * 1e6) * device.m


def sigma(device, statistics):
    """The per-device area sigmas of threshold, mobility, length and width, in V, a fraction, m and m."""
    if device.kind not in statistics:
        raise DrawError(f"device {device.name} is a {device.kind!r}, which has no statistics")
    mismatch = statistics[device.kind]
    constants = np.array([mismatch.area[parameter] * SCALE[parameter] for parameter in PARAMETERS])
    return constants / np.sqrt(2 * area_um2(device))


def device_names(cell):
    names = [device.name for device in cell.devices]
    if len(set(names)) < len(names):
        raise DrawError(f"{cell.name} names a device twice")
    return names


def as_samples(names, offsets):
    """samples by devices by parameters as a list of {device: {dvt, dmu, dl, dw}}."""
    keys = [OFFSETS[parameter] for parameter in PARAMETERS]
    return [{name: dict(zip(keys, row)) for name, row in zip(names, drawn.tolist())} for drawn in offsets]


def zero(cell):
    """The zero-offset sample of a cell, as {device: {dvt, dmu, dl, dw}}."""
    return {device.name: dict.fromkeys(OFFSETS.values(), 0.0) for device in cell.devices}


def brute(cell, statistics, samples, seed):
    """Every device drawn on its own with covariance D R D, as a list of {device: {dvt, dmu, dl, dw}}."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise DrawError(f"samples = {samples!r} is not a whole number of at least 1")
    names = device_names(cell)

    normals = generator(seed, cell.name).standard_normal((samples, len(names), len(PARAMETERS)))
    offsets = np.empty_like(normals)
    for index, device in enumerate(cell.devices):
        scale = sigma(device, statistics)
        factor = np.linalg.cholesky(statistics[device.kind].correlation)
        offsets[:, index] = (normals[:, index] @ factor.T) * scale
    return as_samples(names, offsets)


def injected(statistics, factors):
    """The statistics with every area constant multiplied by its factor, {kind: {parameter: factor}}."""
    from items.statistics import Mismatch

    found = {}
    for kind, mismatch in statistics.items():
        if set(factors.get(kind, {})) != set(PARAMETERS):
            raise DrawError(f"the round-trip factors of {kind} are {sorted(factors.get(kind, {}))}, "
                            f"not {list(PARAMETERS)}")
        area = {parameter: mismatch.area[parameter] * factors[kind][parameter] for parameter in PARAMETERS}
        found[kind] = Mismatch(area, dict(mismatch.gradient), mismatch.correlation)
    return found


def covariance(cell, statistics):
    """The covariance of a cell's offsets, device by device in the order of OFFSETS: one block D R D a device."""
    size = len(PARAMETERS)
    matrix = np.zeros((size * len(cell.devices), size * len(cell.devices)))
    for index, device in enumerate(cell.devices):
        scale = sigma(device, statistics)
        block = slice(index * size, (index + 1) * size)
        matrix[block, block] = np.outer(scale, scale) * statistics[device.kind].correlation
    return matrix


def matched(normals, target):
    """Normal draws centred, whitened by their own sample covariance and coloured by the target, so that their
    sample covariance is the target to rounding."""
    centred = normals - normals.mean(axis=0)
    own = np.linalg.cholesky(centred.T @ centred / (len(centred) - 1))
    return np.linalg.solve(own, centred.T).T @ np.linalg.cholesky(target).T


def round_trip(cell, statistics, factors, samples, seed):
    """Draws whose sample covariance equals the covariance of the injected constants exactly: normal draws of the
    cell are centred, whitened by their own sample covariance and coloured by the injected one. The generator is
    named apart from brute's, so no seed gives the same normals as a brute run."""
    if isinstance(samples, bool) or not isinstance(samples, int):
        raise DrawError(f"samples = {samples!r} is not a whole number")
    names = device_names(cell)
    size = len(PARAMETERS) * len(names)
    if samples < size + 2:
        raise DrawError(f"{cell.name}: {samples} samples can't match the covariance of {size} offsets; "
                        f"at least {size + 2} are needed")
    target = covariance(cell, injected(statistics, factors))
    offsets = matched(generator(seed, f"round_trip {cell.name}").standard_normal((samples, size)), target)
    return as_samples(names, offsets.reshape(samples, len(names), len(PARAMETERS)))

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


def sigma(device, statistics):
    """The per-device area sigmas of threshold, mobility, length and width, in V, a fraction, m and m."""
    if device.kind not in statistics:
        raise DrawError(f"device {device.name} is a {device.kind!r}, which has no statistics")
    if device.w <= 0 or device.l <= 0 or device.m < 1:
        raise DrawError(f"device {device.name} has w = {device.w}, l = {device.l}, m = {device.m}")
    mismatch = statistics[device.kind]

    # the m copies of a device share one offset, so they count as one device of m times the area
    area_um2 = (device.w * 1e6) * (device.l * 1e6) * device.m
    constants = np.array([mismatch.area[parameter] * SCALE[parameter] for parameter in PARAMETERS])
    return constants / np.sqrt(2 * area_um2)


def zero(cell):
    """The zero-offset sample of a cell, as {device: {dvt, dmu, dl, dw}}."""
    return {device.name: dict.fromkeys(OFFSETS.values(), 0.0) for device in cell.devices}


def brute(cell, statistics, samples, seed):
    """Every device drawn on its own with covariance D R D, as a list of {device: {dvt, dmu, dl, dw}}."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise DrawError(f"samples = {samples!r} is not a whole number of at least 1")
    names = [device.name for device in cell.devices]
    if len(set(names)) < len(names):
        raise DrawError(f"{cell.name} names a device twice")

    normals = generator(seed, cell.name).standard_normal((samples, len(names), len(PARAMETERS)))
    offsets = np.empty_like(normals)
    for index, device in enumerate(cell.devices):
        scale = sigma(device, statistics)
        factor = np.linalg.cholesky(statistics[device.kind].correlation)
        offsets[:, index] = (normals[:, index] @ factor.T) * scale

    keys = [OFFSETS[parameter] for parameter in PARAMETERS]
    return [{name: dict(zip(keys, row)) for name, row in zip(names, sample.tolist())} for sample in offsets]

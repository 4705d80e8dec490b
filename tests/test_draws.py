import math

import numpy as np
import pytest

from items import draws, netlist, statistics
from items.draws import DrawError
from items.netlist import Cell, Device
from items.statistics import Mismatch

KEYS = ("dvt", "dmu", "dl", "dw")
SAMPLES = 100_000
# a sample covariance, over the product of the two sigmas, has the standard error sqrt((1 + r^2) / n) around
# its correlation r; five standard errors is 0.016 to 0.022 at n = 100,000, against 1 for a variance off by 2
# and 0.1 or more for a swapped sign in the committed matrices
SPREAD = 5


def device(name, kind="nmos", w=0.74e-6, l=0.13e-6, m=1):
    return Device(name, kind, "D", "G", "S", "B", w, l, 1, m,
                  {"as": 1e-13, "ad": 1e-13, "ps": 1e-6, "pd": 1e-6})


def cell(name, *devices):
    return Cell(name, ["D", "G", "S", "B"], {"D": "output", "G": "input", "S": "inout", "B": "inout"},
                list(devices))


def plain(threshold=3.0, mobility=1.0, length=1.0, width=1.0):
    area = {"threshold": threshold, "mobility": mobility, "length": length, "width": width}
    mismatch = Mismatch(area, dict.fromkeys(area, 0.0), np.eye(4))
    return {"nmos": mismatch, "pmos": mismatch}


def table(samples, name):
    return np.array([[sample[name][key] for key in KEYS] for sample in samples])


@pytest.fixture(scope="module")
def committed():
    return statistics.read()


@pytest.fixture(scope="module")
def three(committed):
    sampled = cell("sg13g2_three", device("N0"), device("N1", w=1.44e-6), device("P0", "pmos", w=2.24e-6))
    samples = draws.brute(sampled, committed, SAMPLES, 11)
    return sampled, np.hstack([table(samples, name) for name in ("N0", "N1", "P0")])


# per-device sigma

def test_hand_figure():
    sigma = draws.sigma(device("N0"), plain(threshold=3.0))[0]
    assert round(sigma * 1e3, 1) == 6.8
    assert round(math.sqrt(2) * sigma * 1e3, 1) == 9.7


def test_pair_difference_of_draws():
    pair = cell("sg13g2_pair", device("N0"), device("N1"))
    samples = draws.brute(pair, plain(threshold=3.0), SAMPLES, 5)
    difference = table(samples, "N0")[:, 0] - table(samples, "N1")[:, 0]
    # the standard error of a sample sigma is sigma / sqrt(2 n)
    assert difference.std() == pytest.approx(3e-3 / math.sqrt(0.74 * 0.13), rel=SPREAD / math.sqrt(2 * SAMPLES))


@pytest.mark.parametrize("index, key, expected", [
    (0, "dvt", 2e-3), (1, "dmu", 3e-2), (2, "dl", 5e-9), (3, "dw", 7e-9),
])
def test_units(index, key, expected):
    # 2 W L is 1 um^2, so each sigma is its area constant in wrapper units
    square = device("N0", w=5e-6, l=0.1e-6)
    constants = plain(threshold=2.0, mobility=3.0, length=5.0, width=7.0)
    assert draws.sigma(square, constants)[index] == pytest.approx(expected, rel=1e-9)

    samples = draws.brute(cell("sg13g2_square", square), constants, 20_000, 1)
    values = np.array([sample["N0"][key] for sample in samples])
    assert values.std() == pytest.approx(expected, rel=0.05)


def test_multiplier_counts_as_area():
    single = draws.sigma(device("N0"), plain())
    assert draws.sigma(device("N0", m=2), plain()) == pytest.approx(single / math.sqrt(2), rel=1e-12)


def test_wrapper_takes_the_offsets():
    sampled = cell("sg13g2_one", device("N0"), device("P0", "pmos"))
    sample = draws.brute(sampled, plain(), 1, 2)[0]
    text = netlist.wrapper_subckt(sampled, sample)
    for name in ("N0", "P0"):
        shift = sample[name]
        assert (f"dvt={shift['dvt']:.6g} dmu={shift['dmu']:.6g} dl={shift['dl']:.6g} dw={shift['dw']:.6g}"
                in text)


# brute covariance

@pytest.mark.parametrize("position, name, kind", [(0, "N0", "nmos"), (2, "P0", "pmos")])
def test_one_device_covariance(committed, three, position, name, kind):
    sampled, values = three
    block = values[:, 4 * position:4 * position + 4]
    sigma = draws.sigma(sampled.device(name), committed)
    target = committed[kind].correlation
    measured = np.cov(block, rowvar=False) / np.outer(sigma, sigma)
    assert np.all(np.abs(measured - target) < SPREAD * np.sqrt((1 + target ** 2) / SAMPLES))
    assert np.all(np.abs(block.mean(axis=0) / sigma) < SPREAD / math.sqrt(SAMPLES))


def test_devices_are_independent(three):
    _, values = three
    correlation = np.corrcoef(values, rowvar=False)
    for first, second in ((0, 1), (0, 2), (1, 2)):
        cross = correlation[4 * first:4 * first + 4, 4 * second:4 * second + 4]
        assert np.abs(cross).max() < SPREAD / math.sqrt(SAMPLES)


# seeds

def test_draws_repeat():
    sampled = cell("sg13g2_one", device("N0"), device("P0", "pmos"))
    assert draws.brute(sampled, plain(), 20, 7) == draws.brute(sampled, plain(), 20, 7)
    assert draws.brute(sampled, plain(), 20, 7)[:5] == draws.brute(sampled, plain(), 5, 7)
    assert draws.brute(sampled, plain(), 20, 7) != draws.brute(sampled, plain(), 20, 8)


def test_draws_do_not_depend_on_cell_order():
    first = cell("sg13g2_first", device("N0"))
    second = cell("sg13g2_second", device("N0"))
    alone = draws.brute(first, plain(), 10, 7)
    draws.brute(second, plain(), 10, 7)
    assert draws.brute(first, plain(), 10, 7) == alone
    assert draws.brute(second, plain(), 10, 7) != alone


def test_zero_sample():
    sampled = cell("sg13g2_one", device("N0"), device("P0", "pmos"))
    zero = draws.zero(sampled)
    assert zero == {name: {key: 0.0 for key in KEYS} for name in ("N0", "P0")}
    assert netlist.wrapper_subckt(sampled, zero) == netlist.wrapper_subckt(sampled)


# refusals

@pytest.mark.parametrize("samples, seed", [(1, 0), (2, 2 ** 40)])
def test_smallest_counts_pass(samples, seed):
    assert len(draws.brute(cell("sg13g2_one", device("N0")), plain(), samples, seed)) == samples


@pytest.mark.parametrize("devices, samples, seed, message", [
    ([device("N0")], 0, 1, "samples = 0 is not"),
    ([device("N0")], -1, 1, "samples = -1 is not"),
    ([device("N0")], True, 1, "samples = True is not"),
    ([device("N0")], 2.0, 1, "samples = 2.0 is not"),
    ([device("N0")], 2, -1, "seed = -1 is not"),
    ([device("N0")], 2, True, "seed = True is not"),
    ([device("N0")], 2, 1.5, "seed = 1.5 is not"),
    ([device("N0", "bjt")], 2, 1, "N0 is a 'bjt', which has no statistics"),
    ([device("N0", w=0.0)], 2, 1, "N0 has w = 0.0"),
    ([device("N0", l=-1.3e-7)], 2, 1, "N0 has w"),
    ([device("N0", m=0)], 2, 1, "m = 0"),
    ([device("N0"), device("N0", "pmos")], 2, 1, "names a device twice"),
])
def test_bad_draw_fails(devices, samples, seed, message):
    with pytest.raises(DrawError, match=message):
        draws.brute(cell("sg13g2_bad", *devices), plain(), samples, seed)


# round-trip draws

FACTORS = {"nmos": {"threshold": 1.3, "mobility": 0.8, "length": 1.2, "width": 0.7},
           "pmos": {"threshold": 0.75, "mobility": 1.4, "length": 0.9, "width": 1.1}}


def two_devices():
    return cell("pair", device("MN0"), device("MP0", kind="pmos", w=1.12e-6))


def test_round_trip_draws_match_the_injected_covariance_exactly(committed):
    pair = two_devices()
    drawn = draws.round_trip(pair, committed, FACTORS, 40, 11)
    offsets = np.column_stack([table(drawn, "MN0"), table(drawn, "MP0")])
    target = draws.covariance(pair, draws.injected(committed, FACTORS))
    # every entry over the product of the two target sigmas, so that the zero blocks between devices count too
    scale = np.sqrt(np.outer(np.diag(target), np.diag(target)))
    assert np.max(np.abs(np.cov(offsets, rowvar=False, ddof=1) - target) / scale) < 1e-9
    assert np.allclose(offsets.mean(axis=0), 0, atol=1e-12 * np.sqrt(np.diag(target)).max())
    # the injected threshold sigma of the nmos device against the file's by hand: 1.3 x 3.5 / sqrt(2 x 0.74 x 0.13)
    assert math.sqrt(target[0, 0]) == pytest.approx(1.3 * 3.5e-3 / math.sqrt(2 * 0.74 * 0.13), rel=1e-12)


@pytest.mark.parametrize("samples, good", [(10, True), (9, False)])
def test_round_trip_needs_two_more_samples_than_offsets(committed, samples, good):
    if good:
        assert len(draws.round_trip(two_devices(), committed, FACTORS, samples, 11)) == samples
    else:
        with pytest.raises(DrawError, match="at least 10 are needed"):
            draws.round_trip(two_devices(), committed, FACTORS, samples, 11)


def test_round_trip_draws_differ_from_brute_draws_of_the_same_seed(committed):
    pair = two_devices()
    brute = table(draws.brute(pair, committed, 40, 11), "MN0")
    matched = table(draws.round_trip(pair, committed, FACTORS, 40, 11), "MN0")
    assert abs(np.corrcoef(brute[:, 0], matched[:, 0])[0, 1]) < 0.5


def test_round_trip_factors_of_the_wrong_parameters_fail(committed):
    with pytest.raises(DrawError, match="factors of pmos"):
        draws.round_trip(two_devices(), committed, {**FACTORS, "pmos": {"threshold": 1.0}}, 40, 11)

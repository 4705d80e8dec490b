import pytest

from items import characterise, measure, runner

pytestmark = pytest.mark.ngspice

CORNER = "typ"
# integration error allowed in an event energy of the nominal decks, the larger holds
BOUND_FJ = 0.1
BOUND_SHARE = 0.005

# cell, (pin, side state), slew in ns, load in pF
EVENTS = {
    # net3 floats behind N3 after A falls with B low, and creeps up by subthreshold current
    "xnor2_1": ("sg13g2_xnor2_1", ("A", (("B", 0),)), 0.3678, 0.0215),
    "nand2b_2": ("sg13g2_nand2b_2", ("A_N", (("B", 1),)), 0.0186, 0.001),
}


class Stretched(characterise.Characterisation):
    def __init__(self, cell_name, corner_name, build, factor):
        super().__init__(cell_name, corner_name, build)
        self.factor = factor

    def timing(self, slew, load, step=measure.MAX_STEP):
        found = super().timing(slew, load, step)
        return {**found, "slot": self.factor * found["slot"]}


def energies(event, factor, build):
    cell, pair, slew, load = EVENTS[event]
    work = Stretched(cell, CORNER, build, factor)
    function, leakage = runner.run_jobs([work.dc_job("function"), work.dc_job("leakage")], jobs_n=2, build=build)
    work.set_dc(function, leakage)
    job, layout = work.transient_job("output", pairs=[pair], points=[((0, 0), slew, load)],
                                     name=f"{event}_slot_x{factor}")
    found = work.reduce("output", layout, runner.run_job(job, build=build))
    slot = layout["names"][(0, 0)][2]["slot"]
    return slot, {key[-1]: record["energy"] for key, record in found.items()}


def bound(energy):
    return max(BOUND_FJ, BOUND_SHARE * abs(energy))


@pytest.mark.parametrize("event", EVENTS)
def test_doubled_slot_keeps_event_energy(tmp_path, event):
    slot, normal = energies(event, 1, tmp_path)
    doubled_slot, doubled = energies(event, 2, tmp_path)
    assert doubled_slot == pytest.approx(2 * slot, rel=1e-12)
    assert normal.keys() == doubled.keys() == {"rise", "fall"}
    for edge, energy in normal.items():
        assert abs(doubled[edge] - energy) <= bound(energy), (edge, energy, doubled[edge])


def test_tenfold_slot_shows_the_floating_node(tmp_path):
    # the comparison above must see the creep of net3 once the window is long enough
    _, normal = energies("xnor2_1", 1, tmp_path)
    _, tenfold = energies("xnor2_1", 10, tmp_path)
    assert tenfold["fall"] - normal["fall"] > bound(normal["fall"])

import pytest

from items import characterise, draws, runner, sample

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def nand(tmp_path_factory):
    build = tmp_path_factory.mktemp("mc")
    return sample.prepared(["sg13g2_nand2b_2"], "typ", build, 2, {})["sg13g2_nand2b_2"]


def deck_rows(work, name, offsets=None):
    work.offsets = offsets or {}
    try:
        job, layouts = work.monte_carlo_job(name)
    finally:
        work.offsets = {}
    return characterise.monte_carlo_rows(work.reduce_monte_carlo(layouts, runner.run_job(job, build=work.build)))


def test_one_deck_of_every_event_gives_the_pin_decks_figures(nand):
    i, j, slew, load = nand.sigma_point()
    assert (slew, load) == (0.3294, 0.1296)
    rows = deck_rows(nand, "mc.zero")
    job, layout = nand.transient_job("output", points=[((i, j), slew, load)], name="mc.pins")
    pins = nand.reduce("output", layout, runner.run_job(job, build=nand.build))
    compared = 0
    for (_, _, pin, side, _), record in pins.items():
        when = "&".join(("" if value else "!") + name for name, value in side)
        for output, moved in record["outputs"].items():
            energy = rows[(output, pin, when, moved["edge"], "output_energy")]
            assert energy == pytest.approx(record["energy"], abs=0.02)
            assert rows[(output, pin, when, moved["edge"], "delay")] == pytest.approx(moved["delay"], abs=0.0005)
            compared += 1
    assert compared == 4


def test_a_threshold_offset_slows_the_pull_down(nand):
    zero = deck_rows(nand, "mc.zero")
    nmos = {device.name: {**draws.zero(nand.cell)[device.name], "dvt": 0.03}
            for device in nand.cell.devices if device.kind == "nmos"}
    slower = deck_rows(nand, "mc.nmos_dvt", {**draws.zero(nand.cell), **nmos})
    falls = [key for key in zero if key[4] == "delay" and key[3] == "fall"]
    rises = [key for key in zero if key[4] == "delay" and key[3] == "rise"]
    assert len(falls) == len(rises) == 2
    # a higher nmos threshold slows the falls of Y, and the rise from B, which only the pmos drives, much less
    least = min(slower[key] - zero[key] for key in falls)
    assert least > 0.002
    key = ("Y", "B", "!A_N", "rise", "delay")
    assert abs(slower[key] - zero[key]) < least / 2

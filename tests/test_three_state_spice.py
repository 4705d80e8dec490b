import shutil
import subprocess

import pytest

from items import characterise, compare_kit, kit, liberty, measure, runner

pytestmark = pytest.mark.ngspice

CELL = "sg13g2_ebufn_2"
# the kit's own subcircuit at typ, for the hand decks
KIT_CELL = """.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option num_threads=1 reltol=1e-5 trtol=0.5
.temp 25
vdd VDD 0 1.2
vss VSS 0 0
"""


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    build = tmp_path_factory.mktemp("three_state")
    found = characterise.Characterisation(CELL, "typ", build)
    function, leakage = runner.run_jobs([found.dc_job("function"), found.dc_job("leakage")], jobs_n=1, build=build)
    found.set_dc(function, leakage)
    (values,) = runner.run_jobs([found.released_job()], jobs_n=1, build=build)
    found.set_released(values)
    return found


def hidden_run(work, side):
    point = [((0, 0), work.slews[0], work.loads[0])]
    job, layout = work.transient_job("hidden", pairs=[("A", (("TE_B", side),))], points=point,
                                     name=f"hidden.te_b{side}")
    (values,) = runner.run_jobs([job], jobs_n=1, build=work.build)
    return work.reduce("hidden", layout, values)


def test_input_edge_with_the_driver_off_stays_inside_the_held_limit(work):
    # the reduction applies the held-output guard to each edge and to the net charge of the pair
    records = hidden_run(work, 1)
    for edge in ("rise", "fall"):
        move = records[(0, 0, "A", (("TE_B", 1),), edge)]["peaks"]["Z"]
        assert 0 < move < work.vdd


def run_hand_deck(tmp_path, body):
    (tmp_path / "hand.sp").write_text(body)
    shutil.copyfile(kit.spiceinit(), tmp_path / ".spiceinit")
    result = subprocess.run([kit.ngspice(), "-b", "hand.sp"], cwd=tmp_path, env=kit.spice_env(), capture_output=True,
                            text=True, check=True)
    values, garbled = runner.parse_output(result.stdout)
    assert not garbled
    return values


def test_held_charge_against_a_second_simulation(work, tmp_path):
    # the kit's own subcircuit, disabled, with Z on a plain 0 V source and A toggled twice with an 18.6 ps slew
    ramp = work.timing(work.slews[0], work.loads[0])["ramp"]
    values = run_hand_deck(tmp_path, f"""* {CELL} typ charge into a held Z on A edges
{KIT_CELL}vte TE_B 0 1.2
va A 0 pwl(0 0 1n 0 {{1n+{ramp}}} 1.2 3n 1.2 {{3n+{ramp}}} 0 5n 0 {{5n+{ramp}}} 1.2 7n 1.2 {{7n+{ramp}}} 0)
vz Z 0 0
x1 Z A TE_B VDD VSS {CELL}
.control
tran 1p 9n 0 10p
meas tran qrise integ i(vz) from=5n to=7n
meas tran qfall integ i(vz) from=7n to=9n
print qrise qfall
.endc
.end
""")
    records = hidden_run(work, 1)
    capacitance = work.loads[0] * 1e-12 + work.released_capacitance["Z"]
    for edge, hand in (("rise", values["qrise"]), ("fall", values["qfall"])):
        move = records[(0, 0, "A", (("TE_B", 1),), edge)]["peaks"]["Z"]
        # about 3 fC an edge on 2026-12-20; a lost capacitance or a doubled charge shows
        assert move * capacitance == pytest.approx(abs(hand), rel=0.15), edge


def test_same_edge_with_the_driver_on_is_refused(work):
    with pytest.raises(measure.MeasureError, match="held at .* a full swing or more, during an event that must"):
        hidden_run(work, 0)


@pytest.mark.parametrize("level", [0, 1])
def test_released_capacitance_against_a_second_simulation(work, tmp_path, level):
    # the kit's own subcircuit, disabled, Z swept by a plain source twice and measured on the second rise
    values = run_hand_deck(tmp_path, f"""* {CELL} typ capacitance of Z with the driver off
{KIT_CELL}va A 0 {1.2 * level}
vte TE_B 0 1.2
vz Z 0 pwl(0 0 0.5n 0 0.6n 1.2 1.5n 1.2 1.6n 0 2.5n 0 2.6n 1.2 3.5n 1.2)
x1 Z A TE_B VDD VSS {CELL}
.control
tran 1p 3.5n 0 10p
meas tran q integ i(vz) from=2.4n to=3.5n
print q
.endc
.end
""")
    second = abs(values["q"]) / 1.2
    # the written value is the larger of A low (4.44 fF) and A high (5.21 fF) on 2026-12-20
    written = work.own_capacitance["Z"] * 1e-12
    if level:
        assert written == pytest.approx(second, rel=0.05)
    else:
        assert second < written < 1.3 * second


def disable_delay(work, offset, monkeypatch):
    monkeypatch.setattr("items.decks.OFFSET", offset)
    point = [((0, 0), work.slews[-1], work.loads[0])]
    job, layout = work.transient_job("three_state", pairs=[("TE_B", (("A", 1),))], points=point,
                                     name=f"three_state.offset{offset}")
    (values,) = runner.run_jobs([job], jobs_n=1, build=work.build)
    return work.reduce("three_state", layout, values)[(0, 0, "TE_B", (("A", 1),), "disable_timing")]["delay"]


@pytest.mark.xfail(strict=True, reason="listed miss own:disable_offset:sg13g2_ebufn_2/typ: the disable delay "
                                       "depends on how far the holder sits off the driven level")
def test_disable_delay_does_not_depend_on_the_holder_offset(work, monkeypatch):
    near = disable_delay(work, 0.05, monkeypatch)
    far = disable_delay(work, 0.2, monkeypatch)
    assert abs(near - far) <= 0.002, (near, far)


def kit_z_sum():
    """The kit's A to Z rise plus fall energy at its first point, in fJ, and that point."""
    found = {record["table"]: record for record in liberty.read_tables(kit.liberty_path("typ"), cells={CELL})
             if record["group"] == "internal_power" and record["pin"] == "Z" and record["related_pin"] == "A"}
    units = liberty.read_header("typ")["units"]
    total = sum(float(found[table]["values"][0, 0]) for table in ("rise_power", "fall_power"))
    return total * units["energy"] / 1e-15, float(found["rise_power"]["index_1"][0]), float(
        found["rise_power"]["index_2"][0])


def test_kit_conversion_of_the_output_energy_against_a_second_simulation(work, tmp_path):
    slew, load = work.slews[0], work.loads[0]
    own = work.own_capacitance["Z"]
    kit_sum, kit_slew, kit_load = kit_z_sum()
    # the kit's first point is 1 fF outside Z, as the library's first load is
    assert (slew, load - own) == (pytest.approx(kit_slew, rel=1e-6), pytest.approx(0.001, rel=1e-6))
    assert kit_load == pytest.approx(0.0054993, rel=1e-6)

    # the library's definition, the own charge left to the net
    side = (("TE_B", 0),)
    job, layout = work.transient_job("output", pairs=[("A", side)], points=[((0, 0), slew, load)],
                                     name="output.kit_point")
    (values,) = runner.run_jobs([job], jobs_n=1, build=work.build)
    found = work.reduce("output", layout, values)
    library = [found[(0, 0, "A", side, edge)]["energy"] for edge in ("rise", "fall")]

    # the kit's subcircuit with 1 fF on Z, only that load's charge taken off: over a rise and a fall VDD
    # supplies everything, and leakage (under 1e-4 fJ over the pair) is left in
    ramp = work.timing(slew, load)["ramp"]
    hand = run_hand_deck(tmp_path, f"""* {CELL} typ A rise and fall at the kit's first point, 1 fF outside Z
{KIT_CELL}vte TE_B 0 0
va A 0 pwl(0 0 1n 0 {{1n+{ramp}}} 1.2 3n 1.2 {{3n+{ramp}}} 0 5n 0 {{5n+{ramp}}} 1.2 7n 1.2 {{7n+{ramp}}} 0)
x1 Z A TE_B VDD VSS {CELL}
vz Z zl 0
cl zl 0 1f
.control
tran 1p 9n 0 10p
meas tran qvdd integ i(vdd) from=5n to=9n
meas tran qload integ i(vz) from=5n to=7n
print qvdd qload
.endc
.end
""")
    second = 1.2 * (-hand["qvdd"] - hand["qload"]) * 1e15
    assert hand["qload"] == pytest.approx(1.2e-15, rel=0.02)

    facts = {CELL: {"Z": {"three_state": "TE_B", "capacitance": f"{own}"}}}
    comparison = compare_kit.Comparison([], [], facts, facts, vdd=1.2)
    units = liberty.read_header("typ")["units"]
    charge = comparison.own_charge(CELL, "Z", "rise") * units["energy"] / 1e-15
    converted = sum(library) + 2 * charge
    # 17.36 fJ against the kit's 17.45 fJ on 2026-12-20
    assert second == pytest.approx(kit_sum, rel=0.05)
    assert converted == pytest.approx(second, rel=0.05)
    assert converted == pytest.approx(kit_sum, rel=0.05)
    # the whole index taken off, and the conversion put on a third edge that leaves Z, both miss
    assert sum(library) != pytest.approx(kit_sum, rel=0.05)
    assert converted + charge != pytest.approx(kit_sum, rel=0.05)

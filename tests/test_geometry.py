import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from items import geometry, kit
from items.geometry import GeometryError
from items.netlist import Device

CASES = Path(__file__).parent / "cases" / "geometry"
CELL = "sg13g2_nand2b_2"


def device(name, ng=1):
    return Device(name, "nmos", "D", "G", "S", "B", 1e-6, 1.3e-7, ng)


def box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, geometry.positions(CELL, build)


def counted(monkeypatch):
    calls = []
    original = geometry.run_lvs

    def run(*arguments):
        calls.append(arguments[0])
        return original(*arguments)

    monkeypatch.setattr(geometry, "run_lvs", run)
    return calls


# layers and shapes

def test_gate_layers_come_from_the_deck():
    assert geometry.gate_layers() == {"activ": (1, 0), "gatpoly": (5, 0)}


def test_deck_without_gatpoly_fails():
    with pytest.raises(GeometryError, match="gatpoly_drw"):
        geometry.gate_layers(CASES / "layers_without_gatpoly.lvs")


def test_missing_layer_definitions_fail(tmp_path):
    with pytest.raises(GeometryError, match="cannot read"):
        geometry.gate_layers(tmp_path / "layers_definitions.lvs")


def test_centroid_counts_holes():
    polygon = db.Polygon(db.Box(0, 0, 100, 100))
    polygon.insert_hole(db.Box(10, 10, 30, 30))
    assert geometry.centroid(polygon, 0.001) == [0.05125, 0.05125]


# pairing

def test_fingers_go_to_the_covering_gate():
    areas = box(0, 0, 10, 50) + box(20, 0, 30, 50) + box(40, 0, 50, 50)
    gates = {"N0": box(0, 0, 10, 50) + box(20, 0, 30, 50), "N1": box(40, 0, 50, 50)}
    result = geometry.assign(CELL, [device("N0", 2), device("n1")], gates, areas, 0.001)
    assert result == {
        "N0": {"x": 0.015, "y": 0.025, "fingers": [[0.005, 0.025], [0.025, 0.025]]},
        "n1": {"x": 0.045, "y": 0.025, "fingers": [[0.045, 0.025]]},
    }


def test_device_without_layout_device_fails():
    with pytest.raises(GeometryError, match="N1 has no layout device"):
        geometry.assign(CELL, [device("N0"), device("N1")], {"N0": box(0, 0, 1, 1), "N2": box(2, 0, 3, 1)},
                        box(0, 0, 1, 1) + box(2, 0, 3, 1), 0.001)


def test_device_count_mismatch_fails():
    with pytest.raises(GeometryError, match="device count mismatch"):
        geometry.assign(CELL, [device("N0")], {"N0": box(0, 0, 1, 1), "N1": box(2, 0, 3, 1)},
                        box(0, 0, 1, 1), 0.001)


def test_finger_count_must_equal_ng():
    with pytest.raises(GeometryError, match="1 gate fingers and ng=2"):
        geometry.assign(CELL, [device("N0", 2)], {"N0": box(0, 0, 1, 1)}, box(0, 0, 1, 1), 0.001)


def test_gate_beyond_the_gate_areas_fails():
    with pytest.raises(GeometryError, match="reaches outside GatPoly over Activ"):
        geometry.assign(CELL, [device("N0")], {"N0": box(0, 0, 2, 1)}, box(0, 0, 1, 1), 0.001)


def test_gate_area_outside_every_device_fails():
    with pytest.raises(GeometryError, match="lies in 0 device gates"):
        geometry.assign(CELL, [device("N0")], {"N0": box(0, 0, 1, 1)}, box(0, 0, 1, 1) + box(5, 0, 6, 1), 0.001)


# refused inputs

@pytest.mark.parametrize("name", ["garbled.lvsdb", "no_xref.lvsdb", "absent.lvsdb"])
def test_unreadable_lvsdb_fails(name):
    with pytest.raises(GeometryError, match=CELL):
        geometry.read_lvsdb(CASES / name, CELL)


def test_garbled_lvsdb_fails_positions(tmp_path, monkeypatch):
    monkeypatch.setattr(geometry, "run_lvs", lambda *arguments: CASES / "garbled.lvsdb")
    with pytest.raises(GeometryError, match="cannot read the lvsdb"):
        geometry.positions(CELL, tmp_path)


def test_cell_not_in_the_gds_fails(tmp_path):
    with pytest.raises(GeometryError, match="sg13g2_madeup_1 is not a cell of"):
        geometry.positions("sg13g2_madeup_1", tmp_path)


def test_missing_gds_fails(tmp_path):
    views = dict(kit.cell_views(), gds=tmp_path / "absent.gds")
    with pytest.raises(GeometryError, match="GDS .* is missing"):
        geometry.positions(CELL, tmp_path, views)


def test_garbled_gds_fails(tmp_path):
    views = dict(kit.cell_views(), gds=CASES / "garbled.gds")
    with pytest.raises(GeometryError, match="cannot read the layout"):
        geometry.positions(CELL, tmp_path, views)


def test_lvs_without_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GeometryError, match="klayout is not on PATH"):
        geometry.run_lvs(CELL, tmp_path / f"{CELL}.gds", kit.cell_views()["cdl"], tmp_path)


def test_lvs_without_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(geometry, "lvs_dir", lambda: tmp_path)
    with pytest.raises(GeometryError, match="run_lvs.py is missing"):
        geometry.run_lvs(CELL, tmp_path / f"{CELL}.gds", kit.cell_views()["cdl"], tmp_path)


# the kit's LVS

@pytest.mark.ngspice
def test_positions_match_the_layout_read_apart(built):
    _, result = built
    with open(CASES / f"{CELL}.toml", "rb") as handle:
        expected = tomllib.load(handle)
    assert set(result) == set(expected)
    for name, position in result.items():
        fingers = expected[name]["fingers"]
        assert len(position["fingers"]) == len(fingers)
        for found, read in zip(position["fingers"], sorted(fingers)):
            assert found == pytest.approx(read, abs=1e-6)
        assert position["x"] == pytest.approx(sum(x for x, _ in fingers) / len(fingers), abs=1e-6)
        assert position["y"] == pytest.approx(sum(y for _, y in fingers) / len(fingers), abs=1e-6)


@pytest.mark.ngspice
def test_second_call_hits_the_cache(built, monkeypatch):
    build, result = built
    calls = counted(monkeypatch)
    assert geometry.positions(CELL, build) == result
    assert calls == []


@pytest.mark.ngspice
def test_damaged_entry_is_computed_again(built, tmp_path, monkeypatch):
    build, result = built
    [entry] = (build / "geometry").glob(f"{CELL}_*.json")
    copy = tmp_path / "geometry" / entry.name
    copy.parent.mkdir()
    damaged = entry.read_text().replace('"x": 1.81', '"x": 1.91', 1)
    assert damaged != entry.read_text()
    copy.write_text(damaged)
    calls = counted(monkeypatch)
    assert geometry.positions(CELL, tmp_path) == result
    assert calls == [CELL]
    assert geometry.read_entry(copy, CELL, entry.stem.split("_")[-1], set(result)) == result


@pytest.mark.ngspice
def test_lvs_mismatch_names_the_cell(tmp_path):
    views = dict(kit.cell_views(), cdl=CASES / "nand2b_2_wide.cdl", spice=CASES / "nand2b_2_wide.spice")
    with pytest.raises(GeometryError, match=f"LVS of {CELL} does not pass"):
        geometry.positions(CELL, tmp_path, views)
    assert not list((tmp_path / "geometry").glob("*.json"))


def test_entry_checks_refuse_damage(tmp_path):
    entry = tmp_path / "entry.json"
    devices = {"N0": {"x": 0.5, "y": 1.0, "fingers": [[0.5, 1.0]]}}
    geometry.write_entry(entry, CELL, "key", devices)
    assert geometry.read_entry(entry, CELL, "key", {"N0"}) == devices
    assert geometry.read_entry(entry, CELL, "other", {"N0"}) is None
    assert geometry.read_entry(entry, CELL, "key", {"N0", "N1"}) is None
    entry.write_text(entry.read_text()[:-5])
    assert geometry.read_entry(entry, CELL, "key", {"N0"}) is None
    assert not list(tmp_path.glob("*.tmp"))

import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from items import liberty
from items.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"


def three_state_demo():
    data = json.loads((CASES / "demo_nand2b.json").read_text())
    data["three_state"] = {"Y": "B&!A_N"}
    data["output_capacitance"] = {"Y": {"rise": 0.0048, "fall": 0.0048}}
    data["three_state_power"] = [{"pin": "A_N", "output": "Y", "when": "B", "rise_energy": [1.0, 2.0],
                                  "fall_energy": [5.0, 6.0]}]
    return data


def written(tmp_path, data):
    path = tmp_path / "items_typ.lib"
    liberty.write_library([data], "typ", path)
    return parse_liberty(path.read_text())


def power_groups(library):
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("internal_power"):
                yield liberty.text(pin.args[0]), group


def test_every_power_group_written_has_both_tables(tmp_path):
    groups = list(power_groups(written(tmp_path, three_state_demo())))
    inputs = [group for pin, group in groups if pin in ("A_N", "B")]
    # the hidden group of A_N, its enable group and nothing else on the inputs
    assert len(inputs) == 2 and len(groups) > len(inputs)
    for pin, group in groups:
        names = sorted(table.group_name for table in group.groups)
        assert names == ["fall_power", "rise_power"], pin


@pytest.mark.parametrize("entry, key", [
    ("hidden", "fall_energy"),
    ("hidden", "rise_energy"),
    ("three_state_power", "fall_energy"),
    ("three_state_power", "rise_energy"),
    ("arcs", "rise_energy"),
])
def test_a_group_with_one_table_is_not_written(tmp_path, entry, key):
    # OpenSTA reads a missing table as zero without a warning, so the cell is refused whole
    data = three_state_demo()
    del data[entry][0][key]
    with pytest.raises(LibertyError, match=key):
        written(tmp_path, data)
    assert not (tmp_path / "items_typ.lib").exists()

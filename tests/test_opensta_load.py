import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from items import liberty

CASES = Path(__file__).parent / "cases" / "liberty"


def total_load(tmp_path, capacitance):
    data = json.loads((CASES / "demo_nand2b.json").read_text())
    if capacitance is not None:
        data["three_state"] = {"Y": "!A_N&B"}
        data["output_capacitance"] = {"Y": {"rise": capacitance, "fall": capacitance}}
    library = tmp_path / "demo.lib"
    liberty.write_library([data], "typ", library)
    (tmp_path / "demo.v").write_text("module demo (a, b, y);\n  input a, b;\n  output y;\n"
                                     "  demo_nand2b u1 (.A_N(a), .B(b), .Y(y));\nendmodule\n")
    (tmp_path / "demo.tcl").write_text(f"read_liberty {library}\nread_verilog demo.v\nlink_design demo\n"
                                       "set_input_transition 0.05 [all_inputs]\nset_load 0.001 [get_ports y]\n"
                                       "report_dcalc -from u1/B -to u1/Y -digits 6\n")
    sta = shutil.which("sta")
    if sta is None:
        raise RuntimeError("sta is not on PATH")
    result = subprocess.run([sta, "-no_splash", "-exit", "demo.tcl"], cwd=tmp_path, capture_output=True, text=True,
                            check=True)
    found = re.findall(r"total_output_net_capacitance = ([0-9.]+)", result.stdout)
    if not found:
        raise AssertionError(f"no load in the report of sta:\n{result.stdout}{result.stderr}")
    return float(found[0])


def test_opensta_adds_the_written_capacitance_of_a_three_state_output(tmp_path):
    # the load index of a three-state output is the whole net, which is why the decks take the output's own
    # capacitance off the table's load
    assert total_load(tmp_path, 0.0052) == pytest.approx(0.0062, abs=1e-6)


def test_opensta_adds_nothing_to_an_output_without_capacitance(tmp_path):
    assert total_load(tmp_path, None) == pytest.approx(0.001, abs=1e-6)

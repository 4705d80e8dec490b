import importlib.util
import math
import os
import shutil
from pathlib import Path

import pytest

from items import paths
from items.paths import PathsError

CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = CASES / "cells.lib"


def chain_json(cells=None, extra=None):
    """Yosys JSON of chain.v: a and b into xnor u1, u1 and c into nand2b u2, u2 into buf u3."""
    chain = {
        "u1": ("sg13g2_xnor2_1", {"A": [2], "B": [3], "Y": [6]}),
        "u2": ("sg13g2_nand2b_2", {"A_N": [6], "B": [4], "Y": [7]}),
        "u3": ("sg13g2_buf_8", {"A": [7], "X": [5]}),
    }
    chain.update(cells or {})
    chain.update(extra or {})
    return {"modules": {"paths": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "c": {"direction": "input", "bits": [4]},
            "y": {"direction": "output", "bits": [5]},
        },
        "cells": {name: {"type": kind, "connections": pins} for name, (kind, pins) in chain.items()},
        "netnames": {"n1": {"bits": [6]}, "n2": {"bits": [7]}},
    }}}


@pytest.fixture(scope="module")
def library():
    return paths.read_library(LIBRARY)


@pytest.fixture(scope="module")
def chain(library):
    return paths.read_netlist(chain_json(), library)


SETTINGS = {"slew": 0.12, "loads": {"y": 0.03}}


def report(paths_list, settings="settings input_slew_ns 0.12\nload y 0.03", skip=(), arrival=0.5):
    lines = [settings]
    for path in paths_list:
        for edge in paths.EDGES:
            if (path.name, edge) in skip:
                continue
            lines.append(f"path {path.name} {edge}")
            for pin, point_edge in paths.expected_points(path, edge):
                lines.append(f"point {pin} {'^' if point_edge == 'rise' else 'v'} 0.100000")
            lines.append(f"arrival {path.name} {edge} {arrival:.6f}")
    lines.append("done")
    return "\n".join(lines) + "\n"


# comparison

def test_compare_inside_and_past_the_limit():
    relative, wider = paths.limit()
    assert (relative, wider) == (0.10, 0.20)
    spice = 0.25
    for sign in (1, -1):
        inside = paths.compare("p", "rise", spice * (1 + sign * relative * 0.999), spice, relative, wider)
        assert inside.passed and not inside.wide
        # just past the specification's bound: it passes, marked as past it
        wide = paths.compare("p", "rise", spice * (1 + sign * relative * 1.001), spice, relative, wider)
        assert wide.passed and wide.wide
        assert wide.error == pytest.approx(sign * relative * 1.001)
        within = paths.compare("p", "rise", spice * (1 + sign * wider * 0.999), spice, relative, wider)
        assert within.passed and within.wide
        # just past the wider bound: it fails
        past = paths.compare("p", "rise", spice * (1 + sign * wider * 1.001), spice, relative, wider)
        assert not past.passed and not past.wide
        assert past.error == pytest.approx(sign * wider * 1.001)


def test_compare_refuses_a_nonpositive_or_missing_delay():
    for sta, spice in ((0.2, 0.0), (0.2, -0.1), (float("nan"), 0.2), (0.2, float("inf")), (None, 0.2), (0.2, "0.2")):
        with pytest.raises(PathsError, match="cannot compare"):
            paths.compare("p", "fall", sta, spice, 0.1, 0.2)


def write_limits(tmp_path, monkeypatch, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    monkeypatch.setattr(paths, "LIMITS", limits)


def test_limit_is_read_from_the_spec(tmp_path, monkeypatch):
    write_limits(tmp_path, monkeypatch, "[nominal]\nrelative = 0.05\n")
    with pytest.raises(PathsError, match="paths"):
        paths.limit()
    monkeypatch.setattr(paths, "LIMITS", tmp_path / "none.toml")
    with pytest.raises(PathsError):
        paths.limit()


@pytest.mark.parametrize("text, match", [
    ("[paths]\nrelative = 0.10\n", "wider_relative"),
    ("[paths]\nrelative = 0.10\nwider_relative = \"0.20\"\n", "not a number"),
    ("[paths]\nrelative = 0.10\nwider_relative = 0.2001\n", "twice"),
    ("[paths]\nrelative = 0.10\nwider_relative = 0.0999\n", "twice"),
    ("[paths]\nrelative = 0.0\nwider_relative = 0.0\n", "twice"),
    ("[paths]\nrelative = inf\nwider_relative = inf\n", "twice"),
    ("[paths]\nrelative = 0.10\nwider_relative = nan\n", "twice"),
    ("[paths]\nwider_relative = 0.20\n", "relative"),
])
def test_a_missing_garbled_or_too_wide_bound_fails(tmp_path, monkeypatch, text, match):
    write_limits(tmp_path, monkeypatch, text)
    with pytest.raises(PathsError, match=match):
        paths.limit()


def test_a_wider_bound_of_twice_the_bound_is_read(tmp_path, monkeypatch):
    write_limits(tmp_path, monkeypatch, "[paths]\nrelative = 0.10\nwider_relative = 0.20\n")
    assert paths.limit() == (0.10, 0.20)


def printed(monkeypatch, capsys, errors):
    """items check paths on rows of the given errors, as main prints them: (exit code, stdout, stderr)."""
    relative, wider = 0.10, 0.20
    rows = [paths.compare(f"a > u{number} > y", "rise", 0.2 * (1 + error), 0.2, relative, wider, "chain", 0.05)
            for number, error in enumerate(errors)]
    monkeypatch.setattr(paths, "check_paths", lambda *args, **kwargs: paths.PathsResult(rows, relative, wider, {}))
    code = paths.main(["--lib", "none.lib"])
    out, err = capsys.readouterr()
    return code, out, err


def test_an_edge_just_past_the_bound_passes_and_is_printed_as_past_it(monkeypatch, capsys):
    code, out, err = printed(monkeypatch, capsys, [0.05, -0.1001])
    assert code == 0 and not err
    assert "-10.01  past the specification's 10 %, within its wider bound" in out
    assert "within its wider bound of 20 %: 1 of 2 path edges" in out
    assert "past 10 %: chain at 0.05 ns, a > u1 > y rise, -10.01 %" in out


def test_an_edge_just_past_the_wider_bound_fails(monkeypatch, capsys):
    for errors in ([0.05, 0.2001], [0.2001, 0.05]):
        code, out, err = printed(monkeypatch, capsys, errors)
        assert code == 1, "an edge past the wider bound passed"
        assert "+20.01  miss, past the wider bound of 20 %" in out
        assert "1 of 2 path edges miss the wider bound of 20 %" in err


def test_main_fails_on_a_limits_file_without_the_wider_bound(tmp_path, monkeypatch, capsys):
    write_limits(tmp_path, monkeypatch, "[paths]\nrelative = 0.10\n")
    assert paths.main(["--lib", str(LIBRARY), "--build", str(tmp_path)]) == 1
    assert "wider_relative" in capsys.readouterr().err


def test_worst_row_in_either_order():
    small = paths.Row("a > u1 > y", "rise", 0.21, 0.2, 0.05, True)
    large = paths.Row("b > u1 > y", "fall", 0.17, 0.2, -0.15, False)
    assert paths.worst_row([small, large]) is large
    assert paths.worst_row([large, small]) is large
    positive = paths.Row("c > u1 > y", "rise", 0.23, 0.2, 0.15001, False)
    assert paths.worst_row([large, positive]) is positive
    assert paths.worst_row([positive, large]) is positive


def test_no_rows_is_no_pass():
    assert not paths.PathsResult([], 0.1, 0.2, {}).passed
    assert paths.worst_row([]) is None


# liberty functions

@pytest.mark.parametrize("text, values, expected", [
    ("!(!A_N*B)", {"A_N": False, "B": True}, False),
    ("!(!A_N*B)", {"A_N": True, "B": True}, True),
    ("!(A^B)", {"A": True, "B": False}, False),
    ("(!S*A0)+(S*A1)", {"S": True, "A0": False, "A1": True}, True),
    ("(!S*A0)+(S*A1)", {"S": False, "A0": False, "A1": True}, False),
    ("!((A1*A2)+(B1*B2)+C1)", {"A1": True, "A2": True, "B1": False, "B2": False, "C1": False}, False),
    ("!((A1*A2)+(B1*B2)+C1)", {"A1": True, "A2": False, "B1": False, "B2": True, "C1": False}, True),
    ("A B'", {"A": True, "B": False}, True),
    ("A | B & C", {"A": False, "B": True, "C": False}, False),
    ("A ^ B C", {"A": True, "B": True, "C": False}, False),
])
def test_functions(text, values, expected):
    assert paths.compile_function(text)(values) is expected


@pytest.mark.parametrize("text", ["", "A +", "(A * B", "A # B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(PathsError):
        paths.compile_function(text)


# library and netlist

def test_library_reads_cells_and_thresholds(library):
    assert set(library.cells) == {"sg13g2_nand2b_2", "sg13g2_buf_8", "sg13g2_xnor2_1", "sg13g2_mux2_1"}
    assert library.cells["sg13g2_nand2b_2"]["outputs"] == {"Y": "!(!A_N*B)"}
    assert paths.ramp_ns(0.12, library.thresholds, "rise") == pytest.approx(0.2)


def test_library_without_a_threshold_fails(tmp_path):
    text = LIBRARY.read_text().replace("  slew_upper_threshold_pct_fall : 80;\n", "")
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    with pytest.raises(PathsError, match="slew_upper_threshold_pct_fall"):
        paths.read_library(broken)
    with pytest.raises(PathsError, match="missing"):
        paths.read_library(tmp_path / "none.lib")


def test_chain_netlist(chain):
    assert chain.inputs == ["a", "b", "c"]
    assert chain.outputs == ["y"]
    assert [instance.name for instance in chain.instances] == ["u1", "u2", "u3"]
    assert chain.instances[1].pins == {"A_N": "n1", "B": "c", "Y": "n2"}


def test_unknown_cell_fails(library):
    data = chain_json(extra={"u4": ("sg13g2_inv_1", {"A": [2], "Y": [8]})})
    with pytest.raises(PathsError, match="sg13g2_inv_1.*not in library"):
        paths.read_netlist(data, library)


def test_cell_outside_the_list_fails(library):
    data = chain_json(extra={"u4": ("sg13g2_mux2_1", {"A0": [2], "A1": [3], "S": [4], "X": [8]})})
    three = ("sg13g2_nand2b_2", "sg13g2_buf_8", "sg13g2_xnor2_1")
    with pytest.raises(PathsError, match="cell list"):
        paths.read_netlist(data, library, three)
    assert paths.read_netlist(data, library, (*three, "sg13g2_mux2_1")).counts["sg13g2_mux2_1"] == 1
    assert paths.read_netlist(data, library).counts["sg13g2_mux2_1"] == 1


def test_unmapped_netlist_fails(library):
    data = chain_json(extra={"u4": ("$_AND_", {"A": [2], "B": [3], "Y": [8]})})
    with pytest.raises(PathsError, match="not mapped"):
        paths.read_netlist(data, library)


def test_too_few_cells_fail(library):
    data = chain_json(cells={"u3": ("sg13g2_nand2b_2", {"A_N": [7], "B": ["1"], "Y": [5]})})
    with pytest.raises(PathsError, match="needs 3"):
        paths.read_netlist(data, library)


@pytest.mark.parametrize("damage", ["no module", "no bits", "bad pins", "loop", "floating", "undefined"])
def test_garbled_netlist_fails(library, damage):
    data = chain_json()
    module = data["modules"]["paths"]
    if damage == "no module":
        data["modules"] = {"other": module}
    elif damage == "no bits":
        del module["ports"]["a"]["bits"]
    elif damage == "bad pins":
        module["cells"]["u2"]["connections"] = {"A": [6], "B": [4], "Y": [7]}
    elif damage == "loop":
        module["cells"]["u1"]["connections"]["B"] = [7]
    elif damage == "floating":
        module["cells"]["u2"]["connections"]["B"] = [9]
    elif damage == "undefined":
        module["cells"]["u2"]["connections"]["B"] = ["x"]
    with pytest.raises(PathsError):
        paths.read_netlist(data, library)


# side vectors

def test_side_vector_of_the_chain(chain, library):
    timed, untimed = paths.timed_paths(chain, library)
    assert untimed == []
    assert [path.label for path in timed] == ["a > u1 > u2 > u3 > y", "b > u1 > u2 > u3 > y", "c > u2 > u3 > y"]
    first = timed[0]
    # xnor passes a whatever b is, nand2b passes A_N only with B high
    assert first.side == {"b": False, "c": True}
    assert first.edges == {"a": "rise", "n1": "fall", "n2": "fall", "y": "fall"}
    assert first.input_edge("rise") == "fall"
    assert timed[2].side == {"a": False, "b": True}
    assert timed[2].edges["y"] == "fall"


def test_side_vector_holds_the_sensitising_inputs(chain, library):
    for path in paths.timed_paths(chain, library)[0]:
        for state in (False, True):
            values = paths.evaluate(chain, library, {**path.side, path.input: state})
            flipped = paths.evaluate(chain, library, {**path.side, path.input: not state})
            assert values["y"] != flipped["y"]


def test_one_stage_path_fails(library):
    data = chain_json(cells={"u2": ("sg13g2_nand2b_2", {"A_N": [6], "B": ["1"], "Y": [7]}),
                             "u3": ("sg13g2_buf_8", {"A": [7], "X": [8]})},
                      extra={"u4": ("sg13g2_nand2b_2", {"A_N": [8], "B": [4], "Y": [5]})})
    netlist = paths.read_netlist(data, library)
    with pytest.raises(PathsError, match="c > u4 > y has 1 stages"):
        paths.timed_paths(netlist, library)


def test_six_stage_route_fails(library):
    buffers = {f"s{index}": ("sg13g2_buf_8", {"A": [10 + index], "X": [11 + index]}) for index in range(1, 4)}
    buffers["s4"] = ("sg13g2_buf_8", {"A": [14], "X": [5]})
    data = chain_json(cells={"u3": ("sg13g2_buf_8", {"A": [7], "X": [11]})}, extra=buffers)
    netlist = paths.read_netlist(data, library)
    with pytest.raises(PathsError, match="runs past 5 stages"):
        paths.timed_paths(netlist, library)


def test_reconvergent_input_fails(library):
    # a reaches u2 both through u1 and directly, so no vector holds u2's side still
    data = chain_json(cells={"u2": ("sg13g2_nand2b_2", {"A_N": [6], "B": [2], "Y": [7]})})
    netlist = paths.read_netlist(data, library)
    with pytest.raises(PathsError, match="depends on input a"):
        paths.timed_paths(netlist, library)


def test_false_route_is_listed(library):
    # u1 is a xnor of c with itself, always high, so no route through it ever toggles
    data = chain_json(cells={"u1": ("sg13g2_xnor2_1", {"A": [4], "B": [4], "Y": [6]}),
                             "u2": ("sg13g2_nand2b_2", {"A_N": [2], "B": [6], "Y": [7]}),
                             "u5": ("sg13g2_xnor2_1", {"A": [3], "B": [7], "Y": [9]})},
                      extra={"u3": ("sg13g2_buf_8", {"A": [9], "X": [5]})})
    netlist = paths.read_netlist(data, library)
    timed, untimed = paths.timed_paths(netlist, library)
    assert set(untimed) == {"c > u1 > u2 > u5 > u3 > y"}
    assert "a > u2 > u5 > u3 > y" in [path.label for path in timed]


# sta report

def test_report_parses(chain, library):
    timed = paths.timed_paths(chain, library)[0]
    arrivals = paths.parse_report(report(timed), timed, SETTINGS)
    assert arrivals[("p1", "rise")] == 0.5
    assert len(arrivals) == 2 * len(timed)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("arrival p2 fall 0.500000", "arrival p2 fall 0.5x"),
    lambda text: text.replace("point u3/X", "pont u3/X", 1),
    lambda text: text.replace("done\n", ""),
    lambda text: text.replace("settings input_slew_ns 0.12\n", ""),
    lambda text: text.replace("settings input_slew_ns 0.12\n", "settings input_slew_ns 0.13\n"),
    lambda text: text.replace("load y 0.03\n", ""),
    lambda text: text.replace("load y 0.03\n", "load y 0.003\n"),
    lambda text: text.replace("load y 0.03\n", "load y 0.03\nload w 0.03\n"),
    lambda text: text.replace("arrival p1 rise 0.500000", "arrival p1 rise nan"),
    lambda text: text + "stray line\n",
    lambda text: text.replace("path p3 rise", "missing p3 rise"),
    lambda text: text.replace("point u2/Y ^", "point u2/Y v", 1),
    lambda text: text.replace("point u2/A_N", "point u9/A_N", 1),
])
def test_garbled_report_fails(chain, library, change):
    timed = paths.timed_paths(chain, library)[0]
    text = report(timed)
    changed = change(text)
    assert changed != text
    with pytest.raises(PathsError):
        paths.parse_report(changed, timed, SETTINGS)


def test_missing_report_section_fails(chain, library):
    timed = paths.timed_paths(chain, library)[0]
    with pytest.raises(PathsError, match="no arrival for p2"):
        paths.parse_report(report(timed, skip={("p2", "fall")}), timed, SETTINGS)


def test_report_warnings_pass(chain, library):
    timed = paths.timed_paths(chain, library)[0]
    text = "Warning: cells.lib line 3, library attribute ignored.\n" + report(timed)
    assert paths.parse_report(text, timed, SETTINGS)[("p1", "rise")] == 0.5


def test_sta_honours_when_under_case_analysis(chain, library, tmp_path):
    # the made-up xnor arcs are slow when B is high and fast when B is low, and the chosen
    # side vector holds b low, so the fast arcs must be timed
    shutil.copy(CASES / "chain.v", tmp_path / "mapped.v")
    timed = paths.timed_paths(chain, library)[0]
    arrivals = paths.time_paths(LIBRARY, tmp_path, timed, chain, library, SETTINGS)
    assert arrivals[("p1", "rise")] == pytest.approx(0.11 + 0.07 + 0.02)
    assert arrivals[("p1", "fall")] == pytest.approx(0.12 + 0.08 + 0.03)
    # b with a low: xnor B arc when !A, negative
    assert arrivals[("p2", "rise")] == pytest.approx(0.41 + 0.07 + 0.02)
    assert arrivals[("p3", "rise")] == pytest.approx(0.05 + 0.02)


def test_side_arcs_are_the_held_inputs_of_each_stage(chain, library):
    timed = {path.label: path for path in paths.timed_paths(chain, library)[0]}
    assert paths.side_arcs(timed["a > u1 > u2 > u3 > y"], chain, library) == [("u1", "B", "Y"), ("u2", "B", "Y")]
    assert paths.side_arcs(timed["c > u2 > u3 > y"], chain, library) == [("u2", "A_N", "Y")]


def test_sta_takes_no_slew_from_a_held_input(tmp_path):
    # u2's B arc has a 1 ns transition and the buf delay grows with its input slew; c is held on path p1,
    # so the buf must see the 0.1 ns slew of the A_N arc (OpenSTA merges the B slew unless the arc is disabled)
    library = paths.read_library(CASES / "slews.lib")
    chain = paths.read_netlist(chain_json(), library)
    shutil.copy(CASES / "chain.v", tmp_path / "mapped.v")
    timed = paths.timed_paths(chain, library)[0]
    arrivals = paths.time_paths(CASES / "slews.lib", tmp_path, timed, chain, library, SETTINGS)
    assert arrivals[("p1", "rise")] == pytest.approx(0.11 + 0.07 + 0.02)
    assert arrivals[("p1", "fall")] == pytest.approx(0.12 + 0.08 + 0.03)
    # on p3 the slow B arc is the path's own, so the buf sees its 1 ns slew
    assert arrivals[("p3", "rise")] == pytest.approx(0.05 + 0.2)


# ngspice deck and output

def test_deck(chain, library):
    timed = paths.timed_paths(chain, library)[0]
    ports = {"sg13g2_xnor2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_nand2b_2": ["Y", "A_N", "B", "VDD", "VSS"],
             "sg13g2_buf_8": ["X", "A", "VDD", "VSS"]}
    corner = paths.kit.corner("typ")
    text, expect = paths.deck(timed[0], chain, library, ports, SETTINGS, corner)
    lines = text.splitlines()
    assert lines[0].startswith("* items check paths p1")
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert ".include sg13g2_stdcell.spice" in lines
    assert ".option num_threads=1" in lines
    ramp_end = paths.SETTLE + 0.12 / 0.6
    assert f"v_a a 0 pwl(0 0 {paths.SETTLE}n 0 {ramp_end:.6g}n 1.2" in text
    assert "v_b b 0 0" in lines and "v_c c 0 1.2" in lines
    assert "xu2 n2 n1 c vdd 0 sg13g2_nand2b_2" in lines
    assert "c_y y 0 0.03p" in lines
    # output rise comes from the input fall of the second window
    rise = next(line for line in lines if line.startswith(".meas tran delay_rise"))
    assert f"td={paths.SETTLE + 0.2 + paths.WINDOW}n fall=1" in rise and "targ v(y) val=0.6" in rise
    after = next(line for line in lines if line.startswith(".meas tran after_rise"))
    assert f"at={paths.SETTLE + 2 * (0.2 + paths.WINDOW) - paths.STEP:.6g}n" in after
    assert f".tran {paths.STEP}n {paths.SETTLE + 2 * (0.2 + paths.WINDOW):.9g}n 0 {paths.STEP}n" in lines
    # an output that ends a path carries no capacitor of its own
    text = paths.deck(timed[0], chain, library, ports, {"slew": 0.12, "loads": {"y": 0.0}}, corner)[0]
    assert not any(line.startswith("c_y") for line in text.splitlines())
    with pytest.raises(PathsError, match="loads"):
        paths.deck(timed[0], chain, library, ports, {"slew": 0.12, "loads": {"w": 0.03}}, corner)
    assert set(expect) == {f"{kind}_{edge}" for kind in ("delay", "before", "after") for edge in paths.EDGES}


def test_deck_refuses_an_unknown_port(chain, library):
    timed = paths.timed_paths(chain, library)[0]
    ports = {"sg13g2_xnor2_1": ["Y", "A", "B", "VDD", "VSS", "VNW"], "sg13g2_nand2b_2": ["Y", "A_N", "B", "VDD", "VSS"],
             "sg13g2_buf_8": ["X", "A", "VDD", "VSS"]}
    with pytest.raises(PathsError, match="VNW"):
        paths.deck(timed[0], chain, library, ports, SETTINGS, paths.kit.corner("typ"))


def test_delays_from_measurements():
    values = {"delay_rise": 2.5e-10, "before_rise": 1.0e-3, "after_rise": 1.199,
              "delay_fall": 3.0e-10, "before_fall": 1.199, "after_fall": 1.0e-3}
    assert paths.delays("p1", values, 1.2, "deck") == {"rise": pytest.approx(0.25), "fall": pytest.approx(0.30)}
    with pytest.raises(PathsError, match="after_rise"):
        paths.delays("p1", {key: value for key, value in values.items() if key != "after_rise"}, 1.2, "deck")
    with pytest.raises(PathsError, match="delay_rise"):
        paths.delays("p1", {**values, "delay_rise": math.nan}, 1.2, "deck")
    # just past 1 % of vdd off the rail, on either side
    with pytest.raises(PathsError, match="off its rails around the rise"):
        paths.delays("p1", {**values, "before_rise": 0.0121}, 1.2, "deck")
    with pytest.raises(PathsError, match="off its rails around the fall"):
        paths.delays("p1", {**values, "before_fall": 1.1879}, 1.2, "deck")
    assert paths.delays("p1", {**values, "before_rise": 0.0119, "before_fall": 1.1881}, 1.2, "deck")


def test_case_blind_net_names_fail(library):
    data = chain_json()
    data["modules"]["paths"]["netnames"] = {"N2": {"bits": [6]}, "n2": {"bits": [7]}}
    netlist = paths.read_netlist(data, library)
    with pytest.raises(PathsError, match="case"):
        paths.spice_nodes(netlist)


# tools

@pytest.mark.parametrize("missing", ["yosys", "sta", "ngspice"])
def test_missing_tool_fails(tmp_path, monkeypatch, missing):
    for name in ("yosys", "sta", "ngspice"):
        if name != missing:
            stub = tmp_path / name
            stub.write_text("#!/bin/sh\nexit 1\n")
            stub.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathsError, match=f"{missing} is not on PATH"):
        paths.check_paths(LIBRARY, build=tmp_path / "build")


def test_failing_tool_fails(tmp_path, monkeypatch, library):
    stub = tmp_path / "yosys"
    stub.write_text("#!/bin/sh\necho 'ERROR: no abc' >&2\nexit 1\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    # a design that instantiates its cells, because the made-up library lacks a cell of the technology map
    with pytest.raises(PathsError, match="yosys failed.*no abc"):
        paths.synthesise(LIBRARY.resolve(), library, tmp_path, paths.read_designs()[1])


def test_main_fails_without_a_library(tmp_path, capsys):
    assert paths.main(["--lib", str(tmp_path / "none.lib"), "--build", str(tmp_path)]) == 1
    assert "items check paths" in capsys.readouterr().err


# designs

def test_designs_read():
    designs = {design.name: design for design in paths.read_designs()}
    assert designs["mapped"].mapped and designs["mapped"].stages == paths.STAGES and not designs["mapped"].ends
    fanout = designs["fanout_9"]
    assert not fanout.mapped and fanout.ends == ("y",) and fanout.tied == {"lo": False}
    assert fanout.slews == (0.05, 1.2) and fanout.stages == (9, 9) and fanout.verilog.is_file()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('top = "fanout_1"\n', ""), "missing"),
    (lambda text: text.replace('top = "fanout_1"\n', 'top = "fanout_1"\nwidth = 3\n'), "unknown"),
    (lambda text: text.replace("stages = [9, 9]", "stages = [9]"), "stages"),
    (lambda text: text.replace("stages = [9, 9]", "stages = [0, 9]"), "stages"),
    (lambda text: text.replace("stages = [9, 9]", "stages = [9, 8]"), "stages"),
    (lambda text: text.replace("slews_ns = [0.12]", "slews_ns = []"), "slew"),
    (lambda text: text.replace("slews_ns = [0.12]", "slews_ns = [0.12, -1]"), "slew"),
    (lambda text: text.replace("slews_ns = [0.12]", 'slews_ns = ["fast"]'), "numbers"),
    (lambda text: text.replace("load_pf = 0.03", "load_pf = -0.03"), "load"),
    (lambda text: text.replace("tied = {lo = 0}", "tied = {lo = 2}", 1), "tied"),
    (lambda text: text.replace('ends = ["y"]', 'ends = "y"', 1), "ends"),
    (lambda text: text.replace("mapped = true", 'mapped = "yes"'), "mapped"),
    (lambda text: text.replace('verilog = "paths.v"', 'verilog = "none.v"'), "missing"),
    (lambda text: text.replace('name = "fanout_2"', 'name = "fanout_1"'), "twice"),
    (lambda text: text.replace("[[design]]", "[design]", 1), "cannot read"),
    (lambda text: text.replace("[[design]]", "[[designs]]"), "no \\[\\[design\\]\\]"),
])
def test_garbled_designs_fail(tmp_path, change, message):
    text = paths.DESIGNS.read_text()
    changed = change(text)
    assert changed != text
    for verilog in paths.DESIGNS.parent.glob("*.v"):
        shutil.copy(verilog, tmp_path)
    (tmp_path / "designs.toml").write_text(changed)
    with pytest.raises(PathsError, match=message):
        paths.read_designs(tmp_path / "designs.toml")


def test_missing_designs_fail(tmp_path):
    with pytest.raises(PathsError, match="cannot read"):
        paths.read_designs(tmp_path / "designs.toml")


def test_tied_input_starts_no_path_and_holds_its_value(chain, library):
    timed, untimed = paths.timed_paths(chain, library, tied={"c": True})
    assert [path.label for path in timed] == ["a > u1 > u2 > u3 > y", "b > u1 > u2 > u3 > y"]
    assert all(path.side["c"] is True for path in timed)
    # with B held low the nand2b output is always high, so no input reaches y
    with pytest.raises(PathsError, match="no sensitisable path"):
        paths.timed_paths(chain, library, tied={"c": False})
    with pytest.raises(PathsError, match="no port d"):
        paths.timed_paths(chain, library, tied={"d": True})


def test_paths_end_only_at_the_ends(library):
    # n1 also drives a buffer to output w, which is a load and no end
    data = chain_json(extra={"u4": ("sg13g2_buf_8", {"A": [6], "X": [8]})})
    data["modules"]["paths"]["ports"]["w"] = {"direction": "output", "bits": [8]}
    netlist = paths.read_netlist(data, library)
    everywhere = [path.label for path in paths.timed_paths(netlist, library, (1, 5))[0]]
    assert "a > u1 > u4 > w" in everywhere
    ended = [path.label for path in paths.timed_paths(netlist, library, (1, 5), ends=("y",))[0]]
    assert ended == ["a > u1 > u2 > u3 > y", "b > u1 > u2 > u3 > y", "c > u2 > u3 > y"]
    with pytest.raises(PathsError, match="no port v"):
        paths.timed_paths(netlist, library, ends=("v",))


def test_least_cell_kinds_apply_to_a_mapped_design_only(library):
    data = chain_json(cells={"u3": ("sg13g2_nand2b_2", {"A_N": [7], "B": ["1"], "Y": [5]})})
    assert paths.read_netlist(data, library, minimum=1).counts["sg13g2_nand2b_2"] == 2


# equivalence with the RTL

PROVED_LOG = "Solving problem with 420 variables and 1066 clauses..\nSAT proof finished - no model found: SUCCESS!\n"
FAILED_LOG = """ERROR: Called with -verify and proof did fail!
SAT proof finished - model found: FAIL!
  Signal Name             Dec       Hex           Bin
  --------------- ----------- --------- -------------
  \\in_a                     0         0             0
  \\in_b                     1         1             1
  \\trigger                  1         1             1
"""


def test_proof_verdicts():
    assert paths.proof_verdict("p", PROVED_LOG, 0, "log").passed
    failed = paths.proof_verdict("p", FAILED_LOG, 1, "log")
    assert not failed.passed and "a=0 b=1" in failed.text


@pytest.mark.parametrize("output, returncode", [
    (PROVED_LOG, 1),
    ("", 0),
    (FAILED_LOG.split("  Signal")[0], 1),
    (PROVED_LOG + FAILED_LOG, 0),
    (FAILED_LOG, 0),
])
def test_proof_without_a_verdict_fails(output, returncode):
    with pytest.raises(PathsError, match="proof of p"):
        paths.proof_verdict("p", output, returncode, "log")


@pytest.mark.parametrize("mapped, passed", [("xnor_right.v", True), ("xnor_wrong.v", False)])
def test_proof_against_the_rtl(tmp_path, mapped, passed):
    design = paths.Design("proof", CASES / "xnor_rtl.v", "proof", True, (0.1,), 0.01, (), (1, 1))
    shutil.copy(CASES / mapped, tmp_path / "mapped.v")
    proof = paths.prove(design, tmp_path, "typ", LIBRARY)
    assert proof.passed is passed
    if not passed:
        # y is !b where the RTL gives !(a ^ b), so they differ exactly where a is high
        assert "a=1" in proof.text


def test_proof_reads_the_written_functions_as_well(tmp_path):
    # the written xnor computes an xor here, which the kit's functions alone would not see
    text = LIBRARY.read_text()
    assert 'function : "!(A^B)";' in text
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(text.replace('function : "!(A^B)";', 'function : "(A^B)";'))
    design = paths.Design("proof", CASES / "xnor_rtl.v", "proof", True, (0.1,), 0.01, (), (1, 1))
    shutil.copy(CASES / "xnor_right.v", tmp_path / "mapped.v")
    proof = paths.prove(design, tmp_path, "typ", wrong)
    assert not proof.passed and "library's cell functions" in proof.text


def test_mapping_names_the_cell_that_the_library_lacks(tmp_path, library):
    assert paths.map_cells() == ["sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_nand2b_2", "sg13g2_xnor2_1"]
    # the made-up library has no sg13g2_a221oi_1
    with pytest.raises(PathsError, match="needs sg13g2_a221oi_1, which library paths_cases"):
        paths.synthesise(LIBRARY.resolve(), library, tmp_path, paths.read_designs()[0])
    with pytest.raises(PathsError, match="cannot read the technology map"):
        paths.map_cells(tmp_path / "none.v")


def test_result_fails_on_an_unproved_mapping():
    row = paths.Row("a > u1 > y", "rise", 0.2, 0.2, 0.0, True)
    assert paths.PathsResult([row], 0.1, 0.2, {}).passed
    assert not paths.PathsResult([row], 0.1, 0.2, {}, proofs=[paths.Proof("mapped", False, "differs")]).passed


@pytest.mark.parametrize("swap", [None, (".A1(A), .A2(B), .B1(C), .B2(D)", ".A1(A), .A2(C), .B1(B), .B2(D)")])
def test_each_gate_of_the_technology_map_is_its_cell(tmp_path, swap):
    cell_map = tmp_path / "cells_map.v"
    text = paths.CELL_MAP.read_text()
    if swap:
        assert swap[0] in text
        text = text.replace(*swap)
    cell_map.write_text(text)
    # the kit's cells are read last, because the map would also turn the gates inside their models into cells
    script = [
        f"read_rtlil {CASES / 'gates_generic.il'}",
        f"techmap -map {cell_map}",
        "rename gates gate",
        f"read_verilog {CASES / 'gates_rtl.v'}",
        "proc",
        "rename gates gold",
        f"read_liberty -ignore_miss_func {paths.kit.liberty_path('typ')}",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts miter",
    ]
    (tmp_path / "gates.ys").write_text("\n".join(script) + "\n")
    done = paths.run([paths.tool("yosys"), "-s", "gates.ys"], tmp_path, "gates.log") if not swap else None
    if swap:
        # an and-or-invert with its pairs crossed computes another function, and the proof says so
        with pytest.raises(PathsError, match="yosys failed"):
            paths.run([paths.tool("yosys"), "-s", "gates.ys"], tmp_path, "gates.log")
    else:
        assert paths.PROVED in done.stdout


def test_chains_v_is_what_its_generator_writes():
    path = Path(__file__).parent / "cases" / "paths" / "chains.py"
    spec = importlib.util.spec_from_file_location("chains", path)
    chains = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(chains)
    assert chains.text() == path.with_suffix(".v").read_text()

import argparse
import math
from pathlib import Path

import pytest

from items import cli, kit, probe, report
from items.probe import Comparison, ProbeError, Row
from items.report import ReportError

SAMPLE = Path(__file__).parent / "cases" / "probe" / "devhelp.txt"


def sample_text():
    return SAMPLE.read_text()


# devhelp section

def test_sample_gives_every_instance_parameter():
    parameters = probe.parse_devhelp(sample_text())
    assert len(parameters) == 257
    names = probe.candidates(parameters)
    assert names[:4] == ["dt", "temp", "_mfactor", "m"]
    assert len(names) == 36
    assert "ids" not in names and "lp_vfb" not in names
    flow, direct, left = probe.sort_out(names)
    assert flow == ["delvto", "factuo", "l", "w"]
    assert set(left) == set(probe.LEFT_OUT)
    assert len(direct) == len(probe.DIRECT)


def test_model_parameters_are_not_taken():
    names = {parameter.name for parameter in probe.parse_devhelp(sample_text())}
    assert "level" not in names and "type" not in names


@pytest.mark.parametrize("line", [
    "16, delvto inout, Threshold voltage shift parameter",
    "17, factuo, sideways, Zero-field mobility pre-factor",
    "x7, factuo, inout, Zero-field mobility pre-factor",
    "17, factuo, inout,",
    "Error: no such parameter",
])
def test_garbled_line_fails(line):
    text = sample_text().replace("17, factuo, inout, Zero-field mobility pre-factor", line)
    with pytest.raises(ProbeError, match="unparsed line"):
        probe.parse_devhelp(text)


def test_missing_section_fails():
    text = sample_text().replace("Instance Parameters", "Instance parameters:")
    with pytest.raises(ProbeError, match="no Instance Parameters section"):
        probe.parse_devhelp(text)


def test_empty_output_fails():
    with pytest.raises(ProbeError, match="no Instance Parameters section"):
        probe.parse_devhelp("")


def test_section_without_header_fails():
    text = sample_text().replace("Instance Parameters\nid#, Name, Dir, Description\n", "Instance Parameters\n")
    with pytest.raises(ProbeError, match="does not start"):
        probe.parse_devhelp(text)


def test_section_cut_short_fails():
    text = sample_text()
    text = text[:text.index("1029, idsatsgatd")] + "1029, idsatsgatd, out, Total drain-side"
    with pytest.raises(ProbeError, match="does not end"):
        probe.parse_devhelp(text)


def test_empty_section_fails():
    text = "Instance Parameters\nid#, Name, Dir, Description\n\n"
    with pytest.raises(ProbeError, match="lists no parameter"):
        probe.parse_devhelp(text)


def test_two_sections_fail():
    text = sample_text()
    with pytest.raises(ProbeError, match="2 Instance Parameters sections"):
        probe.parse_devhelp(text + text)


def test_name_listed_twice_fails():
    text = sample_text().replace("2, w, inout, Design width", "2, l, inout, Design width")
    with pytest.raises(ProbeError, match="more than once"):
        probe.parse_devhelp(text)


def test_candidate_without_step_or_reason_fails():
    names = probe.candidates(probe.parse_devhelp(sample_text())) + ["nokit"]
    with pytest.raises(ProbeError, match="neither steps nor leaves out"):
        probe.sort_out(names)


def test_table_entry_the_model_lacks_fails():
    names = [name for name in probe.candidates(probe.parse_devhelp(sample_text())) if name != "xgw"]
    with pytest.raises(ProbeError, match="xgw, which psp103va does not offer"):
        probe.sort_out(names)


# judging

def flow_row(nmos, pmos=0.02):
    return Row("w", "wrapper dw", 4e-9, "m", {"nmos": nmos, "pmos": pmos})


def comparison(measured, estimate=-0.05):
    return Comparison("pmos", "delvto", "middle", measured, estimate)


@pytest.mark.parametrize("value", [0.00101, -0.00101])
def test_change_just_past_the_floor_passes(value):
    assert probe.judge([flow_row(value)], []) == []


@pytest.mark.parametrize("value", [0.00099, -0.00099, 0.0, math.nan])
def test_change_below_the_floor_fails(value):
    failures = probe.judge([flow_row(value)], [])
    assert len(failures) == 1 and failures[0].startswith("nmos w moves the current")


def test_direct_parameter_without_effect_passes():
    row = Row("sa", "instance", 0.5e-6, "m", {"nmos": 0.0, "pmos": 0.0})
    assert probe.judge([row], []) == []
    assert not probe.moves(0.0)


@pytest.mark.parametrize("ratio", [0.81, 1.19])
def test_ratio_just_inside_the_bound_passes(ratio):
    assert probe.judge([], [comparison(-0.05 * ratio)]) == []


@pytest.mark.parametrize("ratio", [0.79, 1.21, -1.0])
def test_ratio_just_past_the_bound_fails(ratio):
    failures = probe.judge([], [comparison(-0.05 * ratio)])
    assert len(failures) == 1 and "outside 1 ± 0.2" in failures[0]


@pytest.mark.parametrize("measured, estimate", [(math.nan, 0.02), (0.02, 0.0), (0.02, math.nan)])
def test_ratio_that_is_not_a_number_fails(measured, estimate):
    assert len(probe.judge([], [comparison(measured, estimate)])) == 1


# estimates

def test_square_law_fit_is_exact_on_a_square_law():
    gain, threshold = 4e-4, 0.4
    current = lambda gate: gain * (gate - threshold) ** 2
    fitted, fitted_gain = probe.threshold_fit(0.7, current(0.7), 1.0, current(1.0))
    assert fitted == pytest.approx(threshold, rel=1e-12)
    assert fitted_gain == pytest.approx(gain, rel=1e-12)
    estimate = probe.delvto_estimate(threshold, 0.85, 0.01)
    assert estimate == pytest.approx(current(0.85 - 0.01) / current(0.85) - 1, rel=1e-12)


def test_current_that_does_not_grow_fails():
    with pytest.raises(ProbeError, match="does not grow"):
        probe.threshold_fit(0.7, 2e-4, 1.0, 2e-4)


def test_overdrive_smaller_than_the_step_fails():
    with pytest.raises(ProbeError, match="overdrive"):
        probe.delvto_estimate(0.845, 0.85, 0.01)


@pytest.mark.parametrize("value", [0.0, -1e-4, math.nan])
def test_current_that_is_not_positive_fails(value):
    with pytest.raises(ProbeError, match="must be positive"):
        probe.change({"on_base": 1e-4, "on_dvt": value}, "on", "dvt", "base")


def test_step_read_back_short_of_its_value_fails():
    values = {"stepped_dvt": 0.01, "plain_dvt": 0.0, "stepped_direct_sa": 5e-7, "plain_direct_sa": 0.0}
    probe.check_steps("nmos", values, ["delvto"], ["sa"])
    values["stepped_direct_sa"] = 0.0
    with pytest.raises(ProbeError, match="nmos sa: the stepped instance holds 0"):
        probe.check_steps("nmos", values, ["delvto"], ["sa"])


def test_direct_instance_off_the_wrapper_fails():
    probe.parity({"nmos": {"on_base": 1e-4, "on_direct": 1e-4 * (1 + 0.9e-9)}})
    with pytest.raises(ProbeError, match="do not describe the same device"):
        probe.parity({"nmos": {"on_base": 1e-4, "on_direct": 1e-4 * (1 + 1.1e-9)}})


def test_pmos_biases_hang_from_vdd():
    assert probe.bias_voltages("nmos", (0.7, None), 1.2) == (0.7, 1.2)
    gate, drain = probe.bias_voltages("pmos", (0.7, 0.05), 1.2)
    assert gate == pytest.approx(0.5) and drain == pytest.approx(1.15)


# command and report

def arguments(build):
    return argparse.Namespace(build=build, corner="typ", jobs=1)


def test_probe_is_a_command():
    args = cli.parser().parse_args(["probe", "--build", "somewhere"])
    assert args.command == "probe" and args.build == Path("somewhere")


def test_missing_kit_fails_and_leaves_no_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "probe.md").write_text("| stale |\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert probe.main(arguments(tmp_path)) == 1
    assert "items probe failed" in capsys.readouterr().out
    assert not (tmp_path / "probe.md").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit.shutil, "which", lambda name: None)
    assert probe.main(arguments(tmp_path)) == 1


def stage_rows(*names):
    return [{"stage": name, "status": 0, "seconds": 1.0} for name in names]


def probe_run(tmp_path):
    return report.Run("make test", "ci", tmp_path, "typ", "abc1234", False, "2026-12-20", "2", stage_rows("probe"))


def test_report_includes_the_probe_table(tmp_path):
    path = tmp_path / "probe.md"
    path.write_text("# Instance parameters of psp103va\n\nMeasured.\n\n| parameter |\n|---|\n| delvto |\n")
    lines = report.probe_section(probe_run(tmp_path))
    assert lines[0] == "From `items probe` in make test at commit abc1234 on 2026-12-20, 2 cores."
    assert "| delvto |" in lines
    assert not any(line.startswith("# ") for line in lines)


def test_report_fails_without_the_probe_table(tmp_path):
    with pytest.raises(ReportError, match="probe.md is missing"):
        report.probe_section(probe_run(tmp_path))


def test_report_fails_on_a_table_without_rows(tmp_path):
    path = tmp_path / "probe.md"
    path.write_text("# Instance parameters of psp103va\n\nitems probe failed\n")
    with pytest.raises(ReportError, match="holds no table"):
        report.probe_section(probe_run(tmp_path))


# real runs

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return probe.measure(kit.corner("typ"), tmp_path_factory.mktemp("probe"), jobs=2)


@pytest.mark.ngspice
def test_delvto_and_factuo_follow_their_estimates(measured):
    assert [(item.kind, item.effect) for item in measured.compared] == [
        ("nmos", "delvto"), ("nmos", "factuo"), ("pmos", "delvto"), ("pmos", "factuo")]
    for item in measured.compared:
        assert abs(item.ratio - 1) <= probe.BOUND, item
    assert probe.judge(measured.rows, measured.compared) == []


@pytest.mark.ngspice
def test_positive_delvto_lowers_both_currents(measured):
    # a positive delvto raises the threshold magnitude of the pmos as well
    delvto = next(row for row in measured.rows if row.parameter == "delvto")
    assert delvto.changes["nmos"] < -probe.FLOOR
    assert delvto.changes["pmos"] < -probe.FLOOR
    factuo = next(row for row in measured.rows if row.parameter == "factuo")
    assert factuo.changes["nmos"] > probe.FLOOR and factuo.changes["pmos"] > probe.FLOOR


@pytest.mark.ngspice
def test_flow_offsets_all_move_the_current(measured):
    flow = [row for row in measured.rows if row.route.startswith("wrapper")]
    assert [row.parameter for row in flow] == ["delvto", "factuo", "l", "w"]
    assert all(probe.moves(value) for row in flow for value in row.changes.values())


@pytest.mark.ngspice
def test_probe_writes_its_table(tmp_path, capsys):
    assert probe.main(arguments(tmp_path)) == 0
    text = (tmp_path / "probe.md").read_text()
    assert "| delvto | wrapper dvt | +10 mV |" in text and text.rstrip().endswith("Verdict: pass")
    assert "wrote" in capsys.readouterr().out


@pytest.mark.ngspice
def test_ngspice_failure_fails_the_probe(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(probe.DIRECT, "nokit", (1.0, ""))
    assert probe.main(arguments(tmp_path)) == 1
    assert "no such parameter nokit" in capsys.readouterr().out
    assert not (tmp_path / "probe.md").exists()

import json

import numpy as np
import pytest

from items import figures, netlist, report, verdicts
from items.report import ReportError

CELL = "sg13g2_nand2b_2"


def stages_file(tmp_path, text):
    path = tmp_path / "stages.tsv"
    path.write_text(text)
    return path


# stage times

def test_stage_just_over_budget_is_flagged(tmp_path):
    path = stages_file(tmp_path, "stage\tstatus\tseconds\nsample\t0\t660.1\nsignoff\t0\t240.0\n")
    lines = report.stage_section(report.read_stages(path), 2)
    assert "| sample | pass | 660.1 | 660 over budget |" in lines
    assert "| signoff | pass | 240.0 | 240 |" in lines
    assert lines[-1] == f"| all stages | | 900.1 | {report.WHOLE_BUDGET} |"


def test_failed_stage_shows_its_status(tmp_path):
    path = stages_file(tmp_path, "stage\tstatus\tseconds\npaths\t1\t10.0\n")
    assert "| paths | FAIL (1) | 10.0 | 120 |" in report.stage_section(report.read_stages(path), 2)


def test_before_run_is_printed_beside(tmp_path):
    path = stages_file(tmp_path, "stage\tstatus\tseconds\nsample\t0\t600.0\npaths\t0\t40.0\n")
    earlier = tmp_path / "before.tsv"
    earlier.write_text("stage\tstatus\tseconds\nsample\t0\t946.2\nreport\t0\t1.5\n")
    lines = report.stage_section(report.read_stages(path), 2, report.read_stages(earlier), earlier)
    assert f"The before column is the run recorded in {earlier}." in lines
    assert "| sample | pass | 600.0 | 946.2 | 660 |" in lines
    assert "| paths | pass | 40.0 | - | 120 |" in lines
    assert "| report | not run | - | 1.5 | - |" in lines
    assert lines[-1] == f"| all stages | | 640.0 | 947.7 | {report.WHOLE_BUDGET} |"


@pytest.mark.parametrize("text", ["", "stage\tstatus\tseconds\n", "stage\tstatus\tseconds\nsample\tok\t1\n",
                                  "stage\tstatus\tseconds\nsample\t0\n"])
def test_garbled_or_empty_stages_fail(tmp_path, text):
    with pytest.raises(ReportError):
        report.read_stages(stages_file(tmp_path, text))


def test_missing_stages_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        report.read_stages(tmp_path / "stages.tsv")


@pytest.mark.parametrize("replay, over", [(799.9, ""), (800.1, " over budget")])
def test_monte_carlo_stages_share_one_budget(tmp_path, replay, over):
    path = stages_file(tmp_path, f"stage\tstatus\tseconds\nmonte_carlo\t0\t1000.0\nreplay\t0\t{replay}\n")
    lines = report.stage_section(report.read_stages(path), 2)
    assert f"| Monte Carlo stages | | {1000 + replay:.1f} | 1800{over} |" in lines


@pytest.mark.parametrize("slow, over", [(89.9, ""), (90.1, " over budget")])
def test_both_pytest_stages_share_two_minutes(tmp_path, slow, over):
    path = stages_file(tmp_path, f"stage\tstatus\tseconds\npytest\t0\t30.0\npytest_ngspice\t0\t{slow}\n")
    lines = report.stage_section(report.read_stages(path), 2)
    assert f"| pytest stages | | {30 + slow:.1f} | 120{over} |" in lines


# a whole run on disk

SIGMA_SPACE_LOG = """items check sigma-space, ci run: sg13g2_nand2b_2, seed 7, 100000 draws
pass own:sigma_space:ci/pairwise_gradient: worst 0.470 % of 24 items (limit 1 %) at a: b
pass own:sigma_space:ci/pairwise: worst 0.650 % of 24 items (limit 1 %) at a: b
listed miss own:sigma_space:ci/correlation: worst 0.0120 of 36 items (limit 0.01) at a: b
pass own:sigma_space:ci/covariance: worst 7.73e-16 of 4 items (limit 1e-09) at a: b
claim II-D: worst reproduced correlation of the draws off by 0.0120 with all components
claim II-A paper, Table I VFB, W/L 3/2 um: 0.144 at 50 um
"""
LOGS = {
    "compare_direct.log": "worst: sg13g2_nand2b_2 B rise when A_N at 0.2 ns, 0.01 pF: library 1 fJ, direct 1 fJ\n"
                          "36 off-grid points, 0 outside 5% or 0.5 fJ\n",
    "paths.log": "cells of mapped: sg13g2_nand2b_2\nworst path: mapped at 0.12 ns, a > y rise, +1.00 % against a limit of 10 %\n",
    "signoff.log": "PASS  arcs  3 of 3 items passed\nSIGNOFF OPEN items (not signed off): 1 passed; open: liberty\n",
    "methods.log": "pass own:methods:ci/smos/output_rise: median 1.010 over 2 rows\n",
    "replay.log": "replay of the brute sigmas of the ci run\npass own:replay:ci/brute: 0 of 3 rows outside\n",
    "replay_smos.log": "replay of the smos sigmas\npass own:replay:ci/smos: 0 of 3 rows outside\n",
    "replay_bpv.log": "bpv sigma of the ci run\npass own:replay:ci/sensitivity: 0.62 standard errors apart\n",
    "sigma_space.log": SIGMA_SPACE_LOG,
}
KEYS = [["Y", "A_N", "B", "rise", "output_energy"], ["Y", "A_N", "B", "fall", "delay"],
        ["A_N", "", "!B", "fall", "hidden_energy"], ["", "", "A_N&B", "", "leakage"]]
PENDING = """own:corners:slow       not built
own:corners:fast       not built
own:corners:typ_1p50   not built
own:corners:slow_1p35  not built
own:corners:fast_1p65  not built
own:round_trip:ci/pmos_width/observable   expected error 4.04 %
"""


def write_json(path, content):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content))


def whole_run(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "stages").mkdir(parents=True)
    (build / "run.txt").write_text("commit=abc1234\nchanged=\ndate=2026-12-20\ncores=2\n")
    stages_file(build, "stage\tstatus\tseconds\nsample\t0\t400.0\nmonte_carlo\t0\t200.0\n")
    for name, text in LOGS.items():
        (build / "stages" / name).write_text(text)
    (build / "probe.md").write_text("# probe\n\n| parameter | effect |\n|---|---|\n| delvto | yes |\n")
    write_json(build / "typ" / "nominal" / f"{CELL}.json", {
        "cell": CELL, "arcs": [{"timing_type": "combinational"}] * 4, "hidden": [{}] * 2, "leakage": [{}] * 4,
        "slews": [1, 2], "loads": [1, 2, 3], "hidden_peak": None})
    write_json(build / "hist" / "kit_classes.json", {"limit": 0.4, "left_out": [], "classes": {
        "output rise": {"gated": True, "events": [2, 2], "points": 2, "median": 0.15, "table_median": 0.05,
                        "worst": "a point", "worst_error": 0.2},
        "cell rise": {"gated": False, "events": [2, 2], "points": 1, "median": 0.02, "table_median": 0.02,
                      "worst": "a point", "worst_error": 0.04}}})
    (build / "hist" / "kit_points.csv").write_text(
        "class,cell,error\noutput rise,sg13g2_nand2b_2,0.1\noutput rise,sg13g2_nand2b_2,0.2\n"
        "cell rise,sg13g2_nand2b_2,0.02\n")
    for check in ("kit", "direct"):
        verdicts.write(build, "typ", check, {CELL: ("pass", f"{check} figure")})
    signoff_report = tmp_path / "report.json"
    write_json(signoff_report, {"checks": {
        "arcs": {"status": "pass", "items": [{"name": "a", "status": "pass"}]},
        "faults": {"status": "pass", "items": [{"name": entry, "status": "pass"} for entry in (
            "inverted_hidden_when_nand2b", "inverted_hidden_when_ebufn", "doubled_length_nand2b", "wl_unit_smos",
            "pca_transposed_covariance", "pca_transposed_correlation", "bpv_correlations", "round_trip_reuse",
            "paths_wider_doubled")]}}})
    monkeypatch.setattr(report, "SIGNOFF_REPORT", signoff_report)
    write_json(build / "typ" / "monte_carlo" / "brute" / "step_scatter.json", {
        "ceilings": ["100p", "200p"], "chosen": "100p", "draws": 20, "share": 0.1, "seed": 7,
        "cells": {"200p": {CELL: {"rows": 2, "failing": 1, "worst_row": KEYS[1], "worst_scatter": 0.2,
                                  "worst_sigma": 1.0}}}})
    devices = [device.name for device in netlist.read_cell(CELL).devices]
    for method, scale in (("brute", 1.0), ("smos", 1.1), ("bpv", 0.9)):
        rows = [{"key": key, "mean": 1.0, "sigma": scale * 0.01 * (number + 1), "samples": 200,
                 "coefficients": list(np.linspace(-1, 1, 4 * len(devices))),
                 "standard_errors": [0.01] * 4 * len(devices)} for number, key in enumerate(KEYS)]
        write_json(build / "typ" / "fit" / method / f"{CELL}.json", {
            "cell": CELL, "seed": 11 if method == "bpv" else 7, "slew": 0.3294, "load": 0.01, "ceiling": "100p",
            "devices": devices, "rows": rows})
    constants = [{"name": f"{kind}_{parameter}", "injected": 1.0, "recovered": 1.02, "error": 0.02,
                  "expected": 0.04 if (kind, parameter) == ("pmos", "width") else 0.01,
                  "observable": (kind, parameter) != ("pmos", "width"),
                  "passed": (kind, parameter) != ("pmos", "width")}
                 for kind in ("nmos", "pmos") for parameter in ("threshold", "mobility", "length", "width")]
    write_json(build / "typ" / "round_trip" / "ci.json", {"condition": 7.1, "samples": 200, "seed": 11, "rows": 4,
                                                           "limit": 0.1, "constants": constants})
    write_json(build / "typ" / "round_trip" / "ci.plan.json", {"trials": 200, "condition": 7.0})
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    return build, pending


def write(build, pending):
    return report.write(build, "typ", output=build / "report.md", pending_path=pending)


@pytest.fixture
def quick(monkeypatch):
    """Figures that are not drawn, for the tests of what the report reads."""
    def stub(*arguments):
        path = next(argument for argument in arguments if hasattr(argument, "suffix"))
        path.write_bytes(b"png")
        return path

    for name in ("kit_histograms", "method_ratios", "sensitivities", "round_trip"):
        monkeypatch.setattr(figures, name, stub)


def test_the_whole_report_in_its_order(tmp_path, monkeypatch):
    build, pending = whole_run(tmp_path, monkeypatch)
    text = write(build, pending).read_text()
    titles = [line[3:] for line in text.splitlines() if line.startswith("## ")]
    assert titles == list(report.SECTIONS)
    assert "make test at commit abc1234 on 2026-12-20, 2 cores" in text
    for name in ("kit", "methods", f"sensitivity_{CELL}", "round_trip"):
        path = build / f"report_{name}.png"
        assert path.is_file() and path.stat().st_size < figures.MOST_BYTES
        assert f"![" in text and f"]({path.name})" in text
    assert "| leakage when A_N&B | 1 | 0.04 | 0.044 | 0.036 |" in text


def test_a_pending_part_is_printed_as_pending_and_not_as_a_pass(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    text = write(build, pending).read_text()
    width = next(line for line in text.splitlines() if line.startswith("| pmos_width |"))
    assert "pending (own:round_trip:ci/pmos_width/observable), not observable, not gated" in width
    assert "pass" not in width
    assert "| slow | mos_ss | 1.08 | 125 | pending (own:corners:slow) |" in text
    # 2 % measured against 1 % expected is within three expected errors, 2 % against 0.5 % is not
    assert "| nmos_threshold | 1 | 1.02 | +2.00 % | 1.00 % | 3.00 % | pass |" in text
    # the same constant off the list is a failure, and is printed as one
    pending.write_text(PENDING.replace("own:round_trip:ci/pmos_width/observable", "own:other:x"))
    width = next(line for line in write(build, pending).read_text().splitlines() if line.startswith("| pmos_width"))
    assert "FAIL (not observable, and not on the list)" in width


def test_a_constant_past_three_expected_errors_is_marked(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    path = build / "typ" / "round_trip" / "ci.json"
    content = json.loads(path.read_text())
    content["constants"][0]["expected"] = 0.005
    path.write_text(json.dumps(content))
    assert "| nmos_threshold | 1 | 1.02 | +2.00 % | 0.50 % | 1.50 % | pass, 4.0 expected errors off |" in \
        write(build, pending).read_text()


def test_a_corner_neither_built_nor_listed_fails(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    pending.write_text(PENDING.replace("own:corners:fast ", "own:other:fast "))
    with pytest.raises(ReportError, match="corner fast is neither built nor on signoff/pending"):
        write(build, pending)


@pytest.mark.parametrize("missing, message", [
    ("run.txt", "run.txt is missing"),
    ("stages.tsv", "stages.tsv is missing"),
    ("typ/nominal", "no measurement files"),
    ("hist/kit_classes.json", "kit_classes.json is missing"),
    ("hist/kit_points.csv", "kit_points.csv is missing"),
    ("typ/verdicts/direct.json", "direct.json is missing"),
    ("stages/compare_direct.log", "compare_direct.log is missing"),
    ("stages/paths.log", "paths.log is missing"),
    ("stages/signoff.log", "signoff.log is missing"),
    ("probe.md", "probe.md is missing"),
    ("typ/fit/bpv", "no bpv fits"),
    ("typ/monte_carlo/brute/step_scatter.json", "step_scatter.json is missing"),
    ("stages/methods.log", "methods.log is missing"),
    ("stages/replay_bpv.log", "replay_bpv.log is missing"),
    ("stages/sigma_space.log", "sigma_space.log is missing"),
    ("typ/round_trip/ci.json", "ci.json is missing"),
    ("typ/round_trip/ci.plan.json", "ci.plan.json is missing"),
])
def test_a_missing_section_input_fails(tmp_path, monkeypatch, quick, missing, message):
    import shutil

    build, pending = whole_run(tmp_path, monkeypatch)
    target = build / missing
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    with pytest.raises(ReportError, match=message):
        write(build, pending)


def test_kit_points_that_disagree_with_the_class_table_fail(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    path = build / "hist" / "kit_points.csv"
    path.write_text(path.read_text() + "cell rise,sg13g2_nand2b_2,0.03\n")
    with pytest.raises(ReportError, match="holds 2 points of cell rise and kit_classes.json 1"):
        write(build, pending)


def test_a_verdict_of_no_cell_fails(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    verdicts.write(build, "typ", "kit", {})
    with pytest.raises(ReportError, match="the kit verdict judges no cell"):
        write(build, pending)
    path = build / "typ" / "verdicts" / "kit.json"
    path.write_text(path.read_text().replace('"typ"', '"slow"'))
    with pytest.raises(ReportError, match="not kit at typ"):
        write(build, pending)


def test_a_missing_signoff_report_fails(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    report.SIGNOFF_REPORT.unlink()
    with pytest.raises(ReportError, match="report.json is missing"):
        write(build, pending)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("claim II-A", "claim"), "lacks the figures of claim II-A"),
    (lambda text: text.replace("ci/covariance", "ci/other"), "lacks the figures of covariance"),
    (lambda text: "items check sigma-space failed: no device positions\n", "lacks the figures of pairwise_gradient"),
])
def test_a_sigma_space_log_lacking_a_figure_fails(tmp_path, monkeypatch, quick, change, message):
    build, pending = whole_run(tmp_path, monkeypatch)
    log = build / "stages" / "sigma_space.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(ReportError, match=message):
        write(build, pending)


def test_a_fault_without_a_verdict_fails(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    content = json.loads(report.SIGNOFF_REPORT.read_text())
    content["checks"]["faults"]["items"].pop()
    report.SIGNOFF_REPORT.write_text(json.dumps(content))
    with pytest.raises(ReportError, match="no verdict for the fault paths_wider_doubled"):
        write(build, pending)


def test_fits_of_other_cells_fail(tmp_path, monkeypatch, quick):
    build, pending = whole_run(tmp_path, monkeypatch)
    (build / "typ" / "fit" / "smos" / f"{CELL}.json").rename(build / "typ" / "fit" / "smos" / "other.json")
    with pytest.raises(ReportError, match="the smos fits hold"):
        write(build, pending)


# figures

def test_a_figure_past_its_size_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "MOST_BYTES", 1000)
    with pytest.raises(figures.FigureError, match="past the 1000"):
        figures.round_trip([("nmos_threshold", 1.01, 0.01, True)], 0.1, 3, tmp_path / "a.png", "run")


@pytest.mark.parametrize("draw", [
    lambda path: figures.kit_histograms([], path, "run"),
    lambda path: figures.method_ratios([], 0.2, path, "run"),
    lambda path: figures.round_trip([], 0.1, 3, path, "run"),
    lambda path: figures.sensitivities("demo", ["a"], ["p", "q"], [[1.0]], path, "run"),
])
def test_a_figure_without_data_fails(tmp_path, draw):
    with pytest.raises(figures.FigureError):
        draw(tmp_path / "a.png")


def test_sensitivity_figure_of_the_largest_cell_stays_small(tmp_path):
    generator = np.random.default_rng(1)
    events = [f"event {number}" for number in range(160)]
    parameters = [f"M{number} threshold" for number in range(48)]
    path = figures.sensitivities("big", events, parameters, generator.standard_normal((160, 48)), tmp_path / "a.png",
                                 "make proof at commit abc1234 on 2026-12-20, 6 cores")
    assert path.stat().st_size < figures.MOST_BYTES

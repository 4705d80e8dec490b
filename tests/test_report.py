import json

import pytest

from items import report
from items.report import ReportError


def stages_file(tmp_path, text):
    path = tmp_path / "stages.tsv"
    path.write_text(text)
    return path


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


def test_garbled_before_run_fails(tmp_path):
    with pytest.raises(ReportError):
        report.build(tmp_path, before=stages_file(tmp_path, "stage\tstatus\tseconds\nsample\t0\n"))


@pytest.mark.parametrize("text", ["", "stage\tstatus\tseconds\n", "stage\tstatus\tseconds\nsample\tok\t1\n",
                                  "stage\tstatus\tseconds\nsample\t0\n"])
def test_garbled_or_empty_stages_fail(tmp_path, text):
    with pytest.raises(ReportError):
        report.read_stages(stages_file(tmp_path, text))


def test_missing_stages_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        report.read_stages(tmp_path / "stages.tsv")


def nominal(folder, cell, peak):
    folder.mkdir(parents=True, exist_ok=True)
    data = {"cell": cell, "arcs": [{}], "hidden": [{}] if peak else [], "slews": [1, 2], "loads": [1],
            "hidden_peak": peak}
    (folder / f"{cell}.json").write_text(json.dumps(data))


def test_cell_section_prints_the_hidden_peak(tmp_path):
    nominal(tmp_path, "sg13g2_mux2_1", {"volts": 0.0512, "pin": "S", "edge": "rise", "when": "A0&A1",
                                         "slew": 0.0186, "load": 0.001})
    nominal(tmp_path, "sg13g2_buf_8", None)
    lines = report.cell_section(tmp_path)
    assert "| sg13g2_mux2_1 | 1 | 1 | 2 | 1 | 51.2 mV (S rise when A0&A1, 0.0186 ns) |" in lines
    assert "| sg13g2_buf_8 | 1 | 0 | 2 | 1 | - |" in lines
    assert any(line.startswith("sg13g2_buf_8 has no hidden-power group") for line in lines)


def test_cell_section_without_files_fails(tmp_path):
    with pytest.raises(ReportError, match="no measurement files"):
        report.cell_section(tmp_path)


def test_log_section_without_summary_fails(tmp_path):
    log = tmp_path / "paths.log"
    log.write_text("mapped nothing\n")
    with pytest.raises(ReportError, match="no paths summary"):
        report.log_section(log, r"^worst path", "paths")
    with pytest.raises(ReportError, match="missing"):
        report.log_section(tmp_path / "absent.log", r"^worst path", "paths")


def monte_carlo_files(build):
    folder = build / "typ" / "monte_carlo" / "brute"
    folder.mkdir(parents=True)
    (folder / "step_scatter.json").write_text(json.dumps({
        "ceilings": ["100p", "200p"], "chosen": "100p", "draws": 20, "share": 0.1, "seed": 7, "passed": {"200p": False},
        "cells": {"200p": {"demo": {"rows": 2, "failing": 1, "worst_row": ["Y", "A", "B", "fall", "delay"],
                                    "worst_scatter": 0.2, "worst_sigma": 1.0}}}}))
    fits = build / "typ" / "fit" / "brute"
    fits.mkdir(parents=True)
    (fits / "demo.json").write_text(json.dumps({"cell": "demo", "seed": 7, "run": "ci", "rows": [
        {"key": ["Y", "A", "B", "fall", "delay"], "sigma": 0.003, "samples": 200},
        {"key": ["Y", "A", "B", "rise", "delay"], "sigma": 0.001, "samples": 200},
        {"key": ["Y", "A", "B", "rise", "delay"], "sigma": 0.002, "samples": 200}]}))


STAGES = [{"stage": "monte_carlo", "status": 0, "seconds": 1.0}]


def test_monte_carlo_section(tmp_path):
    monte_carlo_files(tmp_path)
    lines = report.monte_carlo_section(tmp_path, "typ", STAGES)
    assert "| 200p | demo | 1 of 2 | A->Y fall delay when B | 20.0% |" in lines
    assert "Monte Carlo step ceiling: 100p." in lines
    assert "| demo | delay | 3 | 0.002 | 0.003 | 200 | 7 | ci |" in lines


def test_monte_carlo_section_without_its_files_fails(tmp_path):
    with pytest.raises(ReportError, match="step_scatter.json is missing"):
        report.monte_carlo_section(tmp_path, "typ", STAGES)
    monte_carlo_files(tmp_path)
    for path in (tmp_path / "typ" / "fit" / "brute").glob("*.json"):
        path.unlink()
    with pytest.raises(ReportError, match="no brute fits"):
        report.monte_carlo_section(tmp_path, "typ", STAGES)


def test_monte_carlo_section_of_a_run_without_the_stage_says_so(tmp_path):
    lines = report.monte_carlo_section(tmp_path, "typ", [{"stage": "sample", "status": 0, "seconds": 1.0}])
    assert lines == ["The monte_carlo stage did not run in this `make test`, so there are no Monte Carlo figures."]


@pytest.mark.parametrize("replay, over", [(799.9, ""), (800.1, " over budget")])
def test_monte_carlo_stages_share_one_budget(tmp_path, replay, over):
    path = stages_file(tmp_path, f"stage\tstatus\tseconds\nmonte_carlo\t0\t1000.0\nreplay\t0\t{replay}\n")
    lines = report.stage_section(report.read_stages(path), 2)
    assert f"| Monte Carlo stages | | {1000 + replay:.1f} | 1800{over} |" in lines


def proof_files(build):
    monte_carlo_files(build)
    for path in (build / "typ" / "fit" / "brute").glob("*.json"):
        content = json.loads(path.read_text())
        content.update(slew=0.3294, load=0.05, ceiling="100p")
        for row in content["rows"]:
            row["mean"] = 0.4
        path.write_text(json.dumps(content))


def bpv_logs(stages):
    (stages / "round_trip_plan.log").write_text("round-trip plan of the proof run\n  nmos_threshold: expected error "
                                                "0.47 %\n")
    (stages / "round_trip.log").write_text("round trip of the proof run\npass own:round_trip:proof/nmos_threshold: "
                                           "injected 4.55\n")
    (stages / "replay_bpv.log").write_text("bpv sigma of the proof run\npass own:replay:proof/sensitivity: ok\n")


def test_proof_report(tmp_path):
    proof_files(tmp_path)
    stages_file(tmp_path, "stage\tstatus\tseconds\nmonte_carlo\t0\t600.0\nreplay\t0\t60.5\n")
    (tmp_path / "stages").mkdir()
    (tmp_path / "stages" / "replay.log").write_text("replay of the brute sigmas: 3 rows\npass own:replay:proof/brute: 0 of 3\n")
    (tmp_path / "stages" / "replay_smos.log").write_text("pass own:replay:proof/smos: 0 of 3\n")
    (tmp_path / "stages" / "methods.log").write_text("pass own:methods:proof/smos/output_rise: median 1.010\n")
    bpv_logs(tmp_path / "stages")
    (tmp_path / "run.txt").write_text("commit=abc1234\nchanged=\ndate=2026-12-20\ncores=8\n")
    text = report.proof(tmp_path)
    assert "Run of `make proof` at commit abc1234 on 2026-12-20, on 8 cores, 660.5 s in all." in text
    assert "| A->Y | B | fall | delay | 0.4 | 0.003 | - | - |" in text
    assert "pass own:round_trip:proof/nmos_threshold: injected 4.55" in text
    assert "pass own:replay:proof/brute: 0 of 3" in text
    assert "pass own:methods:proof/smos/output_rise: median 1.010" in text


def test_proof_report_without_its_inputs_fails(tmp_path):
    stages_file(tmp_path, "stage\tstatus\tseconds\nmonte_carlo\t0\t600.0\n")
    with pytest.raises(ReportError):
        report.proof(tmp_path)
    proof_files(tmp_path)
    with pytest.raises(ReportError, match="replay.log is missing"):
        report.proof(tmp_path)
    (tmp_path / "stages").mkdir()
    (tmp_path / "stages" / "replay.log").write_text("replay of the brute sigmas: 3 rows\n")
    with pytest.raises(ReportError, match="replay_smos.log is missing"):
        report.proof(tmp_path)
    (tmp_path / "stages" / "replay_smos.log").write_text("pass own:replay:proof/smos: 0 of 3\n")
    (tmp_path / "stages" / "methods.log").write_text("pass own:methods:proof/smos/output_rise: median 1.010\n")
    with pytest.raises(ReportError, match="round_trip_plan.log is missing"):
        report.proof(tmp_path)
    bpv_logs(tmp_path / "stages")
    (tmp_path / "stages" / "round_trip.log").write_text("items check round-trip failed: the plan is missing\n")
    with pytest.raises(ReportError, match="round_trip.log holds no round trip summary"):
        report.proof(tmp_path)
    bpv_logs(tmp_path / "stages")
    with pytest.raises(ReportError, match="run.txt is missing"):
        report.proof(tmp_path)
    (tmp_path / "run.txt").write_text("commit=abc1234\ndate=2026-12-20\n")
    with pytest.raises(ReportError, match="lacks changed, cores"):
        report.proof(tmp_path)


def test_monte_carlo_stages_without_a_before_run_of_them(tmp_path):
    path = stages_file(tmp_path, "stage\tstatus\tseconds\nmonte_carlo\t0\t100.0\nreplay\t0\t50.0\n")
    (tmp_path / "before").mkdir()
    earlier = stages_file(tmp_path / "before", "stage\tstatus\tseconds\nsample\t0\t400.0\n")
    lines = report.stage_section(report.read_stages(path), 2, report.read_stages(earlier), earlier)
    assert "| Monte Carlo stages | | 150.0 | - | 1800 |" in lines


SIGMA_SPACE_LOG = """items check sigma-space, ci run: sg13g2_nand2b_2, seed 7, 100000 draws
pass own:sigma_space:ci/pairwise_gradient: worst 0.470 % of 24 items (limit 1 %) at a: b
pass own:sigma_space:ci/pairwise: worst 0.650 % of 24 items (limit 1 %) at a: b
listed miss own:sigma_space:ci/correlation: worst 0.0120 of 36 items (limit 0.01) at a: b
pass own:sigma_space:ci/covariance: worst 7.73e-16 of 4 items (limit 1e-09) at a: b
claim II-D: worst reproduced correlation of the draws off by 0.0120 with all components
claim II-A paper, Table I VFB, W/L 3/2 um: 0.144 at 50 um
"""
SIGMA_SPACE_STAGES = [{"stage": "sigma_space", "status": 0, "seconds": 2.0}]


def test_sigma_space_section(tmp_path):
    log = tmp_path / "sigma_space.log"
    log.write_text("progress\n" + SIGMA_SPACE_LOG)
    lines = report.sigma_space_section(log, SIGMA_SPACE_STAGES)
    assert lines[0] == "```" and "progress" not in lines
    assert "listed miss own:sigma_space:ci/correlation: worst 0.0120 of 36 items (limit 0.01) at a: b" in lines


@pytest.mark.parametrize("dropped, named", [("ci/covariance", "covariance"), ("ci/pairwise:", "pairwise"),
                                            ("claim II-A", "claim II-A"), ("claim II-D", "claim II-D")])
def test_sigma_space_section_lacking_a_figure_fails(tmp_path, dropped, named):
    log = tmp_path / "sigma_space.log"
    log.write_text("".join(line + "\n" for line in SIGMA_SPACE_LOG.splitlines() if dropped not in line))
    with pytest.raises(ReportError, match=f"lacks the figures of {named}$"):
        report.sigma_space_section(log, SIGMA_SPACE_STAGES)


def test_sigma_space_section_of_a_failed_check_fails(tmp_path):
    log = tmp_path / "sigma_space.log"
    log.write_text("items check sigma-space failed: no device positions\n")
    with pytest.raises(ReportError, match="lacks the figures of pairwise_gradient, pairwise, correlation"):
        report.sigma_space_section(log, SIGMA_SPACE_STAGES)
    with pytest.raises(ReportError, match="missing"):
        report.sigma_space_section(tmp_path / "absent.log", SIGMA_SPACE_STAGES)


def test_sigma_space_section_of_a_run_without_the_stage_says_so(tmp_path):
    lines = report.sigma_space_section(tmp_path / "absent.log", [{"stage": "sample", "status": 0, "seconds": 1.0}])
    assert lines == ["The sigma_space stage did not run in this `make test`, so there are no sigma-space figures."]


@pytest.mark.parametrize("slow, over", [(89.9, ""), (90.1, " over budget")])
def test_both_pytest_stages_share_two_minutes(tmp_path, slow, over):
    path = stages_file(tmp_path, f"stage\tstatus\tseconds\npytest\t0\t30.0\npytest_ngspice\t0\t{slow}\n")
    lines = report.stage_section(report.read_stages(path), 2)
    assert f"| pytest stages | | {30 + slow:.1f} | 120{over} |" in lines

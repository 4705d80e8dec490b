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

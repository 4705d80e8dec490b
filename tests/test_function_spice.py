import pytest

from items import characterise, logic, runner

from test_logic import CELLS, hand, hand_events

pytestmark = pytest.mark.ngspice


@pytest.mark.parametrize("cell", CELLS)
def test_simulated_truth_table_and_events_match_hand_table(tmp_path, cell):
    work = characterise.Characterisation(cell, "typ", tmp_path)
    function, leakage = runner.run_jobs([work.dc_job("function"), work.dc_job("leakage")], jobs_n=1, build=tmp_path)
    work.set_dc(function, leakage)
    case = hand(cell)
    assert work.inputs == case["inputs"]
    width = len(case["inputs"])
    for row in case["truth"]:
        vector = dict(zip(case["inputs"], row[:width]))
        for output, value in zip(case["outputs"], row[width:]):
            assert work.table.value(output, vector) == value, (output, logic.term(vector))
    found = sorted((event.pin, event.when, event.kind, event.sense) for event in work.events)
    assert found == sorted((pin, when, kind, sense) for pin, _, when, kind, _, sense, _ in hand_events(case))

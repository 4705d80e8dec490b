import pytest

from items import sample
from items.sample import RunError

GOOD = '[ci]\ncells = ["sg13g2_nand2b_2", "sg13g2_ebufn_2"]\ncorner = "typ"\nsamples = 200\nseed = 7\n'


def run_of(tmp_path, text):
    path = tmp_path / "monte_carlo.toml"
    path.write_text(text)
    return sample.monte_carlo_run("ci", path)


def test_ci_sample_holds_hidden_non_unate_and_three_state_cells():
    run = sample.monte_carlo_run("ci")
    assert run.cells == ("sg13g2_nand2b_2", "sg13g2_xnor2_1", "sg13g2_ebufn_2")
    assert (run.corner, run.samples, run.seed) == ("typ", 200, 7)


def test_proof_run_is_the_specification_s():
    run = sample.monte_carlo_run("proof")
    assert len(run.cells) == 6 and "sg13g2_mux2_1" in run.cells
    assert (run.corner, run.samples, run.seed) == ("typ", 200, 7)


@pytest.mark.parametrize("old, new", [("samples = 200", "samples = 2"), ("seed = 7", "seed = 0")])
def test_smallest_counts_pass(tmp_path, old, new):
    assert run_of(tmp_path, GOOD.replace(old, new)).cells == ("sg13g2_nand2b_2", "sg13g2_ebufn_2")


@pytest.mark.parametrize("old, new, message", [
    ("samples = 200", "samples = 1", "samples = 1 is not"),
    ("samples = 200", "samples = 200.0", "samples = 200.0 is not"),
    ("samples = 200", "samples = true", "samples = True is not"),
    ("seed = 7", "seed = -1", "seed = -1 is not"),
    ("seed = 7\n", "", r"missing \['seed'\]"),
    ("seed = 7\n", "seed = 7\nn = 3\n", r"extra \['n'\]"),
    ('"sg13g2_ebufn_2"', '"sg13g2_nand2b_2"', "named twice"),
    ('"sg13g2_ebufn_2"', '"sg13g2_nothing_1"', "no deck template for sg13g2_nothing_1"),
    ('cells = ["sg13g2_nand2b_2", "sg13g2_ebufn_2"]', "cells = []", "not a list of cell names"),
    ('cells = ["sg13g2_nand2b_2", "sg13g2_ebufn_2"]', 'cells = "sg13g2_nand2b_2"', "not a list of cell names"),
    ('corner = "typ"', 'corner = "nokit"', "unknown corner"),
    ("[ci]", "[proof]", r"\[ci\] is missing"),
    ("[ci]", "[ci", "can't read"),
])
def test_garbled_run_fails(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(RunError, match=message):
        run_of(tmp_path, GOOD.replace(old, new))


def test_missing_file_and_unknown_run_fail(tmp_path):
    with pytest.raises(RunError, match="can't read"):
        sample.monte_carlo_run("ci", tmp_path / "none.toml")
    with pytest.raises(RunError, match="no Monte Carlo run 'release'"):
        sample.monte_carlo_run("release")
    with pytest.raises(RunError, match="can't read limits"):
        sample.monte_carlo_run("proof", limits=tmp_path / "none.toml")

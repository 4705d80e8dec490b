import itertools
import re
import tomllib
from pathlib import Path

import pytest

from items import logic
from items.logic import LogicError, TruthTable

CASES = Path(__file__).parent / "cases" / "events"
CELLS = ["sg13g2_nand2b_2", "sg13g2_xnor2_1", "sg13g2_buf_8", "sg13g2_mux2_1", "sg13g2_a221oi_1", "sg13g2_ebufn_2"]
VDD = 1.2
STEP = 1e-3


def evaluate(expression, vector):
    words = {"!": "not", "&": "and", "|": "or", "(": "(", ")": ")", "0": "False", "1": "True"}
    text = []
    for token in re.findall(r"[A-Za-z_]\w*|\S", expression):
        if token in vector:
            text.append(str(bool(vector[token])))
        elif token in words:
            text.append(words[token])
        else:
            raise ValueError(f"unexpected token {token!r} in {expression!r}")
    return int(eval(" ".join(text), {"__builtins__": {}}))


def hand(cell):
    with open(CASES / f"{cell}.toml", "rb") as handle:
        return tomllib.load(handle)


def table_of(case):
    table = TruthTable(case["inputs"], case["outputs"])
    for row in case["truth"]:
        width = len(case["inputs"])
        table.add(dict(zip(case["inputs"], row[:width])), dict(zip(case["outputs"], row[width:])))
    return table


def released_table(enable, active):
    """Y follows A while enable equals active, otherwise Y is released."""
    table = TruthTable(["A", enable], ["Y"])
    for vector in logic.vectors(["A", enable]):
        table.add(vector, {"Y": vector["A"] if vector[enable] == active else "Z"})
    return table


# events of the three proof cells

@pytest.mark.parametrize("cell", CELLS)
def test_hand_table_is_complete(cell):
    table_of(hand(cell)).check()


@pytest.mark.parametrize("cell", CELLS)
def test_function_matches_hand_table(cell):
    case = hand(cell)
    table = table_of(case)
    for output in case["outputs"]:
        found = table.function(output)
        released = case.get("three_state", {}).get(output, "")
        for vector in logic.vectors(case["inputs"]):
            if released and evaluate(released, vector):
                continue
            assert evaluate(found, vector) == evaluate(case["function"][output], vector), (output, found, vector)
        assert table.three_state(output) == released


def side_of(when):
    return {word.lstrip("!"): 0 if word.startswith("!") else 1 for word in when.split("&") if word}


def hand_events(case):
    """Events of a hand table, written either one [[event]] each or as when lists per sense and pin."""
    expected = [(event["pin"], event["side"], event["when"], event["kind"], event.get("output", ""),
                 event.get("sense", ""), event.get("level")) for event in case.get("event", [])]
    (output,) = case["outputs"]
    for sense in ("positive_unate", "negative_unate"):
        for pin, whens in case.get(sense, {}).items():
            expected += [(pin, side_of(when), when, "output", output, sense, None) for when in whens]
    for pin, whens in case.get("hidden", {}).items():
        expected += [(pin, side_of(when), when, "hidden", "", "", None) for when in whens]
    return expected


def test_side_of_reads_a_when():
    assert side_of("A1&!B2&C1") == {"A1": 1, "B2": 0, "C1": 1}
    assert side_of("") == {}


@pytest.mark.parametrize("cell, output, hidden, three_state", [
    ("sg13g2_mux2_1", 6, 6, 0), ("sg13g2_a221oi_1", 21, 59, 0), ("sg13g2_nand2b_2", 2, 2, 0),
    ("sg13g2_ebufn_2", 1, 1, 2),
])
def test_hand_tables_hold_the_pairs_of_the_specification(cell, output, hidden, three_state):
    # 12 hidden events (edges) on sg13g2_mux2_1 and 118 on sg13g2_a221oi_1, each pair giving a rise and a fall;
    # sg13g2_ebufn_2 has 8 events, 4 of them enable and disable edges
    kinds = [item[3] for item in hand_events(hand(cell))]
    assert (kinds.count("output"), kinds.count("hidden"), kinds.count("three_state")) == (output, hidden, three_state)


@pytest.mark.parametrize("cell", CELLS)
def test_events_match_hand_table(cell):
    case = hand(cell)
    found = logic.events(table_of(case))
    expected = hand_events(case)
    got = [(event.pin, event.side_state, event.when, event.kind, event.output, event.sense, event.level)
           for event in found]
    key = lambda item: (item[0], sorted(item[1].items()), item[4])
    assert sorted(got, key=key) == sorted(expected, key=key)


def test_events_keep_input_order_in_side_state():
    table = TruthTable(["A", "B", "C"], ["Y"])
    for vector in logic.vectors(["A", "B", "C"]):
        table.add(vector, {"Y": vector["A"] & vector["B"] & vector["C"]})
    event = [event for event in logic.events(table) if event.pin == "B" and event.kind == "output"][0]
    assert event.side == (("A", 1), ("C", 1))
    assert event.when == "A&C"
    assert event.key == "B_A1_C1"


def test_single_input_event_has_empty_when():
    event = logic.events(table_of(hand("sg13g2_buf_8")))[0]
    assert event.when == ""
    assert event.key == "A_none"


# three-state outputs

def test_released_output_gives_three_state_condition():
    table = released_table("TE_B", 0)
    table.check()
    assert table.three_state("Y") == "TE_B"
    # released rows are don't-cares of the function
    assert table.function("Y") == "A"


def test_released_rows_alone_do_not_make_a_constant():
    table = TruthTable(["A", "EN"], ["Y"])
    for vector in logic.vectors(["A", "EN"]):
        table.add(vector, {"Y": 1 if vector["EN"] else "Z"})
    assert table.function("Y") == "1"
    assert table.three_state("Y") == "!EN"


def three_state_events(table):
    return sorted((event.pin, event.when, event.kind, event.sense, event.level) for event in logic.events(table))


def test_low_enable_gives_negative_enable_events_at_both_levels():
    assert three_state_events(released_table("TE_B", 0)) == [
        ("A", "!TE_B", "output", "positive_unate", None),
        ("A", "TE_B", "hidden", "", None),
        ("TE_B", "!A", "three_state", "negative_unate", 0),
        ("TE_B", "A", "three_state", "negative_unate", 1),
    ]


def test_high_enable_gives_positive_enable_events():
    assert three_state_events(released_table("EN", 1)) == [
        ("A", "!EN", "hidden", "", None),
        ("A", "EN", "output", "positive_unate", None),
        ("EN", "!A", "three_state", "positive_unate", 0),
        ("EN", "A", "three_state", "positive_unate", 1),
    ]


# levels

@pytest.mark.parametrize("voltage, expected", [
    (0.9 * VDD, 1),
    (0.9 * VDD + STEP, 1),
    (VDD, 1),
    (0.1 * VDD, 0),
    (0.1 * VDD - STEP, 0),
    (0.0, 0),
    (0.4 * VDD, "Z"),
    (0.4 * VDD + STEP, "Z"),
    (0.6 * VDD, "Z"),
    (0.6 * VDD - STEP, "Z"),
])
def test_level_inside_bands(voltage, expected):
    assert logic.level(voltage, VDD) == expected


@pytest.mark.parametrize("voltage", [
    0.9 * VDD - STEP,
    0.1 * VDD + STEP,
    0.4 * VDD - STEP,
    0.6 * VDD + STEP,
    0.25 * VDD,
    0.75 * VDD,
])
def test_level_between_bands_raises(voltage):
    with pytest.raises(LogicError, match="neither a rail nor released"):
        logic.level(voltage, VDD)


# truth table checks

def full_nand():
    table = TruthTable(["A", "B"], ["Y"])
    for vector in logic.vectors(["A", "B"]):
        table.add(vector, {"Y": 1 - (vector["A"] & vector["B"])})
    return table


def test_check_accepts_full_table():
    full_nand().check()


def test_check_fails_missing_vector():
    table = full_nand()
    table.rows.pop()
    with pytest.raises(LogicError, match="exactly once"):
        table.check()


def test_check_fails_repeated_vector():
    table = full_nand()
    table.add({"A": 0, "B": 0}, {"Y": 1})
    with pytest.raises(LogicError, match="exactly once"):
        table.check()


def test_check_fails_repeat_in_place_of_missing():
    table = full_nand()
    table.rows[-1] = table.rows[0]
    with pytest.raises(LogicError, match="exactly once"):
        table.check()


def test_value_without_row_raises():
    table = full_nand()
    table.rows.pop()
    with pytest.raises(LogicError, match="no row"):
        table.value("Y", {"A": 1, "B": 1})


# minimal sum of products

def test_minimal_sum_is_equivalent_for_every_three_input_function():
    pins = ["A", "B", "C"]
    vectors = list(logic.vectors(pins))
    for mask in range(2 ** len(vectors)):
        ones = [vector for number, vector in enumerate(vectors) if mask >> number & 1]
        found = logic.minimal_sum(pins, ones)
        for number, vector in enumerate(vectors):
            assert evaluate(found, vector) == (mask >> number & 1), (mask, found, vector)


@pytest.mark.parametrize("rule, products", [
    (lambda a, b, c: a | b | c, {"A", "B", "C"}),
    (lambda a, b, c: a & b | a & c | b & c, {"A&B", "A&C", "B&C"}),
    (lambda a, b, c: a & (1 - b) | c, {"A&!B", "C"}),
])
def test_minimal_sum_has_fewest_products(rule, products):
    pins = ["A", "B", "C"]
    ones = [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=3) if rule(*bits)]
    found = logic.minimal_sum(pins, ones)
    assert {product.strip("()") for product in found.split("|")} == products


def test_minimal_sum_constants():
    pins = ["A", "B"]
    assert logic.minimal_sum(pins, []) == "0"
    assert logic.minimal_sum(pins, list(logic.vectors(pins))) == "1"

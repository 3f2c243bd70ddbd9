import math

import numpy
import pytest

from oswirepath.cells.arcs import (
    ArcError,
    ArcState,
    arc_states,
    default_sense,
    parse_function,
    parse_when,
    pin_groups,
    sense_in_state,
    worst_of,
)

NAND2 = "(!A) + (!B)"
XOR = "(A * !B) + (!A * B)"
MAJORITY = "(A * B) + (A * C) + (B * C)"
INVERTED_MAJORITY = "!((A * B) + (A * C) + (B * C))"
AOI22 = "!((A1 * A2) + (B1 * B2))"

# kit functions of the R flavour, TT corner
KIT = {
    "INVx1_ASAP7_75t_R": {"Y": "!A"},
    "NAND2xp33_ASAP7_75t_R": {"Y": "(!A) + (!B)"},
    "AOI22xp33_ASAP7_75t_R": {"Y": "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"},
    "MAJIxp5_ASAP7_75t_R": {"Y": "(!A * !B) + (!A * !C) + (!B * !C)"},
    "XOR2xp5_ASAP7_75t_R": {"Y": "(A * !B) + (!A * B)"},
    "FAx1_ASAP7_75t_R": {
        "CON": "(!A * !B) + (!A * !CI) + (!B * !CI)",
        "SN": "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)",
    },
    "BUFx8_ASAP7_75t_R": {"Y": "A"},
}
KIT_COUNTS = {
    "INVx1_ASAP7_75t_R": 1,
    "NAND2xp33_ASAP7_75t_R": 2,
    "AOI22xp33_ASAP7_75t_R": 12,
    "MAJIxp5_ASAP7_75t_R": 6,
    "XOR2xp5_ASAP7_75t_R": 4,
    "FAx1_ASAP7_75t_R": 18,
    "BUFx8_ASAP7_75t_R": 1,
}


def test_nand2_states():
    first, second = arc_states(NAND2, "Y")
    assert (first.pin, first.side, first.sense) == ("A", (("B", 1),), "negative_unate")
    assert (second.pin, second.side, second.sense) == ("B", (("A", 1),), "negative_unate")
    assert (first.when, first.sdf_cond) == ("B", "B")
    assert (second.when, second.sdf_cond) == ("A", "A")


def test_xor_sense_follows_side_level():
    states = arc_states(XOR, "Y")
    assert len(states) == 4
    for state in states:
        (_, level), = state.side
        assert state.sense == ("positive_unate" if level == 0 else "negative_unate")
    assert {state.when for state in states} == {"!A", "A", "!B", "B"}
    assert {state.sdf_cond for state in states} == {"~A", "A", "~B", "B"}


@pytest.mark.parametrize("function, sense", [(MAJORITY, "positive_unate"), (INVERTED_MAJORITY, "negative_unate")])
def test_majority_states(function, sense):
    states = arc_states(function, "Y")
    assert len(states) == 6
    for pin in "ABC":
        mine = [state for state in states if state.pin == pin]
        assert len(mine) == 2
        assert all(sorted(state.side_levels().values()) == [0, 1] for state in mine)
    assert {state.sense for state in states} == {sense}


def test_aoi22_states():
    states = arc_states(AOI22, "Y")
    assert len(states) == 12
    for pin in ("A1", "A2", "B1", "B2"):
        assert len([state for state in states if state.pin == pin]) == 3
    assert {state.sense for state in states} == {"negative_unate"}
    conditions = {(state.when, state.sdf_cond) for state in states if state.pin == "A1"}
    assert conditions == {
        ("(A2 * !B1 * !B2)", "(A2&~B1&~B2)"),
        ("(A2 * !B1 * B2)", "(A2&~B1&B2)"),
        ("(A2 * B1 * !B2)", "(A2&B1&~B2)"),
    }


@pytest.mark.parametrize("cell", sorted(KIT))
def test_kit_function_counts(cell):
    states = [state for output, function in KIT[cell].items() for state in arc_states(function, output)]
    assert len(states) == KIT_COUNTS[cell]


def test_kit_full_adder_per_output():
    outputs = KIT["FAx1_ASAP7_75t_R"]
    carry = arc_states(outputs["CON"], "CON")
    sum_states = arc_states(outputs["SN"], "SN")
    assert len(carry) == 6 and {state.sense for state in carry} == {"negative_unate"}
    assert len(sum_states) == 12
    for pin in ("A", "B", "CI"):
        assert len([state for state in carry if state.pin == pin]) == 2
        assert len([state for state in sum_states if state.pin == pin]) == 4
    assert sum(KIT_COUNTS.values()) == 44


def test_sense_in_state():
    assert sense_in_state(NAND2, "A", {"B": 1}) == "negative_unate"
    assert sense_in_state(XOR, "A", {"B": 0}) == "positive_unate"
    assert sense_in_state(XOR, "A", {"B": 1}) == "negative_unate"


@pytest.mark.parametrize("pin, side", [
    ("A", {"B": 0}),
    ("A", {}),
    ("A", {"B": 1, "C": 1}),
    ("A", {"A": 1, "B": 1}),
    ("A", {"B": 2}),
    ("A", {"B": -1}),
    ("C", {"A": 1, "B": 1}),
])
def test_sense_in_state_rejects(pin, side):
    with pytest.raises(ArcError):
        sense_in_state(NAND2, pin, side)


def test_parse_function_operators():
    def table(text):
        expression = parse_function(text)
        return [expression.evaluate(dict(zip(expression.inputs, bits)))
                for bits in ((a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1))]

    assert parse_function("(C + A) * B").inputs == ("A", "B", "C")
    assert table("A B C") == table("A * B & C")
    assert table("A' + B | C") == table("!A + B + C")
    assert table("A * B ^ C") == table("A * ((B * !C) + (!B * C))")
    assert table("A + B * C") == table("A + (B * C)")
    assert table("A * 1 + 0 * B * C") == table("A * (B + !B) * (C + !C)")
    with pytest.raises(ArcError, match="B"):
        parse_function("A * B").evaluate({"A": 1})


@pytest.mark.parametrize("text", [
    "", "   ", "(A + B", "A + B)", "A +", "* A", "A + + B", "A # B", "A & & B", "()", "2", "A * 01",
])
def test_garbled_function(text):
    with pytest.raises(ArcError) as caught:
        parse_function(text)
    assert f'"{text}"' in str(caught.value)
    if text.strip():
        assert "column" in str(caught.value)


def test_when_round_trip():
    for outputs in KIT.values():
        for output, function in outputs.items():
            inputs = parse_function(function).inputs
            for state in arc_states(function, output):
                assert parse_when(state.when, inputs) == state.side_levels()


@pytest.mark.parametrize("text", [
    "(A * B", "A * B)", "((A * B))", "()", "A + B", "A & B", "A ^ B", "A'", "A B", "A *", "!!A",
    "C", "A * !A", "A * 1", "A # B",
])
def test_garbled_when(text):
    with pytest.raises(ArcError):
        parse_when(text, ("A", "B"))


def test_groups_and_default_sense():
    groups = pin_groups(arc_states(XOR, "Y"))
    assert sorted(groups) == [("Y", "A"), ("Y", "B")]
    assert default_sense(groups[("Y", "A")]) == "non_unate"
    assert default_sense(list(reversed(groups[("Y", "A")]))) == "non_unate"
    assert default_sense(arc_states(INVERTED_MAJORITY, "Y")[:2]) == "negative_unate"
    with pytest.raises(ArcError):
        default_sense([])
    with pytest.raises(ArcError):
        default_sense(arc_states(NAND2, "Y"))
    with pytest.raises(ArcError):
        pin_groups(arc_states(NAND2, "Y") * 2)


def test_arc_state_checks():
    with pytest.raises(ArcError):
        ArcState("Y", "A", (("C", 1), ("B", 0)), "negative_unate")
    with pytest.raises(ArcError):
        ArcState("Y", "A", (("B", 1),), "non_unate")
    with pytest.raises(ArcError):
        arc_states("A * !A + B", "Y")
    with pytest.raises(ArcError):
        arc_states("1", "Y")


def test_worst_of_both_orders():
    x = numpy.array([[1.0, 9.0], [4.0, 2.0]])
    y = numpy.array([[3.0, 7.0], [4.0, 6.0]])
    expected = numpy.array([[3.0, 9.0], [4.0, 6.0]])
    assert numpy.array_equal(worst_of([x, y]), expected)
    assert numpy.array_equal(worst_of([y, x]), expected)
    assert x[0, 0] == 1.0 and y[0, 1] == 7.0


@pytest.mark.parametrize("tables", [
    [],
    [numpy.zeros((2, 2)), numpy.zeros((2, 3))],
    [numpy.ones((2, 2)), numpy.array([[1.0, math.nan], [1.0, 1.0]])],
    [numpy.array([[math.nan, 1.0], [1.0, 1.0]]), numpy.ones((2, 2))],
])
def test_worst_of_rejects(tables):
    with pytest.raises(ArcError):
        worst_of(tables)

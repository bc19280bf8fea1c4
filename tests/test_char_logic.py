"""Liberty functions of the cell table, and the arcs and senses that follow."""
import pytest

from welts import cells
from welts.char import logic as L


def table(text, pins):
    f = L.parse(text, pins)
    return [f(s) for s in L.states(pins)]


def test_functions_of_the_table():
    assert table("!A", ["A"]) == [1, 0]
    # States in binary order, A0 slowest: X = S ? A1 : A0.
    assert table("(S&A1) | (!S&A0)", ["A0", "A1", "S"]) == [0, 0, 0, 1, 1, 0, 1, 1]
    assert table("A^B", ["A", "B"]) == [0, 1, 1, 0]
    assert table("!(A|B)", ["A", "B"]) == [1, 0, 0, 0]


def test_precedence_and_binds_tighter_than_xor_and_or():
    # A | B & C is A | (B & C); A ^ B & C is A ^ (B & C).
    assert table("A | B & C", ["A", "B", "C"]) == table("A | (B & C)", ["A", "B", "C"])
    assert table("A ^ B & C", ["A", "B", "C"]) == table("A ^ (B & C)", ["A", "B", "C"])
    assert table("A | B & C", ["A", "B", "C"]) != table("(A | B) & C", ["A", "B", "C"])


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "A B", "Q", "!"])
def test_a_garbled_function_fails(text):
    with pytest.raises(L.FunctionError):
        L.parse(text, ["A", "B"])


def test_every_cell_function_parses():
    for c in cells.CELLS:
        ins = [p for p, d in c["pins"] if d == "input"]
        outs = [p for p, d in c["pins"] if d == "output"]
        if c["logic"] is None:
            continue
        assert sorted(c["logic"]) == sorted(outs), c["name"]
        for text in c["logic"].values():
            L.parse(text, ins)


def test_inverter_arcs_and_sense():
    inv = cells.cell("WE_INV_X4")
    assert L.arcs(inv) == [("A", "Y", {}, "rise", "fall"), ("A", "Y", {}, "fall", "rise")]
    assert L.sense(inv, "A", "Y") == "negative_unate"


def test_side_states_of_a_mux():
    mux = cells.cell("WE_MUX2_X2")
    # S moves X only where A0 and A1 differ; A0 only where S is 0.
    s_sides = [side for a, _, side, e, _ in L.arcs(mux) if a == "S" and e == "rise"]
    assert s_sides == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    a0_sides = [side for a, _, side, e, _ in L.arcs(mux) if a == "A0" and e == "rise"]
    assert a0_sides == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert L.sense(mux, "A0", "X") == "positive_unate"
    assert L.sense(mux, "S", "X") == "non_unate"


def test_a_pin_that_moves_nothing_has_no_sense():
    with pytest.raises(L.FunctionError):
        L.sense(dict(name="nokit", pins=(("A", "input"), ("B", "input"), ("Y", "output")),
                     logic={"Y": "A"}), "B", "Y")


def test_when_text():
    assert L.when({"A": 1, "B": 0}) == "A&!B"

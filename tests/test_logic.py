import pytest

from atslice.logic import FUNCTIONS, ExpressionError, arcs, evaluate, parse, verilog


def truth(text, **values):
    return evaluate(parse(text), values)


def test_precedence_not_and_xor_or():
    # !A&B|C^D reads as ((!A)&B) | (C^D)
    assert truth("!A&B|C^D", A=0, B=1, C=0, D=0) == 1
    assert truth("!A&B|C^D", A=1, B=1, C=1, D=1) == 0
    assert truth("!(A&B)", A=1, B=1) == 0


def test_majority_and_xor_tables():
    for a in (0, 1):
        for b in (0, 1):
            assert truth("A^B", A=a, B=b) == a ^ b
            for c in (0, 1):
                assert truth(FUNCTIONS["atslice_maj3_1"].outputs["X"], A=a, B=b, C=c) == int(a + b + c >= 2)


@pytest.mark.parametrize("garbled", ["A&", "(A", "A)", "A B", "A+B", "", "&A"])
def test_garbled_function_fails(garbled):
    with pytest.raises(ExpressionError):
        parse(garbled)


def test_pin_without_value_fails():
    with pytest.raises(ExpressionError, match="pin B has no value"):
        truth("A&B", A=1)


def test_verilog_form():
    assert verilog(parse("!A&B")) == "~A & B"
    assert verilog(parse("(A&B)|C")) == "(A & B) | C"


def test_xor_arcs_carry_both_senses():
    found = {(arc.input, arc.when): arc.sense for arc in arcs(FUNCTIONS["atslice_xor2_1"])}
    assert found == {("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
                     ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}


def test_majority_arcs_need_split_sides():
    found = [(arc.input, arc.when) for arc in arcs(FUNCTIONS["atslice_maj3_1"]) if arc.input == "A"]
    assert found == [("A", "!B&C"), ("A", "B&!C")]


def test_full_adder_tables():
    outputs = FUNCTIONS["atslice_fa_1"].outputs
    for a in (0, 1):
        for b in (0, 1):
            for ci in (0, 1):
                assert truth(outputs["S"], A=a, B=b, CI=ci) == (a + b + ci) % 2
                assert truth(outputs["CO"], A=a, B=b, CI=ci) == int(a + b + ci >= 2)


def test_full_adder_arcs():
    found = arcs(FUNCTIONS["atslice_fa_1"])
    # every side state sensitises the sum; the carry only with its other inputs apart
    assert sum(arc.output == "S" for arc in found) == 12
    assert [(arc.input, arc.when) for arc in found if arc.output == "CO" and arc.input == "CI"] == \
        [("CI", "!A&B"), ("CI", "A&!B")]


def test_delay_element_follows_its_input():
    assert [(arc.input, arc.output, arc.sense) for arc in arcs(FUNCTIONS["atslice_tsdly_1"])] == \
        [("A", "X", "positive_unate")]

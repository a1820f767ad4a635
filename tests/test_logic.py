import pytest

from ssvbb import logic
from ssvbb.logic import LogicError


def test_inverter_function():
    assert logic.variables("!A") == ["A"]
    assert logic.evaluate("!A", {"A": 0}) is True
    assert logic.evaluate("!A", {"A": 1}) is False


def test_and_binds_tighter_than_or():
    values = {"A": 1, "B": 0, "C": 1}

    assert logic.evaluate("A | B & C", values) is True
    assert logic.evaluate("(A | B) & !C", values) is False


def test_xor_binds_tighter_than_and():
    # in Liberty ^ binds tighter than &, so A & B ^ C is A & (B ^ C)
    assert logic.evaluate("A & B ^ C", {"A": 0, "B": 1, "C": 0}) is False
    assert logic.verilog("A & B ^ C") == "A & (B ^ C)"


def test_postfix_complement():
    assert logic.evaluate("A'", {"A": 1}) is False


def test_verilog_keeps_grouping():
    assert logic.verilog("!(A & B) | C") == "~(A & B) | C"
    assert logic.verilog("S & !SB") == "S & ~SB"


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        logic.evaluate(text, {"A": 1, "B": 1})


def test_space_as_and_is_refused():
    # Liberty allows a space for AND, but no function of this library is written so
    with pytest.raises(LogicError):
        logic.parse("A B")


def test_missing_value_fails():
    with pytest.raises(LogicError, match="no value for B"):
        logic.evaluate("A & B", {"A": 1})


def test_condition_order_and_sense():
    assert logic.condition({"A": 1, "S": 0, "SB": 1}) == "A & !S & SB"


def test_unateness():
    assert logic.unateness("!A", "A", ["A"]) == "negative_unate"
    assert logic.unateness("A & B", "A", ["A", "B"]) == "positive_unate"
    assert logic.unateness("A ^ B", "A", ["A", "B"]) == "non_unate"
    assert logic.unateness("B", "A", ["A", "B"]) is None


def test_assignment_reads_a_condition_back():
    assert logic.assignment("A & !S & SB") == {"A": 1, "S": 0, "SB": 1}
    assert logic.assignment(logic.condition({"A": 0, "B": 1})) == {"A": 0, "B": 1}


@pytest.mark.parametrize("text", ["", "A & ", "A | B", "A & !A"])
def test_garbled_assignment_fails(text):
    with pytest.raises(LogicError):
        logic.assignment(text)

import itertools

import pytest

from olhvsynth.characterise.logic import LogicError, parse


def table(text, inputs):
    function = parse(text)
    return [function.value(dict(zip(inputs, levels))) for levels in itertools.product((0, 1), repeat=len(inputs))]


def test_library_functions():
    assert table("!A", "A") == [1, 0]
    assert table("A ^ B", "AB") == [0, 1, 1, 0]
    assert table("A & B | A & C | B & C", "ABC") == [0, 0, 0, 1, 0, 1, 1, 1]


def test_precedence_not_and_xor_or():
    # & binds tighter than ^, which binds tighter than |
    assert table("A | B & C", "ABC") == table("A | (B & C)", "ABC")
    assert table("A ^ B & C", "ABC") == table("A ^ (B & C)", "ABC")
    assert table("A | B ^ C", "ABC") == table("A | (B ^ C)", "ABC")
    assert table("!A & B", "AB") == table("(!A) & B", "AB")


def test_written_forms_keep_the_function():
    for text, inputs in (("A & B | A & C | B & C", "ABC"), ("!(A ^ B)", "AB"), ("A ^ B & !C", "ABC")):
        function = parse(text)
        assert table(function.liberty(), inputs) == table(text, inputs)
        assert function.verilog().count("~") == function.liberty().count("!")


def test_liberty_and_verilog_spelling():
    function = parse("A & B | !C")
    assert function.liberty() == "(A & B) | !C"
    assert function.verilog() == "(A & B) | ~C"
    assert function.inputs() == ["A", "B", "C"]


@pytest.mark.parametrize("text", ["", "A &", "& A", "A B", "(A | B", "A | B)", "A + B", "!"])
def test_garbled_functions_fail(text):
    with pytest.raises(LogicError):
        parse(text)


def test_a_missing_input_value_fails():
    with pytest.raises(LogicError, match="no value for B"):
        parse("A & B").value({"A": 1})

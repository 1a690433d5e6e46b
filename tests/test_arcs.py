import pytest

from olhvsynth.characterise.arcs import NEGATIVE, NON_UNATE, POSITIVE, arcs, combined_sense, events, states
from olhvsynth.characterise.logic import LogicError


def test_inverter_has_one_arc_without_side_state():
    found = arcs(["A"], {"Y": "!A"})
    assert [(arc.pin, arc.side, arc.sense) for arc in found] == [("A", (), NEGATIVE)]
    assert found[0].when() == ""


def test_majority_arcs_are_the_two_sensitising_states():
    found = [arc for arc in arcs(["A", "B", "C"], {"Y": "A & B | A & C | B & C"}) if arc.pin == "A"]
    assert [arc.when() for arc in found] == ["!B & C", "B & !C"]
    assert {arc.sense for arc in found} == {POSITIVE}
    assert found[1].verilog_condition() == "B == 1'b1 && C == 1'b0"


def test_xor_senses_follow_the_side_input():
    found = arcs(["A", "B"], {"Y": "A ^ B"})
    senses = {(arc.pin, arc.when()): arc.sense for arc in found}
    assert senses == {("A", "!B"): POSITIVE, ("A", "B"): NEGATIVE, ("B", "!A"): POSITIVE, ("B", "A"): NEGATIVE}


def test_event_names_are_unique():
    found = events(["A", "B", "C"], {"Y": "A & B | A & C | B & C"})
    assert len({event.name for event in found}) == len(found) == 6
    assert [event.name for event in found][:2] == ["A_B0_C1", "A_B1_C0"]


def test_an_event_that_switches_two_outputs_is_one_event():
    adder = {"S": "A ^ B ^ CI", "CO": "A & B | A & CI | B & CI"}
    found = [event for event in events(["A", "B", "CI"], adder) if event.pin == "A"]
    # every state switches the sum, and the two with B != CI switch the carry as well
    assert [(event.when(), event.outputs) for event in found] == [
        ("!B & !CI", (("S", POSITIVE),)),
        ("!B & CI", (("S", NEGATIVE), ("CO", POSITIVE))),
        ("B & !CI", (("S", NEGATIVE), ("CO", POSITIVE))),
        ("B & CI", (("S", POSITIVE),))]
    assert len(arcs(["A", "B", "CI"], adder)) == 3 * 6


def test_a_state_that_switches_nothing_is_no_event():
    found = events(["A", "B"], {"Y": "A & B"})
    assert [(event.pin, event.when()) for event in found] == [("A", "B"), ("B", "A")]


def test_states_count_up_from_the_first_input():
    assert states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_combined_sense():
    assert combined_sense([POSITIVE, POSITIVE]) == POSITIVE
    assert combined_sense([POSITIVE, NEGATIVE]) == NON_UNATE
    assert combined_sense([NEGATIVE, POSITIVE]) == NON_UNATE
    with pytest.raises(LogicError):
        combined_sense([])


def test_a_function_of_no_input_fails():
    with pytest.raises(LogicError, match="reads D"):
        arcs(["A"], {"Y": "A & D"})

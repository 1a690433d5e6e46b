import pytest

from olhvsynth.characterise.arcs import NEGATIVE, NON_UNATE, POSITIVE, Arc
from olhvsynth.characterise.measure import Edge, Switch
from olhvsynth.characterise.tables import ArcTables, TableError, arc_tables, pin_capacitance, slowest

SIZES = (2, 2)


def tables(pin, when, sense, delay, transition=None):
    grid = [[delay, delay], [delay, delay]]
    other = [[transition or delay] * 2 for _ in range(2)]
    return ArcTables(pin, "Y", when, "", sense, grid, other, grid, other)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_wins_in_either_order(order):
    states = [tables("A", "!B & C", POSITIVE, 0.2, 0.05), tables("A", "B & !C", POSITIVE, 0.3, 0.04)]
    found = slowest([states[index] for index in order], SIZES)
    assert found.cell_rise == [[0.3, 0.3], [0.3, 0.3]]
    assert found.rise_transition == [[0.05, 0.05], [0.05, 0.05]]
    assert found.when == "" and found.sense == POSITIVE and found.pin == "A"


def test_slowest_takes_each_entry_on_its_own():
    one, two = tables("A", "B", POSITIVE, 0.2), tables("A", "!B", POSITIVE, 0.2)
    one.cell_fall = [[0.1, 0.5], [0.3, 0.1]]
    two.cell_fall = [[0.4, 0.2], [0.1, 0.6]]
    assert slowest([one, two], SIZES).cell_fall == [[0.4, 0.5], [0.3, 0.6]]


def test_mixed_senses_give_a_non_unate_default():
    found = slowest([tables("A", "!B", POSITIVE, 0.1), tables("A", "B", NEGATIVE, 0.1)], SIZES)
    assert found.sense == NON_UNATE


def test_slowest_refuses_arcs_of_different_pins():
    with pytest.raises(TableError, match="different arcs"):
        slowest([tables("A", "B", POSITIVE, 0.1), tables("B", "A", POSITIVE, 0.1)], SIZES)
    with pytest.raises(TableError):
        slowest([], SIZES)


def edges(rising_output_first):
    rising = Edge({"Y": Switch(0.1, 0.05, rising_output_first)}, 0.02, 0.003)
    falling = Edge({"Y": Switch(0.12, 0.06, not rising_output_first)}, 0.01, -0.003)
    return rising, falling


def test_arc_tables_put_each_edge_under_its_output_edge():
    arc = Arc("Y", "A", (), NEGATIVE)
    measured = {(slew, load): edges(False) for slew in range(2) for load in range(2)}
    found = arc_tables(arc, measured, SIZES)
    # a rising input makes the output of a negative arc fall
    assert found.cell_fall[0][0] == 0.1 and found.cell_rise[0][0] == 0.12
    assert found.fall_transition[1][1] == 0.05 and found.rise_energy[1][0] == 0.01


def test_arc_tables_refuse_an_output_against_the_sense():
    arc = Arc("Y", "A", (), NEGATIVE)
    measured = {(slew, load): edges(True) for slew in range(2) for load in range(2)}
    with pytest.raises(TableError, match="did not move with the arc's sense"):
        arc_tables(arc, measured, SIZES)


def test_arc_tables_refuse_a_missing_point():
    arc = Arc("Y", "A", (), NEGATIVE)
    measured = {(slew, load): edges(False) for slew in range(2) for load in range(2) if (slew, load) != (1, 0)}
    with pytest.raises(TableError, match="slew 1, load 0"):
        arc_tables(arc, measured, SIZES)


@pytest.mark.parametrize("charges", [[(0.0033, -0.0030), (0.0066, -0.0060)], [(0.0066, -0.0060), (0.0033, -0.0030)]])
def test_pin_capacitance_is_the_largest_side_state_in_either_order(charges):
    rise, fall = pin_capacitance(charges, 3.3)
    assert rise == pytest.approx(0.002) and fall == pytest.approx(0.0060 / 3.3)


def test_pin_capacitance_refuses_a_charge_of_the_wrong_sign():
    with pytest.raises(TableError, match="wrong sign"):
        pin_capacitance([(0.0033, 0.0030)], 3.3)
    with pytest.raises(TableError):
        pin_capacitance([], 3.3)


def test_only_the_arc_that_carries_the_energy_has_energy_tables():
    arc = Arc("Y", "A", (), NEGATIVE)
    measured = {(slew, load): edges(False) for slew in range(2) for load in range(2)}
    assert arc_tables(arc, measured, SIZES, energy=False).rise_energy is None
    assert arc_tables(arc, measured, SIZES).rise_energy == [[0.01, 0.01], [0.01, 0.01]]


def test_an_output_that_the_event_did_not_switch_fails():
    arc = Arc("CO", "A", (), NEGATIVE)
    measured = {(slew, load): edges(False) for slew in range(2) for load in range(2)}
    with pytest.raises(TableError, match="CO from A"):
        arc_tables(arc, measured, SIZES)

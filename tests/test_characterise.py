import pytest

from olhvsynth.characterise import setup
from olhvsynth.characterise.library import CharacteriseError, characterise, leakage_states
from olhvsynth.characterise.simulate import SimulationError
from olhvsynth.views import liberty

from conftest import CASES

FOLDER = CASES / "characterise"


@pytest.fixture(scope="module")
def settings():
    return setup.load(FOLDER / "timing.toml", root=FOLDER)


@pytest.fixture(scope="module")
def two_outputs(settings, rules, tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    return characterise([FOLDER / "INVBUF_X1.cdl"], settings, FOLDER / "netlists", FOLDER / "lef", runs, 2,
                        rules=rules)["tt"][0]


def test_one_event_times_both_outputs(two_outputs):
    arcs = {(arc.pin, arc.output, arc.when): arc for arc in two_outputs.arcs}
    assert sorted(arcs) == [("A", "Y", ""), ("A", "Z", "")]
    assert arcs[("A", "Y", "")].sense == "negative_unate" and arcs[("A", "Z", "")].sense == "positive_unate"
    # Z follows Y through a second inverter, so it is later on both edges
    for table in ("cell_rise", "cell_fall"):
        for row_y, row_z in zip(getattr(arcs[("A", "Y", "")], table), getattr(arcs[("A", "Z", "")], table)):
            assert all(z > y > 0 for y, z in zip(row_y, row_z))


def test_the_event_energy_is_written_once(two_outputs, settings):
    assert [(power.pin, power.output) for power in two_outputs.power] == [("A", "Y")]
    energy = two_outputs.power[0]
    # both loads are charged on one edge or the other, so both C V^2 came off, and what is left is
    # the two stages' own energy
    for rise_row, fall_row in zip(energy.rise_energy, energy.fall_energy):
        assert all(0 < rise + fall < 0.5 for rise, fall in zip(rise_row, fall_row))
    text = liberty.library([two_outputs], settings.corner("tt"), settings, "test")
    assert text.count("internal_power ()") == 1


def test_leakage_and_capacitance_of_the_test_cell(two_outputs):
    assert [condition for condition, _ in two_outputs.leakage] == ["!A", "A"]
    assert all(0 < value < 1e-9 for _, value in two_outputs.leakage)
    rise, fall = two_outputs.capacitance["A"]
    assert 0.002 < rise < 0.012 and 0.002 < fall < 0.012


def test_a_bidirectional_signal_pin_is_refused(settings, rules, tmp_path):
    with pytest.raises(CharacteriseError, match="signal pin Z is bidirectional"):
        characterise([FOLDER / "INVIO_X1.cdl"], settings, FOLDER / "netlists", FOLDER / "lef", tmp_path, 1,
                     rules=rules)


def test_an_input_that_switches_nothing_is_refused(settings, rules, tmp_path):
    with pytest.raises(CharacteriseError, match="input B switches no output"):
        characterise([FOLDER / "UNSENS_X1.cdl"], settings, FOLDER / "netlists", FOLDER / "lef", tmp_path, 1,
                     rules=rules)


def test_a_missing_netlist_is_refused(settings, rules, tmp_path):
    with pytest.raises(CharacteriseError, match="run make extract"):
        characterise([FOLDER / "INVBUF_X1.cdl"], settings, tmp_path, FOLDER / "lef", tmp_path, 1, rules=rules)


def test_a_simulator_that_fails_stops_the_run(settings, rules, tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        characterise([FOLDER / "INVBUF_X1.cdl"], settings, FOLDER / "netlists", FOLDER / "lef", tmp_path, 2,
                     ngspice=str(tmp_path / "no_ngspice"), rules=rules)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_leakage_states_keep_their_order(order):
    values = ["2.4e-13", "1.5e-12"]
    text = "".join(f"leak_{index} = {values[slot]}\n" for index, slot in enumerate(order))
    leakage, by_state = leakage_states(text, [{"A": 0}, {"A": 1}], ["A"], "test")
    assert leakage == [("!A", float(values[order[0]])), ("A", float(values[order[1]]))]
    assert by_state == {(0,): float(values[order[0]]), (1,): float(values[order[1]])}


def test_a_state_of_zero_leakage_passes_and_one_just_below_fails():
    assert leakage_states("leak_0 = 0\n", [{}], [], "test")[0] == [("", 0.0)]
    with pytest.raises(CharacteriseError, match="negative"):
        leakage_states("leak_0 = -1e-21\n", [{}], [], "test")

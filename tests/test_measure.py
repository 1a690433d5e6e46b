import numpy
import pytest

from olhvsynth.characterise import deck, measure, setup
from olhvsynth.characterise.arcs import NEGATIVE, POSITIVE, Event
from olhvsynth.characterise.measure import MeasureError

VDD = 3.3
HEADER = " time v(a) v(y) v(qsupply) v(qinput)\n"
RISING, FALLING = Event("A", (), (("Y", POSITIVE),)), Event("A", (), (("Y", NEGATIVE),))


@pytest.fixture(scope="module")
def settings():
    return setup.load()


def ramp(time, start, length, low, high):
    return numpy.interp(time, [start, start + length], [low, high])


def waveform(point, delay=0.1, transition=0.1, supply_charge=0.02, input_charge=0.01, rising_output=True,
             final=None):
    """An edge pair whose output is a straight ramp; transition is its 20 to 80 % time (ns)."""
    first, second = deck.EDGE_START, point.second
    # the simulator steps on every corner of its sources, so the samples hold them too
    time = numpy.union1d(numpy.linspace(0, point.stop, 20001), [first, first + point.ramp, second, second + point.ramp])
    pin = ramp(time, first, point.ramp, 0, VDD) - ramp(time, second, point.ramp, 0, VDD)
    full = transition / 0.6
    start_one = first + point.ramp / 2 + delay - full / 2
    start_two = second + point.ramp / 2 + delay - full / 2
    output = ramp(time, start_one, full, 0, VDD) - ramp(time, start_two, full, 0, VDD)
    if not rising_output:
        output = VDD - output
    if final is not None:
        output = numpy.where((time > first + 2.0) & (time <= second + 0.01), final, output)
    supply = ramp(time, first, 1.0, 0, supply_charge) + ramp(time, second, 1.0, 0, supply_charge / 2)
    drawn = ramp(time, first, point.ramp, 0, input_charge) - ramp(time, second, point.ramp, 0, input_charge)
    return time, pin, output, supply, drawn


def write(path, columns):
    rows = numpy.column_stack(columns)
    rows[:, 0] *= 1e-9
    header = HEADER if len(columns) == 5 else " time " + " ".join(f"v({index})" for index in range(len(columns) - 1)) + "\n"
    path.write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_delay_transition_energy_and_charge(tmp_path, settings):
    point = deck.points(settings)[12]
    load = point.capacitance
    path = write(tmp_path / "p.txt", waveform(point, supply_charge=load * VDD + 0.02))
    rising, falling = measure.point_edges(path, ["Y"], RISING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))
    assert rising.switches["Y"].delay == pytest.approx(0.1, abs=1e-4)
    assert falling.switches["Y"].delay == pytest.approx(0.1, abs=1e-4)
    assert rising.switches["Y"].transition == pytest.approx(0.1, abs=1e-4)
    assert rising.switches["Y"].rises and not falling.switches["Y"].rises
    # the load's C V^2 leaves the rising edge; the falling edge keeps all it drew
    assert rising.energy == pytest.approx(0.02 * VDD, rel=1e-6)
    assert falling.energy == pytest.approx((load * VDD + 0.02) / 2 * VDD, rel=1e-6)
    assert rising.charge == pytest.approx(0.01, rel=1e-6) and falling.charge == pytest.approx(-0.01, rel=1e-6)


def test_leakage_comes_off_the_energy(tmp_path, settings):
    point = deck.points(settings)[0]
    path = write(tmp_path / "p.txt", waveform(point, rising_output=False))
    plain = measure.point_edges(path, ["Y"], FALLING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))
    leaky = measure.point_edges(path, ["Y"], FALLING, VDD, settings, point, deck.EDGE_START, (1e-6, 2e-6))
    window = point.second - deck.EDGE_START
    # 1 uW over the window in ns is 1e-3 pJ for each ns
    assert plain[0].energy - leaky[0].energy == pytest.approx(1e-6 * window * 1e3, rel=1e-6)
    assert plain[1].energy - leaky[1].energy == pytest.approx(2e-6 * (point.stop - point.second) * 1e3, rel=1e-6)


def test_negative_delay_is_kept(tmp_path, settings):
    point = deck.points(settings)[20]
    path = write(tmp_path / "p.txt", waveform(point, delay=-0.2, transition=0.05))
    rising, _ = measure.point_edges(path, ["Y"], RISING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))
    assert rising.switches["Y"].delay == pytest.approx(-0.2, abs=1e-4)


def test_settled_just_inside_and_just_past_the_band(tmp_path, settings):
    point = deck.points(settings)[0]
    band = settings.settled_fraction * VDD
    inside = write(tmp_path / "in.txt", waveform(point, final=VDD - band * 0.99))
    past = write(tmp_path / "past.txt", waveform(point, final=VDD - band * 1.01))
    # the rising edge's window ends on the changed level
    measure.point_edges(inside, ["Y"], RISING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))
    with pytest.raises(MeasureError, match="Y is .* and has not settled high"):
        measure.point_edges(past, ["Y"], RISING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))


def test_output_against_the_sense_fails(tmp_path, settings):
    point = deck.points(settings)[0]
    path = write(tmp_path / "p.txt", waveform(point, rising_output=False))
    with pytest.raises(MeasureError):
        measure.point_edges(path, ["Y"], RISING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))


def test_missing_waveform_fails(tmp_path, settings):
    point = deck.points(settings)[0]
    with pytest.raises(MeasureError, match="no waveform"):
        measure.point_edges(tmp_path / "none.txt", ["Y"], RISING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))


@pytest.mark.parametrize("text, message", [
    (HEADER + "0 0 0 0 0\n1e-9 0 0 0 nan\n2e-9 0 0 0 0\n", "finite"),
    (HEADER + "0 0 0 0 0\n1e-9 0 0 0\n2e-9 0 0 0 0\n", "5 finite"),
    (HEADER + "0 0 0 0 0\n1e-9 0 0 x 0\n2e-9 0 0 0 0\n", "not a row of numbers"),
    (HEADER + "0 0 0 0 0\n2e-9 0 0 0 0\n1e-9 0 0 0 0\n", "does not rise"),
    (" time v(a) v(y)\n0 0 0\n1e-9 0 0\n2e-9 0 0\n", "columns"),
    (HEADER, "not a waveform"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_waveforms(path, 5)


def test_a_waveform_that_stops_early_fails(tmp_path, settings):
    point = deck.points(settings)[0]
    columns = waveform(point)
    keep = columns[0] < point.stop - 0.5
    path = write(tmp_path / "p.txt", [column[keep] for column in columns])
    with pytest.raises(MeasureError, match="stops at"):
        measure.point_edges(path, ["Y"], RISING, VDD, settings, point, deck.EDGE_START, (0.0, 0.0))


def test_leakage_lines():
    text = "Circuit\nleak_0 = 2.4e-13\nnoise\nleak_1 = 8.1e-13\n"
    assert measure.leakage(text, 2, "deck") == [2.4e-13, 8.1e-13]


@pytest.mark.parametrize("text, message", [
    ("leak_0 = 2.4e-13\n", "leak_1 not printed"),
    ("leak_0 = 2.4e-13\nleak_1 = nine\n", "not a number"),
    ("leak_0 = 1e-13\nleak_0 = 2e-13\nleak_1 = 1e-13\n", "printed twice"),
    ("", "leak_0, leak_1 not printed"),
])
def test_missing_or_garbled_leakage_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.leakage(text, 2, "deck")


def two_outputs(point, carry_moves=True, carry_final=None):
    """The sum rises and falls as in waveform(); the carry falls and rises with it, or holds high."""
    time, pin, output, supply, drawn = waveform(point, supply_charge=0.02 + 2 * point.capacitance * VDD)
    carry = VDD - output if carry_moves else numpy.full_like(time, VDD)
    if carry_final is not None:
        carry = numpy.where(time > deck.EDGE_START + 2.0, carry_final, carry)
    return time, pin, carry, output, supply, drawn


def test_two_outputs_of_one_event(tmp_path, settings):
    point = deck.points(settings)[12]
    load = point.capacitance
    path = write(tmp_path / "p.txt", two_outputs(point))
    event = Event("A", (("B", 1),), (("CO", NEGATIVE), ("S", POSITIVE)))
    rising, falling = measure.point_edges(path, ["CO", "S"], event, VDD, settings, point, deck.EDGE_START, (0, 0))
    assert rising.switches["S"].rises and not rising.switches["CO"].rises
    assert falling.switches["CO"].rises and not falling.switches["S"].rises
    # each edge charges exactly one of the two loads, whose C V^2 comes off once
    assert rising.energy == pytest.approx((0.02 + 2 * load * VDD) * VDD - load * VDD * VDD, rel=1e-6)


def test_an_output_that_should_hold_but_moves_fails(tmp_path, settings):
    point = deck.points(settings)[0]
    band = settings.settled_fraction * VDD
    event = Event("A", (("B", 0),), (("S", POSITIVE),))
    held = write(tmp_path / "held.txt", two_outputs(point, carry_moves=False, carry_final=VDD - band * 0.99))
    measure.point_edges(held, ["CO", "S"], event, VDD, settings, point, deck.EDGE_START, (0, 0))
    moved = write(tmp_path / "moved.txt", two_outputs(point, carry_moves=False, carry_final=VDD - band * 1.01))
    with pytest.raises(MeasureError, match="CO should hold"):
        measure.point_edges(moved, ["CO", "S"], event, VDD, settings, point, deck.EDGE_START, (0, 0))

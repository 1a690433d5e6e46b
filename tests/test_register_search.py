from pathlib import Path
from types import SimpleNamespace

import pytest

from olhvsynth.characterise import register, setup
from olhvsynth.characterise.bisect import Boundary


@pytest.fixture(scope="module")
def settings():
    return setup.load()


def rows_from(settings, base):
    return [[base + 0.1 * slew + load for load in range(len(settings.loads))] for slew in range(len(settings.slews))]


def plan(settings):
    rows = rows_from(settings, 0.5)
    arc = SimpleNamespace(cell_rise=rows, cell_fall=rows)
    pins = register.Pins(("D", "CLK", "RN"), ("Q",), "D", "CLK", "RN", 0, "Q")
    # the clear delay by clock level, unequal so that a level taken for the other would show
    clear_fall = [rows_from(settings, 0.3), rows_from(settings, 0.2)]
    return SimpleNamespace(pins=pins, timing={"arcs": [arc, arc], "clear_fall": clear_fall},
                           cell=SimpleNamespace(name="DFFR_X1"),
                           ports=["D", "CLK", "RN", "Q", "VDD", "VSS"], netlist=Path("DFFR_X1.spice"),
                           corner=settings.corners[0], folder=Path("runs"))


def test_every_point_of_a_three_by_three_table_starts_from_a_neighbour_found_before(settings):
    one, found, constraints = plan(settings), {}, settings.constraints
    assert register.phase_count(settings) == 5
    for phase in range(register.phase_count(settings)):
        for key, task in register.phase_tasks(one, settings, phase, found, "ngspice"):
            kind, rises, point = key
            assert key not in found
            if point == (0, 0):
                assert task.bracket == constraints.first_bracket and task.steps == constraints.first_steps
            elif point is not None:
                row, column = point
                neighbour = found[(kind, rises, (row, column - 1) if column else (row - 1, column))].value
                assert task.bracket == pytest.approx((neighbour - constraints.half_width,
                                                      neighbour + constraints.half_width))
                assert task.steps == constraints.steps
            if point is not None:
                slews = [settings.slews[index] for index in constraints.slews]
                assert task.ramps == pytest.approx((settings.ramp(slews[point[0]]), settings.ramp(slews[point[1]])))
            # unequal values, so that a neighbour taken from the wrong point would show
            value = 0.01 * (7 * point[0] + 3 * point[1]) if point else 0.3
            found[key] = Boundary(value, value - 0.001, 9)
    points = {key[2] for key in found if key[2] is not None}
    assert points == {(row, column) for row in range(3) for column in range(3)}
    groups, widths = register.constraint_groups(one, settings, found)
    assert [len(group.rise or group.fall) for group in groups] == [3, 3, 3, 3]
    assert groups[0].rise[1][2] == pytest.approx(0.01 * (7 + 6))
    assert groups[0].rise[2][1] == pytest.approx(0.01 * (14 + 3))


# clear pulses at both clock levels

def pulse_values(clock_low, clock_high):
    found = {(kind, True, None): Boundary(0.25, 0.249, 9) for kind in ("clock_high", "clock_low")}
    found[("clear_clock_low", True, None)] = Boundary(clock_low, clock_low - 0.001, 9)
    found[("clear_clock_high", True, None)] = Boundary(clock_high, clock_high - 0.001, 9)
    for kind, rises in register.kinds(register.Pins(("D", "CLK", "RN"), ("Q",), "D", "CLK", "RN", 0, "Q")):
        for point in [(row, column) for row in range(3) for column in range(3)]:
            found[(kind, rises, point)] = Boundary(0.1, 0.099, 9)
    return found


@pytest.mark.parametrize("clock_low, clock_high", [(0.168, 0.208), (0.208, 0.168)])
def test_the_clear_width_is_the_larger_of_both_clock_levels(settings, clock_low, clock_high):
    _, widths = register.constraint_groups(plan(settings), settings, pulse_values(clock_low, clock_high))
    assert widths["RN"] == {"low": 0.208}
    assert widths["CLK"] == {"high": 0.25, "low": 0.25}


def test_a_missing_clear_pulse_search_fails(settings):
    found = pulse_values(0.168, 0.208)
    del found[("clear_clock_high", True, None)]
    with pytest.raises(KeyError):
        register.constraint_groups(plan(settings), settings, found)


def test_each_clear_pulse_search_is_planned_once_with_its_own_delay(settings):
    one = plan(settings)
    tasks = dict(register.phase_tasks(one, settings, 0, {}, "ngspice"))
    slew, load = settings.constraints.pulse_slew, settings.constraints.load
    for kind, level in register.CLEAR_PULSES.items():
        assert tasks[(kind, True, None)].reference == pytest.approx(one.timing["clear_fall"][level][slew][load])
        assert tasks[(kind, True, None)].folder == Path("runs") / kind


@pytest.mark.parametrize("kind, clock_at_pulse", [("clear_clock_low", 0), ("clear_clock_high", 1)])
def test_the_clock_holds_its_level_through_the_clear_pulse(settings, kind, clock_at_pulse):
    pins = plan(settings).pins
    ramp = settings.ramp(settings.slews[0])
    waves, expect, stop = register.trial(kind, True, 0.2, (ramp, ramp), pins, settings, 0.3)
    start, end = expect.related_time, expect.related_time + 0.2
    clock = waves["CLK"]
    # the 1 is stored first, and no clock edge falls inside the pulse or after it
    assert waves["D"].start == 1 and not waves["D"].edges
    assert clock.level(1.0 + ramp) == 1
    assert clock.level(start) == clock_at_pulse == clock.level(stop)
    assert all(middle < start - ramp for middle, _ in clock.edges)
    assert waves["RN"].level(start + 0.01) == 0 and waves["RN"].level(end + ramp) == 1
    assert (expect.before, expect.after) == (1, 0)

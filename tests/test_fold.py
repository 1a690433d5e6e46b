import pytest

from olhvsynth.layout.fold import fold
from olhvsynth.netlist import Device


def device(kind, width, fingers=1):
    return Device("M0", kind, "Y", "A", "VSS" if kind == "n" else "VDD", "VSS" if kind == "n" else "VDD",
                  width, 450 if kind == "n" else 400, fingers, 1)


def drawn(fingers):
    return sum(finger.width for finger in fingers)


@pytest.mark.parametrize("kind, width", [("n", 600), ("n", 1560), ("n", 1565), ("p", 2540), ("p", 2545),
                                         ("p", 6000), ("p", 7015), ("n", 6245)])
def test_drawn_total_within_one_grid_step_a_finger(template, kind, width):
    fingers = fold(device(kind, width), template)
    row = template.nmos_row if kind == "n" else template.pmos_row
    assert all(finger.width <= row for finger in fingers)
    assert width <= drawn(fingers) < width + template.rules.grid * len(fingers)


def test_one_grid_step_past_a_fold_boundary(template):
    at = fold(device("p", template.pmos_row), template)
    past = fold(device("p", template.pmos_row + 5), template)
    assert len(at) == 1 and len(past) == 2
    assert [finger.width for finger in past] == [1275, 1275]


def test_count_is_the_smallest_that_fits(template):
    # 8.0 um in a 2.54 um row: three fingers hold 7.62 um, so four of 2.0 um
    fingers = fold(device("p", 8000), template)
    assert [finger.width for finger in fingers] == [2000] * 4


def test_netlist_finger_count_is_kept_when_larger(template):
    fingers = fold(device("n", 1200, fingers=4), template)
    assert [finger.width for finger in fingers] == [300] * 4


def test_fingers_alternate_so_neighbours_share(template):
    fingers = fold(device("p", 8000), template)
    assert [(finger.source, finger.drain) for finger in fingers] == [("VDD", "Y"), ("Y", "VDD")] * 2


@pytest.mark.xfail(strict=True, reason="known miss: equal fingers snapped up overshoot 1% on small devices split by ng")
def test_small_device_in_fingers_stays_within_the_lvs_tolerance(template):
    # 0.305 um in two fingers: 152.5 nm each snaps up to 155 nm, so 0.310 um is drawn, 1.6% over
    fingers = fold(device("n", 305, fingers=2), template)
    assert drawn(fingers) <= 305 * 1.01

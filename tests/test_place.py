import math
import types

import pytest

from olhvsynth.layout.fold import Finger, fold_all
from olhvsynth.netlist import read
from olhvsynth.layout.geometry import LayoutError, halves
from olhvsynth.layout.place import PlaceError, contact_gap, place

from conftest import CASES


def cell(tmp_path, rules, name, devices, function):
    ports = sorted({word for line in devices for word in line.split()[1:4]} - {"VDD", "VSS", "X", "Z"})
    (tmp_path / f"{name}.cdl").write_text(
        f".SUBCKT {name} {' '.join(ports)} VDD VSS\n*.PININFO "
        + " ".join(f"{port}:{'O' if port == 'Y' else 'I'}" for port in ports) + " VDD:B VSS:B\n"
        + "\n".join(devices) + "\n.ENDS\n")
    (tmp_path / f"{name}.toml").write_text(f'[function]\nY = "{function}"\n')
    return read(tmp_path / f"{name}.cdl", rules)


def test_contact_gap_widens_below_a_landing(rules):
    # Cnt_a + 2 Cnt_c = 0.30 um holds a contact; below it the landing keeps Gat_d + Cnt_c (0.14 um)
    class Finger:
        def __init__(self, width):
            self.width = width
    assert contact_gap(Finger(300), rules) == rules["Cnt_f"] == 110
    assert contact_gap(Finger(295), rules) == rules["Gat_d"] + rules["Cnt_c"] == 140


def test_a_contact_between_a_narrow_and_a_wide_finger_keeps_each_distance(rules, template, tmp_path):
    # two NMOS in parallel on Y, one of them narrow; the PMOS pair in series shares X without a contact
    nor = cell(tmp_path, rules, "NOR", [
        "MN0 Y A VSS VSS sg13_hv_nmos w=0.2u l=0.45u", "MN1 Y B VSS VSS sg13_hv_nmos w=1.2u l=0.45u",
        "MP0 Y A X VDD sg13_hv_pmos w=2.0u l=0.4u", "MP1 X B VDD VDD sg13_hv_pmos w=2.0u l=0.4u"], "!(A | B)")
    placement = place(fold_all(nor, template), nor, template)
    assert placement.breaks == 0
    first, second = placement.columns
    strip = next(strip for strip in placement.strips if strip.kind == "n")
    node = next(node for node in strip.nodes if node.net == "Y")
    narrow, wide = (first, second) if first.n.finger.width == 200 else (second, first)
    half = rules["Cnt_a"] // 2
    near, far = sorted((narrow, wide), key=lambda column: column.x)
    gaps = {near.gate: node.x - half - (near.x + near.length - near.length // 2),
            far.gate: (far.x - far.length // 2) - (node.x + half)}
    assert gaps[narrow.gate] == 140
    assert gaps[wide.gate] == 110
    assert far.x - near.x == 450 + 140 + 160 + 110


def test_narrow_fingers_widen_the_strip_ends(rules, template):
    at_rule = read(CASES / "INV_FINGER_AT_RULE.cdl", rules)
    placement = place(fold_all(at_rule, template), at_rule, template)
    strip = next(strip for strip in placement.strips if strip.kind == "n")
    column = placement.columns[0]
    assert column.x - column.length // 2 - strip.left == 140 + 160 + 70


def test_a_column_with_one_narrow_finger_lines_up_its_contacts(rules, template, tmp_path):
    # a 0.15 um NMOS under a 1.665 um PMOS: both drains of Y sit at one x, so one Metal1 strip joins them
    inverter = cell(tmp_path, rules, "INVN", ["MN0 Y A VSS VSS sg13_hv_nmos w=0.15u l=0.45u",
                                              "MP0 Y A VDD VDD sg13_hv_pmos w=1.665u l=0.4u"], "!A")
    placement = place(fold_all(inverter, template), inverter, template)
    drains = {strip.kind: node.x for strip in placement.strips for node in strip.nodes if node.net == "Y"}
    assert drains["n"] == drains["p"]
    column = placement.columns[0]
    assert drains["n"] - (column.x + column.length - column.length // 2) == 140 + 80


def series_space(rules, template, tmp_path, first, second):
    # series stacks of A and B on both types, so only the uncontacted X and Z set the gap
    stack = cell(tmp_path, rules, "STACK", [
        f"MN0 Y A X VSS sg13_hv_nmos w={first}u l=0.45u", f"MN1 X B VSS VSS sg13_hv_nmos w={second}u l=0.45u",
        "MP0 Y A Z VDD sg13_hv_pmos w=1.0u l=0.4u", "MP1 Z B VDD VDD sg13_hv_pmos w=1.0u l=0.4u"], "!(A & B)")
    placement = place(fold_all(stack, template), stack, template)
    left, right = placement.columns
    return (right.x - right.length // 2) - (left.x + left.length - left.length // 2)


def test_a_series_node_between_unequal_fingers_leaves_room_for_the_step(rules, template, tmp_path):
    # the wider finger keeps Act_c (0.23 um) past its gate and ends Gat_d (0.07 um) before the other one
    assert series_space(rules, template, tmp_path, 1.2, 1.2) == rules["Gat_b1"] == 250
    assert series_space(rules, template, tmp_path, 1.2, 1.195) == rules["Act_c"] + rules["Gat_d"] == 300
    assert series_space(rules, template, tmp_path, 0.2, 1.2) == 300
    assert series_space(rules, template, tmp_path, 1.2, 0.2) == 300


def test_gate_halves_keep_the_centre_and_both_edges_on_the_grid():
    assert halves(450, 5) == (225, 225)
    assert halves(400, 5) == (200, 200)
    # an odd number of grid steps: the left half takes the odd step
    assert halves(455, 5) == (230, 225)
    assert halves(405, 5) == (205, 200)


def test_odd_gate_lengths_place_on_the_grid(rules, template, tmp_path):
    odd = cell(tmp_path, rules, "ODD", ["MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.455u",
                                        "MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.405u"], "!A")
    placement = place(fold_all(odd, template), odd, template)
    column = placement.columns[0]
    assert column.x % rules.grid == 0
    assert all(edge % rules.grid == 0 for edge in column.edges(rules.grid))
    assert all(node.x % rules.grid == 0 for strip in placement.strips for node in strip.nodes)


def three_columns():
    # A on both types, B on NMOS alone, C with an NMOS whose source is its drain (a gate capacitor)
    fingers = [
        Finger("MN0", 0, "n", "Y", "A", "VSS", 600, 450), Finger("MP0", 0, "p", "Y", "A", "VDD", 1800, 400),
        Finger("MN1", 0, "n", "Y", "B", "VSS", 600, 450),
        Finger("MN2", 0, "n", "Z", "C", "Z", 600, 450), Finger("MP2", 0, "p", "Y", "C", "VDD", 1800, 400),
    ]
    return fingers, types.SimpleNamespace(name="THREE", ports=["A", "B", "C", "Y", "VDD", "VSS"])


# 3! orders of the columns, times the turns: A 2 x 2, B 2 x 1 (no PMOS), C 1 x 2 (source == drain)
THREE_ORDERS = math.factorial(3) * (2 * 2) * (2 * 1) * (1 * 2)


def test_orders_examined_are_every_permutation_with_every_turn(template):
    fingers, cell = three_columns()
    assert THREE_ORDERS == 96
    assert place(fingers, cell, template).examined == 96


def test_a_limit_equal_to_the_orders_finishes(template):
    fingers, cell = three_columns()
    assert place(fingers, cell, template, limit=THREE_ORDERS).examined == THREE_ORDERS


def test_a_limit_one_below_the_orders_stops(template):
    fingers, cell = three_columns()
    with pytest.raises(PlaceError, match="^THREE: placement stopped after 95 orders without finishing; "
                                         "the exhaustive placer cannot order 3 columns$") as stopped:
        place(fingers, cell, template, limit=THREE_ORDERS - 1)
    assert stopped.value.examined == 95
    assert isinstance(stopped.value, LayoutError)


def test_a_negative_limit_stops_at_once(template):
    fingers, cell = three_columns()
    with pytest.raises(PlaceError, match="after 0 orders"):
        place(fingers, cell, template, limit=-1)

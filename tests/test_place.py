import itertools
import math
import subprocess
import sys
import types

import pytest

from olhvsynth import cli
from olhvsynth.layout.fold import Finger, fold_all
from olhvsynth.netlist import read
from olhvsynth.layout.geometry import LayoutError, halves
from olhvsynth.layout import place as placer
from olhvsynth.layout.place import (LIMIT, PlaceError, Side, contact_gap, evaluate, net_degrees, order_count, orders,
                                    pair_columns, place)

from conftest import CASES, ROOT

PLACER = CASES / "placer"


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


def test_order_count_is_the_hand_count():
    fingers, _ = three_columns()
    assert THREE_ORDERS == 96
    assert order_count(pair_columns(fingers)) == 96


def test_orders_examined_are_every_permutation_with_every_turn(template):
    fingers, cell = three_columns()
    assert place(fingers, cell, template).examined == 96
    assert len(set(orders(pair_columns(fingers)))) == 96


def mirrored(order):
    return tuple(tuple(side and Side(side.finger, side.right, side.left) for side in column) for column in reversed(order))


def test_a_tie_goes_to_the_earlier_order(template):
    # an order and its mirror image have the same breaks and width
    fingers, cell = three_columns()
    degree = net_degrees(fingers, cell)
    first = next(orders(pair_columns(fingers)))
    mirror = mirrored(first)
    assert mirror != first
    forward, examined = evaluate([first, mirror], degree, template)
    backward, _ = evaluate([mirror, first], degree, template)
    assert examined == 2
    assert forward[:2] == backward[:2]
    assert [(column.n, column.p) for column in forward[2]] == list(first)
    assert [(column.n, column.p) for column in backward[2]] == list(mirror)


def test_evaluate_counts_only_what_it_is_given(template):
    fingers, cell = three_columns()
    best, examined = evaluate(itertools.islice(orders(pair_columns(fingers)), 10), net_degrees(fingers, cell), template)
    assert examined == 10 and best is not None
    assert evaluate([], net_degrees(fingers, cell), template) == (None, 0)


def test_a_limit_equal_to_the_orders_finishes(template):
    fingers, cell = three_columns()
    assert place(fingers, cell, template, limit=THREE_ORDERS).examined == THREE_ORDERS


def test_a_limit_one_below_the_orders_stops_before_the_search(template):
    fingers, cell = three_columns()
    with pytest.raises(PlaceError) as stopped:
        place(fingers, cell, template, limit=THREE_ORDERS - 1)
    assert str(stopped.value) == ("THREE: 96 orders for 3 columns are more than the placer's limit of 95; "
                                  "the limit can be raised with --placer-limit")
    assert (stopped.value.examined, stopped.value.needed) == (0, 96)
    assert isinstance(stopped.value, LayoutError)


def test_a_negative_limit_stops_at_once(template):
    fingers, cell = three_columns()
    with pytest.raises(PlaceError, match="limit of -1;") as stopped:
        place(fingers, cell, template, limit=-1)
    assert stopped.value.examined == 0


def placer_case(name, template):
    cell = read(PLACER / f"{name}.cdl", template.rules)
    return cell, fold_all(cell, template)


def test_seven_columns_are_refused_at_the_default_limit(template):
    # the A column and six fingers of X1, each an NMOS and a PMOS with two turns
    cell, fingers = placer_case("C07_BUF_F6", template)
    needed = math.factorial(7) * 4 ** 7
    assert needed == 82_575_360 > LIMIT
    with pytest.raises(PlaceError, match="^C07_BUF_F6: 82,575,360 orders for 7 columns are more than the placer's "
                                         "limit of 3,000,000; the limit can be raised with --placer-limit$") as stopped:
        place(fingers, cell, template)
    assert (stopped.value.examined, stopped.value.needed) == (0, needed)


def test_six_columns_pass_the_default_limit(template, monkeypatch):
    # A and B have two columns each, C and X1 one; the search itself is cut to its first 100 orders
    cell, fingers = placer_case("C06_MAJ3", template)
    assert order_count(pair_columns(fingers)) == math.factorial(6) * 4 ** 6 == 2_949_120 <= LIMIT
    every = placer.orders
    monkeypatch.setattr(placer, "orders", lambda pairs: itertools.islice(every(pairs), 100))
    assert place(fingers, cell, template).examined == 100


def test_the_command_line_reports_a_refused_cell(tmp_path):
    command = [sys.executable, "-m", "olhvsynth", str(PLACER / "C07_BUF_F6.cdl"),
               "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stderr == ("olhvsynth: C07_BUF_F6: 82,575,360 orders for 7 columns are more than the placer's limit "
                           "of 3,000,000; the limit can be raised with --placer-limit\n")
    assert done.stdout == "" and not list(tmp_path.iterdir())


def test_the_placer_limit_option_reaches_the_placer(tmp_path, capsys):
    # INV_X1 is one column of an NMOS and a PMOS finger: 2 x 2 orders
    folders = ["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    assert cli.main([str(ROOT / "cells/INV_X1.cdl"), *folders, "--placer-limit", "3"]) == 1
    assert "INV_X1: 4 orders for 1 column are more than the placer's limit of 3;" in capsys.readouterr().err
    assert cli.main([str(ROOT / "cells/INV_X1.cdl"), *folders, "--placer-limit", "4"]) == 0


@pytest.mark.parametrize("value, reason", [("-1", "-1 is negative"), ("x", "'x' is not a whole number"),
                                           ("2.5", "'2.5' is not a whole number")])
def test_a_bad_placer_limit_is_refused(value, reason, capsys):
    with pytest.raises(SystemExit) as refused:
        cli.main([str(ROOT / "cells/INV_X1.cdl"), "--placer-limit", value])
    assert refused.value.code == 2
    assert f"argument --placer-limit: {reason}" in capsys.readouterr().err


def test_fewer_breaks_then_narrower_wins_in_either_order(template):
    fingers, cell = three_columns()
    degree = net_degrees(fingers, cell)
    scored = []
    for order in orders(pair_columns(fingers)):
        best, _ = evaluate([order], degree, template)
        scored.append((best[0], best[1], order))
    fewer = next((a, b) for a in scored for b in scored if a[0] < b[0])
    narrower = next((a, b) for a in scored for b in scored if a[0] == b[0] and a[1] < b[1])
    for better, worse in (fewer, narrower):
        for sequence in ([better[2], worse[2]], [worse[2], better[2]]):
            best, _ = evaluate(sequence, degree, template)
            assert best[:2] == better[:2]
            assert [(column.n, column.p) for column in best[2]] == list(better[2])

import dataclasses
import itertools
import os
import subprocess
import sys

import pytest

from olhvsynth import cli, synth
from olhvsynth.layout.bound import bound
from olhvsynth.layout.fold import Finger, fold_all
from olhvsynth.layout.geometry import LayoutError, halves
from olhvsynth.layout.place import (KEEP, LIMIT, ChainSearch, Column, Context, Counter, PlaceError, Side,
                                    StageSearch, contact_gap, count_breaks, end, end_reach, joins, lay_out,
                                    net_degrees, placements, place, spacing)
from olhvsynth.layout.stages import column_count, split
from olhvsynth.netlist import read

from conftest import CASES, ROOT

PLACE = CASES / "place"
PLACER = CASES / "placer"
CELLS = ROOT / "cells"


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


def case(name, template, folder=PLACE):
    cell = read(folder / f"{name}.cdl", template.rules)
    return cell, fold_all(cell, template)


def turns(finger):
    if finger is None:
        return [None]
    return [Side(finger, finger.source, finger.drain)] + ([Side(finger, finger.drain, finger.source)]
                                                          if finger.source != finger.drain else [])


def every_order(stage):
    """Every column sequence of a stage: every way to pair the NMOS and PMOS fingers of a gate, with the
    rest alone, in every order and with every turn."""
    by_gate = {}
    for finger in stage:
        by_gate.setdefault(finger.gate, ([], []))[finger.kind == "p"].append(finger)
    groupings = []
    for gate in sorted(by_gate):
        n, p = by_gate[gate]
        if len(n) >= len(p):
            groupings.append([list(zip(chosen, p)) + [(finger, None) for finger in n if finger not in chosen]
                              for chosen in itertools.permutations(n, len(p))])
        else:
            groupings.append([list(zip(n, chosen)) + [(None, finger) for finger in p if finger not in chosen]
                              for chosen in itertools.permutations(p, len(n))])
    for grouping in itertools.product(*groupings):
        for order in itertools.permutations([pair for group in grouping for pair in group]):
            for turned in itertools.product(*[list(itertools.product(turns(n), turns(p))) for n, p in order]):
                yield [Column(n=n, p=p) for n, p in turned]


def context(cell, fingers, template, limit=LIMIT):
    return Context(template, net_degrees(fingers, cell), Counter(cell.name, limit))


def sides(placement):
    return [(column.gate, column.n and (column.n.finger.device, column.n.left, column.n.right),
             column.p and (column.p.finger.device, column.p.left, column.p.right), column.x)
            for column in placement.columns]


# placement of whole cells

def test_maj3_shares_every_column_without_a_break(template):
    cell, fingers = case("MAJ3_X1", template, CELLS)
    placement = place(fingers, cell, template)
    assert len(placement.columns) == 6
    assert all(column.n and column.p for column in placement.columns)
    assert placement.breaks == 0
    assert [strip.kind for strip in placement.strips] == ["n", "p"]
    # 6 x 0.45 + one uncontacted gap 0.25 + four contacted 0.38 + two ends of 0.105 + 0.34 um
    assert placement.width == 5360 and template.sites(placement.width) == 12


def test_xor2_gets_its_one_forced_break_in_the_pmos(template):
    # the PMOS graph has four odd nets (VDD, P2, N1, Y), so it needs two strips; the NMOS graph has none
    cell, fingers = case("XOR2_X1", template, CELLS)
    placement = place(fingers, cell, template)
    assert placement.breaks == 1
    assert [strip.kind for strip in placement.strips] == ["n", "p", "p"]
    assert len(placement.columns) == 5 and all(column.n and column.p for column in placement.columns)
    assert template.sites(placement.width) == 11


LIBRARY = {
    "XOR2_X1": [("A", ("MN0", "VSS", "N1"), ("MP0", "VDD", "P1"), 670),
                ("B", ("MN1", "N1", "VSS"), ("MP1", "P1", "N1"), 1500),
                ("B", ("MN3", "VSS", "N2"), ("MP3", "P2", "VDD"), 2840),
                ("A", ("MN2", "N2", "Y"), ("MP2", "VDD", "P2"), 3670),
                ("N1", ("MN4", "Y", "VSS"), ("MP4", "P2", "Y"), 4500)],
    "MAJ3_X1": [("C", ("MN2", "X1", "CN"), ("MP2", "X3", "CN"), 670),
                ("B", ("MN4", "CN", "X2"), ("MP4", "CN", "X4"), 1500),
                ("A", ("MN3", "X2", "VSS"), ("MP3", "X4", "VDD"), 2200),
                ("B", ("MN1", "VSS", "X1"), ("MP1", "VDD", "X3"), 3030),
                ("A", ("MN0", "X1", "VSS"), ("MP0", "X3", "VDD"), 3860),
                ("CN", ("MN5", "VSS", "Y"), ("MP5", "VDD", "Y"), 4690)],
}


@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_library_cells_keep_their_placement(template, name):
    # the placements that the library cells were built and signed off with
    cell, fingers = case(name, template, CELLS)
    assert sides(place(fingers, cell, template)) == LIBRARY[name]


@pytest.mark.parametrize("name", ["TIEHI_R", "TIELO_R"])
def test_a_tie_cell_shares_one_column(template, name):
    # the diode-connected device and the output device share no diffusion, only their gate X
    cell, fingers = case(name, template)
    placement = place(fingers, cell, template)
    assert [(column.gate, bool(column.n), bool(column.p)) for column in placement.columns] == [("X", True, True)]
    assert placement.breaks == 0
    assert template.sites(placement.width) == 3 == bound(fingers, cell, template).sites


@pytest.mark.parametrize("name, nodes, breaks, sites", [("INV_CHAIN12", 8_844, 10, 28),
                                                         ("INV_CHAIN16", 18_148, 14, 37)])
def test_a_long_chain_of_inverters_places_well_within_the_limit(template, name, nodes, breaks, sites):
    # Every inverter has end keys of its own, but they fall into two groups (fingers narrower than a
    # contact landing or not), so the chain search has few states. Breaks and sites meet the bound.
    cell, fingers = case(name, template)
    placement = place(fingers, cell, template)
    assert placement.examined == nodes < LIMIT // 50
    assert (placement.breaks, template.sites(placement.width)) == (breaks, sites)
    least = bound(fingers, cell, template)
    assert (least.breaks, least.sites) == (breaks, sites)


def test_two_stages_meet_on_a_shared_supply(template):
    cell, fingers = case("BUF_X1", template)
    assert len(split(fingers)) == 2
    placement = place(fingers, cell, template)
    assert placement.breaks == 0
    assert [strip.kind for strip in placement.strips] == ["n", "p"]
    middle = {strip.kind: strip.nodes[1].net for strip in placement.strips}
    assert middle == {"n": "VSS", "p": "VDD"}
    assert placement.width == 2 * 450 + 380 + 2 * (105 + 340)


def test_lone_columns_only_where_a_gate_has_more_fingers_of_one_type(template):
    # A and B have NMOS only and the keeper (gate Y) PMOS only, while CLK and D have one of each
    cell, fingers = case("DOMOR2_X1", template)
    placement = place(fingers, cell, template)
    lone = sorted(column.gate for column in placement.columns if not (column.n and column.p))
    assert lone == ["A", "B", "Y"]
    assert len(placement.columns) == 5 == sum(column_count(stage) for stage in split(fingers))


def test_device_order_in_the_netlist_does_not_change_the_placement(template, tmp_path):
    text = (CELLS / "MAJ3_X1.cdl").read_text().splitlines()
    devices = [line for line in text if line.startswith("M")]
    others = [line for line in text if not line.startswith("M")]
    (tmp_path / "MAJ3_X1.cdl").write_text("\n".join(others[:-1] + devices[::-1] + others[-1:]) + "\n")
    (tmp_path / "MAJ3_X1.toml").write_text((CELLS / "MAJ3_X1.toml").read_text())
    found = []
    for folder in (CELLS, tmp_path):
        cell, fingers = case("MAJ3_X1", template, folder)
        found.append(sides(place(fingers, cell, template)))
    assert found[0] == found[1]


# stages

def finger(text):
    device, kind, drain, gate, source = text.split()
    return Finger(device, 0, kind, drain, gate, source, 600, 450)


def devices(stages):
    return [sorted(finger.device for finger in stage) for stage in stages]


@pytest.mark.parametrize("n, p", [(2, 1), (1, 2)])
def test_lone_fingers_of_a_gate_in_two_groups_join_them(n, p):
    # X joins the NMOS of A only, Z the PMOS of A only
    fingers = [finger(f"MN{index} n X A VSS") for index in range(n)] + [finger(f"MP{index} p Z A VDD")
                                                                       for index in range(p)]
    stages = split(fingers)
    assert len(stages) == 1
    assert column_count(stages[0]) == max(n, p)


@pytest.mark.parametrize("extra, count", [(0, 2), (1, 1)])
def test_a_gate_without_lone_fingers_in_a_group_joins_nothing(extra, count):
    # X holds one NMOS and one PMOS of A, so neither is lone and the lone PMOS on Z stays apart; a second
    # NMOS on X is lone and joins it
    fingers = [finger("MN0 n X A VSS"), finger("MP0 p X A VDD"), finger("MP1 p Z A VDD")]
    fingers += [finger("MN1 n X A VSS")][:extra]
    assert len(split(fingers)) == count


def test_lone_fingers_of_one_type_in_two_groups_join_nothing():
    fingers = [finger("MN0 n X A VSS"), finger("MN1 n Z A VSS"), finger("MP0 p W B VDD"), finger("MP1 p V B VDD")]
    assert sorted(devices(split(fingers))) == [["MN0"], ["MN1"], ["MP0"], ["MP1"]]


def test_groups_join_through_one_another():
    # X holds the lone NMOS of A and the lone PMOS of B, Z the lone PMOS of A and W the lone NMOS of B;
    # V is an inverter of its own
    fingers = [finger("MN0 n X A VSS"), finger("MP1 p X B VDD"), finger("MP0 p Z A VDD"), finger("MN1 n W B VSS"),
               finger("MN2 n V C VSS"), finger("MP2 p V C VDD")]
    assert devices(split(fingers)) == [["MN0", "MN1", "MP0", "MP1"], ["MN2", "MP2"]]
    for turned in (fingers[::-1], fingers[2:] + fingers[:2]):
        assert split(turned) == split(fingers)


# the searches against every order

@pytest.mark.parametrize("name, folder", [("C04_AOI22", PLACER), ("XOR2_X1", CELLS), ("DOMOR2_X1", PLACE),
                                          ("TIEHI_R", PLACE), ("ODNP3_X1", PLACE)])
def test_each_stage_keeps_the_best_of_every_order_for_each_pair_of_ends(template, name, folder):
    cell, fingers = case(name, template, folder)
    degree = net_degrees(fingers, cell)
    for stage in split(fingers):
        best = {}
        for columns in every_order(stage):
            cost = (count_breaks(columns), lay_out(columns, degree, template))
            key = (end(columns[0], "left", template.rules), end(columns[-1], "right", template.rules))
            best[key] = min(best.get(key, cost), cost)
        kept = StageSearch(stage, context(cell, fingers, template)).run()
        assert {(order.left, order.right): (order.breaks, order.width) for order in kept} == best


@pytest.mark.parametrize("name", ["BUF_X1", "INV2_ODN_X1", "DOMOR2_X1", "TIELO_R", "ODNP3_X1"])
def test_the_chain_is_the_best_of_every_order_that_keeps_stages_together(template, name):
    cell, fingers = case(name, template)
    degree = net_degrees(fingers, cell)
    stages = split(fingers)
    orders = [list(every_order(stage)) for stage in stages]
    best = None
    for sequence in itertools.permutations(range(len(stages))):
        for chosen in itertools.product(*[orders[index] for index in sequence]):
            columns = [Column(n=column.n, p=column.p) for order in chosen for column in order]
            cost = (count_breaks(columns), lay_out(columns, degree, template))
            best = min(best or cost, cost)
    placement = place(fingers, cell, template)
    assert (placement.breaks, placement.width) == best


@pytest.mark.xfail(strict=True, reason="columns pair fingers within a stage, so XOR2_X1 stops at 5,170 nm")
def test_xor2_reaches_the_best_order_of_all(template):
    # Pairing the NOR's NMOS of A and B with the AOI's PMOS of A and B gives 5,040 nm, the bound, which a
    # search over every order of the whole cell finds. Both widths are 11 sites.
    cell, fingers = case("XOR2_X1", template, CELLS)
    assert place(fingers, cell, template).width == 5040


# choices between unequal and equal costs

def stage_search(template, keep=1):
    cell, fingers = case("C03_NAND3", template, PLACER)
    search = StageSearch(split(fingers)[0], context(cell, fingers, template), keep)
    # three orders with the same ends, which differ in the turns of the middle column
    first = [next(index for index, choice in enumerate(search.choices) if choice.gate == gate) for gate in range(3)]
    middles = [index for index, choice in enumerate(search.choices) if choice.gate == 1 and index != first[1]]
    second, third = (first[:1] + [middle] + first[2:] for middle in middles[:2])
    return search, first, second, third


def kept(search, sequence):
    key = (search.choices[sequence[0]].left, search.choices[sequence[-1]].right)
    return [(cost, list(order)) for cost, _, order in search.best[key]]


@pytest.mark.parametrize("better, worse", [((0, 3000), (1, 2500)), ((1, 2500), (1, 2600))])
def test_a_stage_keeps_fewer_breaks_then_narrower_in_either_order(template, better, worse):
    for costs in ((better, worse), (worse, better)):
        search, first, second, _ = stage_search(template, keep=2)
        for sequence, cost in zip((first, second), costs):
            search.sequence = sequence
            search.register(*cost)
        assert kept(search, first) == [(better, first if costs[0] == better else second)]


@pytest.mark.parametrize("keep", [1, 2])
def test_a_stage_keeps_the_first_of_equal_orders_and_ties_up_to_keep(template, keep):
    search, first, second, third = stage_search(template, keep)
    assert len({tuple(first), tuple(second), tuple(third)}) == 3
    for sequence in (first, second, third):
        search.sequence = sequence
        search.register(0, 3000)
    assert kept(search, first) == [((0, 3000), first), ((0, 3000), second)][:keep]


def chain_search(template, costs, keep=KEEP):
    """A chain search over BUF_X1, whose first stage is held to copies of its order in the best chain that
    cost the given (breaks, nm) more, and whose second stage is held to its own order there."""
    cell, fingers = case("BUF_X1", template)
    shared = context(cell, fingers, template)
    kept = [StageSearch(stage, shared, KEEP).run() for stage in split(fingers)]
    first, second = ChainSearch(kept, shared, 1).run()[0]
    assert first in kept[0] and second in kept[1]
    copies = [dataclasses.replace(first, breaks=first.breaks + breaks, span=first.span + nm) for breaks, nm in costs]
    return ChainSearch([copies, [second]], shared, keep), copies


@pytest.mark.parametrize("better, worse", [
    ((0, 600), (1, 0)),         # fewer breaks, though 2,770 nm is a site more than 2,170
    ((0, 0), (0, 240)),         # 5 sites against 6
    ((0, 0), (0, 100)),         # both 5 sites: kept, narrower first
])
def test_the_chain_keeps_fewer_breaks_then_sites_then_narrower_in_either_order(template, better, worse):
    for costs in ((better, worse), (worse, better)):
        search, copies = chain_search(template, costs)
        chains = search.run()
        winner = copies[costs.index(better)]
        assert chains[0][0] is winner
        same_sites = better[0] == worse[0] and template.sites(2170 + better[1]) == template.sites(2170 + worse[1])
        assert [chain[0] for chain in chains] == ([winner, copies[costs.index(worse)]] if same_sites else [winner])


@pytest.mark.parametrize("keep", [1, 2, 3])
def test_the_chain_keeps_the_first_of_equal_chains_and_at_most_keep(template, keep):
    search, copies = chain_search(template, [(0, 0)] * 3, keep)
    assert [chain[0] for chain in search.run()] == copies[:keep]


def inverters(tmp_path, widths):
    """Inverters in series from A to Y, with the NMOS and PMOS widths of each in um."""
    nets = ["A"] + [f"X{index}" for index in range(1, len(widths))] + ["Y"]
    lines = [".SUBCKT CHAIN A Y VDD VSS", "*.PININFO A:I Y:O VDD:B VSS:B"]
    for index, (n, p) in enumerate(widths):
        lines += [f"MN{index} {nets[index + 1]} {nets[index]} VSS VSS sg13_hv_nmos w={n}u l=0.45u",
                  f"MP{index} {nets[index + 1]} {nets[index]} VDD VDD sg13_hv_pmos w={p}u l=0.4u"]
    (tmp_path / "CHAIN.cdl").write_text("\n".join(lines + [".ENDS"]) + "\n")
    (tmp_path / "CHAIN.toml").write_text(f'[function]\nY = "{"!" * (len(widths) % 2)}A"\n')
    return tmp_path


def every_chain(kept, context):
    """Every chain of kept orders that the search counts (the first stage before the last, or a lone stage
    with supplies on the left), with its breaks, width and the junction, stage and position of each order."""
    rules, degree = context.rules, context.degree
    for stages in itertools.permutations(range(len(kept))):
        if stages[0] > stages[-1]:
            continue
        for positions in itertools.product(*(range(len(kept[stage])) for stage in stages)):
            orders = [kept[stage][position] for stage, position in zip(stages, positions)]
            if len(kept) == 1 and orders[0].left < orders[0].right:
                continue
            breaks, width, sequence, previous = 0, context.margin, [], None
            for stage, position, order in zip(stages, positions, orders):
                joined, space = joins(previous, order.columns[0]), spacing(previous, order.columns[0], degree, rules)
                breaks += joined + order.breaks
                width += space + order.span
                sequence.append((joined, space, stage, position))
                previous = order.columns[-1]
            yield (breaks, width + end_reach(previous, rules) + context.margin, sequence), orders


@pytest.mark.parametrize("name, folder", [("BUF_X1", PLACE), ("INV2_ODN_X1", PLACE), ("DOMOR2_X1", PLACE),
                                          ("TIEHI_R", PLACE), ("XOR2_X1", CELLS), ("C08_AOI22_AOI22", PLACER),
                                          ("C10_MAJ3_AOI22", PLACER), ("CHAIN", None)])
def test_the_chains_are_the_first_of_every_chain_in_cost_and_then_junction_order(template, tmp_path, name, folder):
    # four inverters of unequal widths, two of them narrower than a contact landing
    folder = folder or inverters(tmp_path, [(0.16, 0.2), (0.6, 1.8), (0.29, 0.9), (1.56, 2.5)])
    cell, fingers = case(name, template, folder)
    shared = context(cell, fingers, template)
    kept = [StageSearch(stage, shared, KEEP).run() for stage in split(fingers)]
    ranked = sorted(every_chain(kept, shared), key=lambda chain: chain[0])
    best = (ranked[0][0][0], template.sites(ranked[0][0][1]))
    expected = [orders for (breaks, width, _), orders in ranked if (breaks, template.sites(width)) == best]
    for keep in (1, 3, KEEP):
        found = ChainSearch(kept, shared, keep).run()
        assert [list(map(id, chain)) for chain in found] == [list(map(id, chain)) for chain in expected[:keep]]


@pytest.mark.parametrize("name", ["DOMOR2_X1", "INV_CHAIN16"])
def test_equal_orders_resolve_the_same_way_in_every_run(name):
    script = ("import sys; from olhvsynth.rules import Rules; from olhvsynth.template import load; "
              "from olhvsynth.netlist import read; from olhvsynth.layout.fold import fold_all; "
              "from olhvsynth.layout.place import placements; template = load(Rules()); "
              "cell = read(sys.argv[1], template.rules); "
              "found = placements(fold_all(cell, template), cell, template); "
              "print([[(c.gate, c.n and (c.n.finger.device, c.n.left), c.p and (c.p.finger.device, c.p.left), c.x) "
              "for c in p.columns] for p in found])")
    runs = []
    for seed in ("1", "2"):
        done = subprocess.run([sys.executable, "-c", script, str(PLACE / f"{name}.cdl")], capture_output=True,
                              text=True, cwd=ROOT, env={**os.environ, "PYTHONHASHSEED": seed}, check=True)
        runs.append(done.stdout)
    assert runs[0] == runs[1]
    # ties to resolve: more than one placement of the same breaks and sites
    assert runs[0].count("[(") > 1


# candidates

def test_placements_are_the_best_breaks_and_sites_narrowest_first(template):
    cell, fingers = case("DOMOR2_X1", template)
    found = placements(fingers, cell, template)
    assert 1 < len(found) <= KEEP
    assert len({(placement.breaks, template.sites(placement.width)) for placement in found}) == 1
    assert [placement.width for placement in found] == sorted(placement.width for placement in found)
    assert sides(found[0]) == sides(place(fingers, cell, template))
    assert len(placements(fingers, cell, template, keep=2)) == 2


def test_placements_are_independent(template):
    cell, fingers = case("DOMOR2_X1", template)
    first, second = placements(fingers, cell, template)[:2]
    assert all(a is not b for a, b in zip(first.columns, second.columns))
    before = sides(second)
    for column in first.columns:
        column.x += 1000
    assert sides(second) == before


def test_keep_below_one_is_refused(template):
    cell, fingers = case("BUF_X1", template)
    with pytest.raises(ValueError, match="keep must be 1 or more"):
        placements(fingers, cell, template, keep=0)


def test_identical_fingers_are_one_class(template):
    # C11_BUF_F10's output inverter has ten NMOS and ten PMOS fingers of one device each
    cell, fingers = case("C11_BUF_F10", template, PLACER)
    output = max(split(fingers), key=len)
    assert len(output) == 20
    assert len(StageSearch(output, context(cell, fingers, template)).classes) == 2


# the node limit

def test_a_limit_at_the_count_finishes_and_one_below_stops(template):
    cell, fingers = case("MAJ3_X1", template, CELLS)
    full = place(fingers, cell, template)
    assert 0 < full.examined < LIMIT
    at = place(fingers, cell, template, limit=full.examined)
    assert (at.examined, sides(at)) == (full.examined, sides(full))
    with pytest.raises(PlaceError) as stopped:
        place(fingers, cell, template, limit=full.examined - 1)
    assert stopped.value.examined == full.examined - 1
    assert str(stopped.value) == (f"MAJ3_X1: the placer stopped at its limit of {full.examined - 1:,} search nodes; "
                                  "the limit can be raised with --placer-limit")
    assert isinstance(stopped.value, LayoutError)


def test_a_limit_of_zero_stops_at_once(template):
    cell, fingers = case("MAJ3_X1", template, CELLS)
    with pytest.raises(PlaceError, match="limit of 0 search nodes;") as stopped:
        place(fingers, cell, template, limit=0)
    assert stopped.value.examined == 0


def test_the_command_line_reports_a_stopped_placement(tmp_path):
    command = [sys.executable, "-m", "olhvsynth", str(CELLS / "MAJ3_X1.cdl"), "--placer-limit", "100",
               "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stderr == ("olhvsynth: MAJ3_X1: the placer stopped at its limit of 100 search nodes; "
                           "the limit can be raised with --placer-limit\n")
    assert done.stdout == "" and not list(tmp_path.iterdir())


def test_the_placer_limit_option_reaches_the_placer(template, tmp_path, capsys, monkeypatch):
    cell, fingers = case("INV_X1", template, ROOT / "cells")
    needed = place(fingers, cell, template).examined
    folders = ["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    assert cli.main([str(ROOT / "cells/INV_X1.cdl"), *folders, "--placer-limit", str(needed - 1)]) == 1
    assert f"INV_X1: the placer stopped at its limit of {needed - 1} search nodes;" in capsys.readouterr().err

    # past the placer the build is cut short, so this test does not depend on the router
    def placed(cell, placement, *rest):
        raise LayoutError(f"{cell.name}: placed after {placement.examined} search nodes")

    monkeypatch.setattr(synth, "route", placed)
    assert cli.main([str(ROOT / "cells/INV_X1.cdl"), *folders, "--placer-limit", str(needed)]) == 1
    assert capsys.readouterr().err == f"olhvsynth: INV_X1: placed after {needed} search nodes\n"


@pytest.mark.parametrize("value, reason", [("-1", "-1 is negative"), ("x", "'x' is not a whole number"),
                                           ("2.5", "'2.5' is not a whole number")])
def test_a_bad_placer_limit_is_refused(value, reason, capsys):
    with pytest.raises(SystemExit) as refused:
        cli.main([str(ROOT / "cells/INV_X1.cdl"), "--placer-limit", value])
    assert refused.value.code == 2
    assert f"argument --placer-limit: {reason}" in capsys.readouterr().err

import types

import klayout.db as db
import pytest

from olhvsynth.layout import grid as routing
from olhvsynth.layout import pathfinder, route as router
from olhvsynth.layout.grid import METAL1, METAL2, Grid
from olhvsynth.layout.geometry import Shapes
from olhvsynth.layout.route import (RouteError, check_areas, contact_rows, gate_rows, grow_small_pieces, growths, meeting,
                                    node_span, pin_spans)
from olhvsynth import synth
from olhvsynth.layout import draw
from olhvsynth.layout.place import Placement
from olhvsynth.netlist import read
from olhvsynth.rules import Rules
from olhvsynth.synth import synthesise
from olhvsynth.template import load

from conftest import CASES, ROOT

# The NMOS row runs from 0.27 to 1.83 um and the PMOS row from 3.07 to 5.61 um. Metal1 rows lie every
# 0.42 um; a contact keeps Cnt_c (0.07 um) inside its diffusion, so its centre is 0.15 um from an edge.


def test_contacts_sit_on_the_metal1_rows_inside_the_span(template):
    assert contact_rows(270, 1830, template) == [420, 840, 1260, 1680]
    assert contact_rows(3070, 5610, template) == [3360, 3780, 4200, 4620, 5040, 5460]


def test_a_landing_holds_one_contact_and_a_step_less_none(template):
    assert contact_rows(270, 570, template) == [420]
    assert contact_rows(270, 565, template) == []
    assert contact_rows(275, 570, template) == []


def test_a_span_with_no_row_names_the_cell_and_the_net(template, monkeypatch):
    monkeypatch.setattr(router, "contact_rows", lambda bottom, top, template: [])
    with pytest.raises(RouteError, match=r"^INV_X1: net \w+ on [NP] diffusion at x = [\d.]+ um: no Metal1 row"):
        synthesise(ROOT / "cells/INV_X1.cdl", template)


def test_gate_contacts_fit_two_rows_of_the_gap(template):
    # Cnt_e (0.14 um) from both diffusions: 2.10 and 2.52 um fit, 2.94 um is 0.05 um from the PMOS row
    assert gate_rows(template) == [2100, 2520]


# the rails' Metal1 ends 0.15 um from the row edge, and other Metal1 keeps M1_b (0.18 um) from it


def test_a_contact_pad_lies_down_where_its_end_caps_would_meet_a_rail(template):
    # an upright pad reaches 0.13 um from its contact centre
    assert not routing.pad_is_upright(420, template)
    assert routing.pad_is_upright(460, template)
    assert not routing.pad_is_upright(455, template)
    assert routing.pad_is_upright(840, template)
    assert routing.pad_is_upright(5420, template)
    assert not routing.pad_is_upright(5425, template)


def test_a_via_landing_keeps_its_spacing_from_the_rails(template):
    # a Via1 landing reaches V1_a / 2 + V1_c = 0.105 um from its centre
    assert routing.via_fits(435, template)
    assert not routing.via_fits(430, template)
    assert not routing.via_fits(420, template)
    assert routing.via_fits(5445, template)
    assert not routing.via_fits(5450, template)


def node_at(grid, x, y):
    return METAL1, grid.xs.index(x), grid.ys.index(y)


def test_wires_one_spacing_apart_do_not_clash_and_a_grid_step_closer_do(template):
    # two wires of M1_a (0.16 um) with centres 0.34 um apart leave exactly M1_b
    grid = routing.build(template, 4800, [1000, 1340, 2000, 2335], set())
    assert node_at(grid, 1000, 840) not in grid.conflicts[node_at(grid, 1340, 840)]
    assert node_at(grid, 2000, 840) in grid.conflicts[node_at(grid, 2335, 840)]
    assert node_at(grid, 2335, 840) in grid.conflicts[node_at(grid, 2000, 840)]


def test_a_via_landing_clashes_where_a_wire_would_not(template):
    # a Via1 landing is 0.145 um wide each side of its centre: with a wire that needs 0.405 um between centres
    grid = routing.build(template, 4800, [1000], set())
    track = grid.xs.index(1200)
    landing, wire = grid.shape(track, 1, "via"), grid.shape(track, 1, "wire")
    assert landing == (145, 105) and wire == (80, 80)
    far, near = (METAL1, 0, 1), (METAL1, track, 1)
    grid.xs[0] = 1200 - 405
    assert not grid.clash(far, (80, 80), near, landing)
    grid.xs[0] = 1200 - 400
    assert grid.clash(far, (80, 80), near, landing)
    assert grid.clash(near, landing, far, (80, 80))
    assert not grid.clash(far, (80, 80), near, wire)


def test_upright_pads_clash_one_row_apart_and_wires_do_not(template):
    # two pads 0.26 um high on rows 0.42 um apart leave 0.16 um, below M1_b; two wires leave 0.26 um
    grid = routing.build(template, 4800, [1000, 2000], {(1000, 840), (1000, 1260)})
    assert node_at(grid, 1000, 1260) in grid.conflicts[node_at(grid, 1000, 840)]
    assert node_at(grid, 2000, 1260) not in grid.conflicts[node_at(grid, 2000, 840)]


def test_columns_in_the_side_margin_are_not_used(template):
    # Metal1 keeps M1_b / 2 from the cell's sides, so a neighbour's wire keeps M1_b
    grid = routing.build(template, 4800, [170, 165, 4630, 4635], set())
    assert (grid.xs.index(170), 1) in grid.usable
    assert (grid.xs.index(165), 1) not in grid.usable
    assert (grid.xs.index(4630), 1) in grid.usable
    assert (grid.xs.index(4635), 1) not in grid.usable


def cross(columns=3, tracks=()):
    """A small grid of wires 0.40 um apart on three rows; net H runs across the middle row, net V up the middle column."""
    xs, ys = [400 * index for index in range(columns)], [0, 420, 840]
    usable = {(i, j) for i in range(columns) for j in range(3)}
    vias = {(i, j) for i in tracks for j in range(3)}
    conflicts = {(METAL1, i, j): () for i, j in usable}
    conflicts.update({(METAL2, i, j): tuple((METAL2, i, l) for l in (j - 1, j + 1) if 0 <= l < 3)
                      for i in tracks for j in range(3)})
    shapes = {(i, j): {"wire": (80, 80), "via": (145, 105)} for i, j in usable}
    grid = Grid(xs, ys, set(tracks), vias, usable, {}, conflicts, shapes, 180)
    nets = [pathfinder.Net("H", [[((METAL1, 0, 1), 0)], [((METAL1, 2, 1), 0)]]),
            pathfinder.Net("V", [[((METAL1, 1, 0), 0)], [((METAL1, 1, 2), 0)]])]
    return grid, nets


def test_two_crossing_nets_take_metal2_only_for_the_crossing():
    grid, nets = cross(tracks=[1])
    trees = pathfinder.route(grid, nets)
    assert {layer for layer, _, _ in trees["H"].nodes()} == {METAL1}
    assert (METAL2, 1, 1) in trees["V"].nodes()
    assert not trees["H"].nodes() & trees["V"].nodes()


def test_a_detour_on_metal1_beats_metal2():
    grid, nets = cross(columns=3, tracks=[1])
    grid.xs.append(1200)
    grid.usable |= {(3, j) for j in range(3)}
    grid.conflicts.update({(METAL1, 3, j): () for j in range(3)})
    grid.shapes.update({(3, j): {"wire": (80, 80)} for j in range(3)})
    # V holds the middle row at x = 0.8 um, so H goes round it on the top row, 0.84 um longer
    nets[0] = pathfinder.Net("H", [[((METAL1, 0, 1), 0)], [((METAL1, 3, 1), 0)]])
    nets[1] = pathfinder.Net("V", [[((METAL1, 2, 0), 0)], [((METAL1, 2, 1), 0)]])
    trees = pathfinder.route(grid, nets)
    assert all(layer == METAL1 for tree in trees.values() for layer, _, _ in tree.nodes())
    assert not trees["H"].nodes() & trees["V"].nodes()


def test_crossing_nets_with_no_metal2_cannot_be_routed():
    grid, nets = cross()
    with pytest.raises(pathfinder.Unroutable) as error:
        pathfinder.route(grid, nets, passes=5)
    assert {error.value.net, error.value.other} == {"H", "V"}
    assert error.value.node[2] == 1


def test_a_terminal_cut_off_from_the_grid_cannot_be_routed():
    grid, nets = cross()
    grid.usable -= {(1, 1), (0, 0), (0, 2)}
    with pytest.raises(pathfinder.Unroutable) as error:
        pathfinder.route(grid, nets[:1])
    assert error.value.net == "H" and error.value.other is None


def test_an_unroutable_net_stops_the_build_with_the_cell_and_net_named(template, monkeypatch):
    def refuse(grid, nets, passes=pathfinder.PASSES):
        raise pathfinder.Unroutable("Y", "A", (METAL1, 0, 0))
    monkeypatch.setattr(pathfinder, "route", refuse)
    with pytest.raises(RouteError, match=r"^INV_X1: net Y cannot be routed, which stays too close to net A at x = "):
        synthesise(ROOT / "cells/INV_X1.cdl", template)


def test_routing_is_the_same_each_run():
    grid, nets = cross(tracks=[1])
    first, second = pathfinder.route(grid, nets), pathfinder.route(*cross(tracks=[1]))
    assert {name: tree.paths for name, tree in first.items()} == {name: tree.paths for name, tree in second.items()}


def test_inverter_and_tap_use_no_metal2(template):
    for name in ("INV_X1", "TAP"):
        built = synthesise(ROOT / f"cells/{name}.cdl", template)
        assert "Metal2" not in built.shapes.boxes and "Via1" not in built.shapes.boxes


def contacts_by_net(built):
    found = {}
    for box, net in built.shapes.boxes["Cont"]:
        found.setdefault(net, []).append((box.center().x, box.center().y))
    return found


def test_pins_stand_on_metal2_tracks_over_two_rows_where_a_via_fits(template):
    spans = pin_spans(template, 960)
    assert {x for x, _ in spans} == {240, 720}
    assert sorted({y for _, y in spans}) == [840, 1260, 1680, 2100, 2520, 2940, 3360, 3780, 4200, 4620]


def test_every_signal_port_gets_one_pin_on_a_track(template):
    built = synthesise(ROOT / "cells/XOR2_X1.cdl", template)
    pins = [(box, net) for box, net in built.shapes.boxes["pin"] if net not in ("VDD", "VSS")]
    assert sorted(net for _, net in pins) == ["A", "B", "Y"]
    tracks = template.metal2_tracks(built.width)
    for box, _ in pins:
        assert box.center().x in tracks
        assert box.height() == template.track_pitch + 2 * 105 and box.width() == 290


def test_a_small_piece_grows_from_its_longest_edge(rules):
    # an L of a 0.16 x 0.26 um pad and a 0.29 x 0.21 um landing: 0.0416 + 0.0609 - 0.0168 overlap
    piece = (db.Region(db.Box(0, 0, 160, 260)) + db.Region(db.Box(0, 100, 290, 310))).merged()
    polygon = next(piece.each())
    missing = rules["M1_d"] - polygon.area()
    up, down, right, left = growths(polygon, missing, rules)
    assert (up.left, up.right, up.bottom) == (0, 290, 310)
    assert (down.left, down.right, down.top) == (0, 160, 0)
    assert (right.bottom, right.top, right.left) == (100, 310, 290)
    assert (left.bottom, left.top, left.right) == (0, 310, 0)
    for box in (up, down, right, left):
        assert box.area() >= missing and box.area() - missing < 5 * max(box.width(), box.height())


def test_a_small_piece_that_cannot_grow_stops_the_build(template):
    rules = template.rules
    shapes = Shapes()
    shapes.add("Metal1", (1000, 2000, 1160, 2260), "N1")
    # Y surrounds it 0.18 um away on every side, so N1's 0.0416 um2 stays below M1_d
    for box in ((640, 1640, 1520, 1820), (640, 2440, 1520, 2620), (640, 1820, 820, 2440), (1340, 1820, 1520, 2440)):
        shapes.add("Metal1", box, "Y")
    grow_small_pieces(shapes, template, 4800)
    with pytest.raises(RouteError, match=r"^CELL: net N1 has Metal1 of 0.0416 um2 at x = 1 um, y = 2 um, below M1_d"):
        check_areas(type("Cell", (), {"name": "CELL"}), shapes, rules)


@pytest.mark.parametrize("name, supply", [("INV_GATE_ON_VDD", "VDD"), ("INV_GATE_ON_VSS", "VSS")])
def test_a_gate_on_a_supply_is_routed_to_its_rail(template, name, supply):
    built = synthesise(CASES / "layout" / f"{name}.cdl", template)
    assert any(y in gate_rows(template) for _, y in contacts_by_net(built)[supply])


def test_tap_ties_take_a_contact_on_every_row(template):
    found = contacts_by_net(synthesise(ROOT / "cells/TAP.cdl", template))
    assert sorted(y for _, y in found["VDD"]) == [3360, 3780, 4200, 4620, 5040, 5460]
    # the P+ tie starts at 0.20 um, below the NMOS row
    assert sorted(y for _, y in found["VSS"]) == [420, 840, 1260, 1680]


def test_inverter_contacts(template):
    # Wn = 0.60 um holds one row; Wp = 1.80 um holds four, of which Y takes the gap side and VDD fills from the rail
    found = contacts_by_net(synthesise(ROOT / "cells/INV_X1.cdl", template))
    assert sorted(y for _, y in found["VSS"]) == [420]
    assert sorted(y for _, y in found["VDD"]) == [4200, 4620, 5040, 5460]
    assert sorted(y for _, y in found["Y"]) == [420, 4200]
    assert sorted(y for _, y in found["A"]) == [2100]


def test_a_finger_meets_a_wider_neighbour_at_the_node(rules):
    assert meeting((270, 870), (270, 1470), 1000, 1300) == 1000
    assert meeting((270, 870), (270, 870), 1000, 1300) == 1000


def test_a_wider_finger_runs_on_to_the_neighbours_gate(rules):
    assert meeting((270, 1470), (270, 870), 1000, 1300) == 1300
    # PMOS fingers hang from the VDD side
    assert meeting((4610, 5610), (5010, 5610), 1000, 1300) == 1300
    assert meeting((5010, 5610), (4610, 5610), 1000, 1300) == 1000


def tap_routed(template):
    """TAP routed up to its trees, before any supply contact is added."""
    cell = read(ROOT / "cells/TAP.cdl", template.rules)
    width, ties = draw.tap_ties(template)
    shapes = Shapes()
    nodes = [(tie.kind, tie, (bottom, top)) for tie, bottom, top in ties]
    found = router.terminals(cell, Placement([], 0, width, []), template, width, nodes)
    columns = {x for groups in found.values() for _, group in groups for x, _, _ in group}
    contacts = {(x, y) for groups in found.values() for _, group in groups for x, y, _ in group}
    grid = routing.build(template, width, columns, contacts)
    trees = pathfinder.route(grid, router.nets_to_route(found, grid, cell, template))
    for name in sorted(trees):
        router.draw_tree(shapes, trees[name], name, found[name], grid, template)
    return shapes, trees, found, grid, ties[0][0].x


@pytest.mark.parametrize("gap, rows", [(180, [3360, 3780, 4200, 4620, 5040, 5460]), (175, [4620, 5040, 5460])])
def test_supply_contacts_stop_where_another_net_comes_within_m1_b(template, gap, rows):
    # another net beside the N+ tie's column, level with the row at 4.20 um
    shapes, trees, found, grid, x = tap_routed(template)
    left = x + 80 + gap
    shapes.add("Metal1", (left, 4100, left + 160, 4300), "X")
    router.fill_supply_contacts(shapes, trees, found, grid, template)
    assert sorted(y for _, y in contacts_by_net_of(shapes)["VDD"]) == rows


def contacts_by_net_of(shapes):
    found = {}
    for box, net in shapes.boxes["Cont"]:
        found.setdefault(net, []).append((box.center().x, box.center().y))
    return found


# a gap of exactly M1_b is legal and is filled too, which only joins the net
@pytest.mark.parametrize("gap, filled", [(175, True), (180, True), (185, False)])
def test_one_net_within_m1_b_of_itself_is_filled(rules, gap, filled):
    shapes = Shapes()
    shapes.add("Metal1", (0, 0, 160, 500), "Y")
    shapes.add("Metal1", (160 + gap, 0, 320 + gap, 500), "Y")
    router.close_gaps(shapes, rules)
    assert (shapes.region("Metal1", net="Y").count() == 1) == filled


class Routed:
    """A placement whose routing takes a given number of Metal2 shapes, or cannot be routed."""

    def __init__(self, name, metal2):
        self.name, self.metal2, self.width, self.columns, self.strips = name, metal2, 960, [], []


def routing_by_name(monkeypatch):
    def route(cell, candidate, template, width):
        if candidate.metal2 is None:
            raise RouteError(f"{cell.name}: {candidate.name} cannot be routed")
        shapes = Shapes()
        for _ in range(candidate.metal2):
            shapes.add("Metal2", (0, 0, 200, 800), "A")
        return shapes
    monkeypatch.setattr(synth, "route", route)
    monkeypatch.setattr(synth, "place_shifted", lambda candidate, shift: candidate)


@pytest.mark.parametrize("candidates, chosen", [
    ([("first", 2), ("second", 1)], "second"),
    ([("first", 1), ("second", 2)], "first"),
    ([("first", 1), ("second", 1)], "first"),
    ([("first", None), ("second", 3)], "second"),
    ([("first", 0), ("second", None)], "first"),
])
def test_the_routing_with_fewest_metal2_shapes_wins(template, monkeypatch, candidates, chosen):
    routing_by_name(monkeypatch)
    cell = type("Cell", (), {"name": "CELL"})
    placement, _, width = synth.best_routed(cell, [Routed(*one) for one in candidates], template)
    assert placement.name == chosen and width == 960


def test_no_routable_placement_stops_with_the_first_error(template, monkeypatch):
    routing_by_name(monkeypatch)
    cell = type("Cell", (), {"name": "CELL"})
    with pytest.raises(RouteError, match="^CELL: first cannot be routed$"):
        synth.best_routed(cell, [Routed("first", None), Routed("second", None)], template)


# contact rows off the Metal1 tracks, for rule values that do not line up with the track pitch


def test_a_window_between_tracks_takes_its_point_nearest_a_track(template):
    # the window from 0.45 to 0.47 um holds no track, and 0.45 um lies 0.03 um above the track at 0.42 um
    assert contact_rows(300, 620, template) == [450]
    assert contact_rows(700, 1000, template) == [850]


@pytest.mark.parametrize("bottom, top, row", [(500, 850, 700), (400, 750, 550)])
def test_the_nearer_track_wins_above_or_below(template, bottom, top, row):
    # 0.65 to 0.70 um lies 0.14 um below the track at 0.84 um; 0.55 to 0.60 um lies 0.13 um above 0.42 um
    assert contact_rows(bottom, top, template) == [row]


def test_a_row_within_the_rails_spacing_is_refused(template):
    # a wire centre must lie 0.41 um from the rail centre; the window ends at 0.35 um
    assert contact_rows(100, 500, template) == []
    assert contact_rows(260, 560, template) == [410]


def test_a_narrow_finger_leaves_the_rail_where_its_contact_would_meet_it(table_copy):
    # Gat_b at 0.135 um puts the NMOS row's bottom at 0.25 um, so a contact on a 0.30 um finger there
    # would stand at 0.40 um, 0.01 um too close to the rail; the finger moves up by 0.01 um
    changed = load(Rules(table_copy(Gat_b=0.135)))
    assert changed.n_bottom == 250
    finger = types.SimpleNamespace(finger=types.SimpleNamespace(width=300, kind="n"))
    assert router.finger_span(finger, changed) == (260, 560)
    assert contact_rows(260, 560, changed) == [410]
    wide = types.SimpleNamespace(finger=types.SimpleNamespace(width=600, kind="n"))
    assert router.finger_span(wide, changed) == (250, 850)


def test_a_cell_builds_with_its_contacts_off_the_tracks(table_copy):
    # Gat_c at 0.24 um starts the NMOS row at 0.33 um, so an NMOS contact at the rail side stands at
    # 0.48 um, between the tracks at 0.42 and 0.84 um
    changed = load(Rules(table_copy(Gat_c=0.24)))
    built = synthesise(ROOT / "cells/INV_X1.cdl", changed)
    rows = {y for points in contacts_by_net(built).values() for _, y in points}
    assert 480 in rows


def test_a_track_within_a_rails_spacing_is_left_out(table_copy):
    # M1_b at 0.24 um keeps a wire's centre 0.47 um from a rail's centre, so the tracks at 0.42 and
    # 5.46 um are closed and a contact window from 0.42 um takes the tracks above
    changed = load(Rules(table_copy(M1_b=0.24)))
    assert routing.open_tracks(changed)[0] == 840 and routing.open_tracks(changed)[-1] == 5040
    assert contact_rows(270, 1830, changed) == [840, 1260, 1680]
    assert contact_rows(270, 700, changed) == [550]


def test_metal2_keeps_its_via_enclosure_when_mn_a_shrinks(table_copy):
    assert routing.metal2_half(Rules()) == 100
    assert routing.metal2_half(Rules(table_copy(Mn_a=0.15))) == 100
    assert routing.metal2_half(Rules(table_copy(Mn_c=0.01))) == 105
    assert routing.metal2_half(Rules(table_copy(Mn_a=0.24))) == 120


def test_vias_on_neighbouring_tracks_clash_only_past_v1_b(table_copy, template):
    def neighbours_held(rules_template):
        grid = routing.build(rules_template, 1440, [480, 960], set())
        first, second = sorted(grid.tracks)[:2]
        return (METAL2, second, 3) in grid.conflicts[METAL2, first, 3]

    # the tracks are 0.48 um apart, so two 0.19 um vias side by side leave 0.29 um
    assert not neighbours_held(template)
    assert not neighbours_held(load(Rules(table_copy(V1_b=0.29))))
    assert neighbours_held(load(Rules(table_copy(V1_b=0.295))))


@pytest.mark.parametrize("psd_b", [0.31, 0.415])
def test_the_tap_window_keeps_psd_b_across_it(table_copy, psd_b):
    changed = load(Rules(table_copy(pSD_b=psd_b)))
    shapes = Shapes()
    draw.implant(shapes, changed, 1920, holes=[(810, changed.p_bottom, 1110, changed.p_top)])
    region = shapes.region("pSD").merged()
    assert region.space_check(round(psd_b * 1000)).is_empty()
    assert not region.space_check(round(psd_b * 1000) + 60).is_empty()


def test_a_row_with_every_track_closed_holds_no_contact(table_copy):
    # M1_b at 2.8 um keeps a wire's centre 3.03 um from each rail, more than half the 5.88 um row
    closed = load(Rules(table_copy(M1_b=2.8)))
    assert routing.open_tracks(closed) == []
    assert contact_rows(270, 1830, closed) == []

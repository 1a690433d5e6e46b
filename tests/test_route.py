import klayout.db as db
import pytest

from olhvsynth.layout.geometry import LayoutError, contact_rows
from olhvsynth.layout.route import RouteError, gate_row, jogs, joins_cleanly, meeting, node_span, signal_column


def test_contacts_fill_a_span_at_the_least_pitch(rules):
    # two contacts need 2 x 0.16 + 0.18 plus 0.07 of Activ at each end: 0.64 um
    assert contact_rows(0, 640, rules) == [(70, 230), (410, 570)]
    assert len(contact_rows(0, 635, rules)) == 1


def test_diffusion_too_short_for_a_contact_fails(rules):
    assert len(contact_rows(0, 300, rules)) == 1
    with pytest.raises(LayoutError, match="cannot hold a contact"):
        contact_rows(0, 295, rules)


def test_gate_contacts_sit_on_the_lowest_gap_row(template):
    # NMOS row ends at 1.83 um: a contact centred on 2.10 um keeps 0.19 um to it, 1.68 um would not fit
    assert gate_row(template) == 2100


# rail side of a signal contact column: the VSS rail's Metal1 ends at 0.15 um, so Metal1 of
# another net starts at 0.33 um (M1_b) or higher; the end cap M1_c1 is 0.05 um


def test_signal_column_keeps_its_end_cap_above_the_limit(template):
    rows, low, high, side = signal_column([(380, 540)], "n", template, "X")
    assert (rows, low, high, side) == ([(380, 540)], 330, 590, None)


def test_signal_column_turns_the_end_cap_just_past_the_limit(template):
    rows, low, high, side = signal_column([(375, 535), (715, 875)], "n", template, "X")
    assert rows == [(375, 535), (715, 875)]
    assert (low, high, side) == (375, 925, (375, 535))


def test_signal_column_drops_a_contact_too_close_for_either_cap(template):
    rows, low, high, side = signal_column([(325, 485), (665, 825)], "n", template, "X")
    assert rows == [(665, 825)]
    assert (low, side) == (615, None)


def test_signal_column_with_no_contact_left_names_the_net(template):
    with pytest.raises(RouteError, match="INVW: net Y .*no contact keeps M1_b"):
        signal_column([(325, 485)], "n", template, "INVW: net Y on N diffusion at x = 1.1 um")


def test_signal_column_at_the_vdd_rail(template):
    # VDD's Metal1 starts at 5.73 um, so another net ends at 5.55 um or lower
    assert signal_column([(5340, 5500)], "p", template, "X")[1:] == (5290, 5550, None)
    assert signal_column([(5345, 5505)], "p", template, "X")[1:] == (5295, 5505, (5345, 5505))
    assert signal_column([(5055, 5215), (5395, 5555)], "p", template, "X")[0] == [(5055, 5215)]


def test_a_narrow_node_grows_a_landing_from_the_rail_side(template):
    landing = 300
    assert node_span("n", [(270, 420)], template) == (270, 270 + landing)
    assert node_span("p", [(5460, 5610)], template) == (5610 - landing, 5610)
    assert node_span("n", [(270, 570)], template) == (270, 570)
    assert node_span("n", [(270, 565)], template) == (270, 570)
    # a shared node takes the overlap of its two fingers
    assert node_span("n", [(270, 1270), (270, 870)], template) == (270, 870)
    assert node_span("n", [(270, 870), (270, 1270)], template) == (270, 870)


def test_router_errors_name_the_cell_and_the_net(rules):
    with pytest.raises(LayoutError, match=r"^INVW: net Y .*: a 295 nm diffusion cannot hold a contact"):
        contact_rows(0, 295, rules, "INVW: net Y on N diffusion at x = 1.1 um")


def box(left, bottom, right, top):
    return db.Box(left, bottom, right, top)


def first_clean(own, pad, rules):
    return next((route for route in jogs(own, pad, rules) if joins_cleanly(own, route + [pad], rules)), None)


def joined(own, route, pad):
    return (own + db.Region(route) + db.Region(pad)).merged()


def test_jog_runs_straight_where_the_net_faces_the_pad(rules):
    own = db.Region(box(1055, 440, 1215, 700))
    assert first_clean(own, box(1055, 735, 1345, 1365), rules) == [box(1055, 700, 1215, 735)]


def test_jog_leaves_no_notch_beside_the_pad(rules):
    # a gate contact's Metal1 beside a pad that starts 25 nm higher: a leg only M1_a wide, centred,
    # left a 0.17 um notch between the contact and the pad, against M1_b 0.18
    own = db.Region(box(725, 1970, 885, 2230))
    pad = box(1055, 1995, 1345, 2625)
    narrow = [box(885, 2070, 1055, 2230)]
    assert not joins_cleanly(own, narrow + [pad], rules)
    route = first_clean(own, pad, rules)
    assert route == [box(885, 1995, 1055, 2230)]
    assert joined(own, route, pad).notch_check(rules["M1_b"]).is_empty()


def test_a_pad_that_only_just_overlaps_the_net_is_not_clean(rules):
    # a column ending 155 nm inside a pad that it overlaps by 30 nm leaves a neck below M1_a
    own = db.Region(box(355, 340, 515, 890))
    assert not joins_cleanly(own, [box(95, 735, 385, 1365)], rules)
    assert joins_cleanly(own, [box(355, 735, 645, 1365)], rules)


def test_jog_bends_once_where_neither_faces_the_other(rules):
    own = db.Region(box(200, 300, 360, 600))
    pad = box(900, 735, 1190, 1365)
    route = first_clean(own, pad, rules)
    assert len(route) == 2
    assert joined(own, route, pad).count() == 1
    assert all(min(wire.width(), wire.height()) == rules["M1_a"] for wire in route)
    assert joined(own, route, pad).width_check(rules["M1_a"]).is_empty()


def test_jog_routes_come_fewest_square_nm_first(rules):
    own = db.Region(box(200, 800, 360, 1300))
    routes = jogs(own, box(900, 735, 1190, 1365), rules)
    areas = [sum(wire.area() for wire in route) for route in routes]
    assert areas == sorted(areas)
    assert [box(360, 800, 900, 1300)] in routes


def test_jog_gives_up_on_a_piece_narrower_than_a_wire(rules):
    own = db.Region(box(200, 300, 300, 360))
    assert jogs(own, box(900, 735, 1190, 1365), rules) == []


def test_a_finger_meets_a_wider_neighbour_at_the_node(rules):
    assert meeting((270, 870), (270, 1470), 1000, 1300) == 1000
    assert meeting((270, 870), (270, 870), 1000, 1300) == 1000


def test_a_wider_finger_runs_on_to_the_neighbours_gate(rules):
    assert meeting((270, 1470), (270, 870), 1000, 1300) == 1300
    # PMOS fingers hang from the VDD side
    assert meeting((4610, 5610), (5010, 5610), 1000, 1300) == 1300
    assert meeting((5010, 5610), (4610, 5610), 1000, 1300) == 1000

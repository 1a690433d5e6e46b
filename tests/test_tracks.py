import dataclasses
import types

import pytest

from olhvsynth.studies import tracks
from olhvsynth.studies.tracks import Row, StudyError, demand, free_rows, parse_order, read_study, study

# 12-track row of the kit's rule table, in nm
ROW = Row(pitch=420, tracks=12, rail_width=300, n_bottom=270, n_top=1570, p_bottom=2810, p_top=4770,
          metal_width=160, metal_space=180, contact=160, contact_space=180, active_enclosure=70,
          metal_end=50, poly_contact_space=140)
FREE = {"n": 1, "gap": 2, "p": 3}


def order(gates, n=None, p=None, name="T"):
    """Gates only, with every node an internal series net (no contact) and supplies at both ends."""
    inner = [f"X{index}" for index in range(1, len(gates))]
    n = n or ["VSS", *(net + "N" for net in inner), "VSS"]
    p = p or ["VDD", *(net + "P" for net in inner), "VDD"]
    return parse_order(name, gates, n, p)


def reverse(found):
    def flip(nodes):
        return tuple(tuple(reversed(entry)) for entry in reversed(nodes))

    return dataclasses.replace(found, gates=tuple(reversed(found.gates)), n=flip(found.n), p=flip(found.p))


def test_free_rows_of_the_12_track_row():
    # rows 1 and 11 lie in the supply contacts' Metal1 (up to 550, down to 4490), row 3 in the NMOS
    # gap-side contacts (1290 to 1550) and row 7 in the PMOS ones (2830 to 3090). Row 4 clears by 50.
    assert free_rows(ROW) == {"n": [2], "gap": [5, 6], "p": [8, 9, 10]}


def test_second_contact_costs_diffusion_rows():
    assert free_rows(ROW, 2) == {"n": [], "gap": [5, 6], "p": [9]}
    counts = {"n_supply": 1, "n_signal": 1, "p_supply": 2, "p_signal": 1}
    assert free_rows(ROW, counts) == {"n": [2], "gap": [5, 6], "p": [8, 9]}


def test_gap_row_needs_room_for_a_gate_contact():
    # with the kit's values Metal1 spacing binds first. At Cnt_e = 300 row 6 (2520) still clears the
    # PMOS contacts' Metal1, but a gate contact there would end 210 from the PMOS row.
    row = dataclasses.replace(ROW, poly_contact_space=300)
    assert free_rows(row)["gap"] == [5]


def test_row_from_template():
    rules = {"M1_a": 160, "M1_b": 180, "Cnt_a": 160, "Cnt_b": 180, "Cnt_c": 70, "M1_c1": 50, "Cnt_e": 140}
    template = types.SimpleNamespace(rules=rules, track_pitch=420, tracks=12, height=5040, rail_width=300,
                                     n_bottom=270, n_top=1570, p_bottom=2810, p_top=4770, gap=1240)
    assert Row.from_template(template) == ROW
    taller = Row.from_template(template, 14, 1530)
    assert (taller.n_top, taller.p_bottom, taller.p_top) == (1800, 3040, 5610)
    assert free_rows(taller) == {"n": [2, 3], "gap": [5, 6], "p": [9, 10, 11, 12]}


def test_hand_count():
    # Y has contacts at node 0 (both sides) and node 3 (NMOS), so it runs node 0 to node 3. A runs
    # column 0 to column 2. Z sits at node 2 on both sides and needs no wire. B has one column, so its
    # contact alone holds a gap row at column 1: Y, A and B make three there, and two at node 2.
    found = parse_order("T", ["A", "B", "A"], ["Y", "VSS", "Z", "Y"], ["Y", "VDD", "Z", "VDD"])
    need = demand(found, FREE)
    assert need.total == 3
    assert tracks.where(need.total_cut) == "column 1"
    assert need.wires == {"Y": (0, 24), "A": (4, 20)}

    # Z crosses the gap on Metal1 at node 2, so neither wire may run in the gap there
    assert need.assignment["Y"] != "gap" and need.assignment["A"] != "gap"
    assert need.fits(FREE)


def overlapping(count):
    """count gate nets, each on two columns count apart, so that count wires cross the middle."""
    nets = [f"G{index}" for index in range(count)]
    return order(nets + nets)


def test_exactly_at_the_free_rows_fits():
    need = demand(overlapping(6), free_rows(ROW))
    assert need.total == 6
    assert need.groups == FREE
    assert need.fits(free_rows(ROW))


def test_one_wire_past_the_free_rows_does_not_fit():
    need = demand(overlapping(7), free_rows(ROW))
    assert need.total == 7
    assert sum(need.groups.values()) == 7
    assert not need.fits(free_rows(ROW))


def test_largest_cut_wins_in_both_orders():
    # A on columns 0 and 2 with B alone between: 2 at column 1.
    # C on columns 3 and 6, D on 4 and 7, E alone on 5: 3 at column 5.
    found = order(["A", "B", "A", "C", "D", "E", "C", "D"])
    assert demand(found).total == 3
    assert tracks.where(demand(found).total_cut) == "column 5"

    backwards = reverse(found)
    assert demand(backwards).total == 3
    assert tracks.where(demand(backwards).total_cut) == "column 2"


def test_split_column_holds_two_gap_rows():
    shared = demand(order(["A", "CK", "A"]), FREE)
    split = demand(order(["A", "CK/CKB", "A"]), FREE)
    assert (shared.total, split.total) == (2, 3)

    # both gate contacts fill the gap at column 1, so A must run over a diffusion
    assert split.groups["gap"] == 2
    assert split.assignment["A"] in ("n", "p")


def test_break_sides_do_not_share_a_cut():
    found = parse_order("T", ["A", "B", "C"], ["P", "Q", "R|S", "T"], ["P", "VDD", "VDD", "T"])
    places = tracks.terminals(found)
    assert places["R"] == [(14, "n")] and places["S"] == [(18, "n")]


def test_study_file_matches_its_devices():
    orders, contacts, variants = read_study()
    assert [found.name for found in orders] == ["MAJ3_X1", "FA_X1", "DFFR_X1"]
    assert [len(found.gates) for found in orders] == [6, 14, 14]
    assert contacts == dict.fromkeys(tracks.CONTACT_GROUPS, 1)
    assert (12, 1300) in variants and (14, None) in variants


def test_study_with_given_rows():
    rows = {(12, 1300): ROW, (12, 1530): dataclasses.replace(ROW, n_top=1800, p_bottom=3040),
            (14, 1300): dataclasses.replace(ROW, tracks=14, p_top=5610),
            (14, 1530): dataclasses.replace(ROW, tracks=14, n_top=1800, p_bottom=3040, p_top=5610),
            (14, None): dataclasses.replace(ROW, tracks=14, n_top=1830, p_bottom=3070, p_top=5610)}
    results = {(result.cell, result.tracks, result.nmos_row): result for result in study(rows=rows)}
    assert results["MAJ3_X1", 12, 1300].fits
    assert results["FA_X1", 12, 1300].fits
    assert not results["DFFR_X1", 12, 1300].fits
    assert results["DFFR_X1", 14, 1530].fits
    assert "| DFFR_X1 | 14 |" in tracks.report(study(rows=rows))


def test_missing_study_file_is_named(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(StudyError, match="absent.toml"):
        read_study(path)


def test_garbled_study_file_is_named(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("rows = [ { tracks = 12 }\n[cell.X\n")
    with pytest.raises(StudyError, match="garbled.toml"):
        read_study(path)


def test_study_file_without_cells_is_named(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("rows = [ { tracks = 12 } ]\n")
    with pytest.raises(StudyError, match="empty.toml: setting cell is missing"):
        read_study(path)


def test_order_that_differs_from_its_devices_is_named(tmp_path):
    path = tmp_path / "wrong.toml"
    path.write_text('rows = [ { tracks = 12 } ]\n[cell.INV]\ngates = ["A"]\nn = ["VSS", "Y"]\np = ["VDD", "Y"]\n'
                    'nmos = ["A VSS Y"]\npmos = ["A VDD Z"]\n')
    with pytest.raises(StudyError, match="wrong.toml: INV: the pmos order"):
        read_study(path)


def test_the_template_row_holds_every_study_cell():
    from olhvsynth.template import load

    own = load()
    results = [result for result in tracks.study() if result.tracks == own.tracks and result.nmos_row == own.nmos_row]
    assert sorted(result.cell for result in results) == ["DFFR_X1", "FA_X1", "MAJ3_X1"]
    assert all(result.fits for result in results), [result.cell for result in results if not result.fits]

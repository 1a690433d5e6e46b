import pytest

from olhvsynth import kit
from olhvsynth.template import TemplateError, build, tech_pitch


def test_height_budget_by_hand(template):
    # Hand count from the kit's rule values (um):
    #   height  = 14 tracks x 0.42 (Metal1 pitch)      = 5.88
    #   end cap = Gat_b / 2 + Gat_c = 0.09 + 0.18     = 0.27 at each rail
    #   gap     = NW_d1 + NW_c1 = 0.62 + 0.62          = 1.24
    #   Wn + Wp = 5.88 - 2 x 0.27 - 1.24               = 4.10, of which NMOS takes 1.56
    assert template.height == 5880
    assert template.end == 270
    assert template.gap == 1240
    assert template.budget == 4100
    assert (template.nmos_row, template.pmos_row) == (1560, 2540)
    assert (template.n_bottom, template.n_top, template.p_bottom, template.p_top) == (270, 1830, 3070, 5610)


def test_overhangs_past_the_rails(template):
    # NW_c1 - 0.27 = 0.35, pSD_i1 - 0.27 = 0.13, TGO_c - 0.27 = 0.07
    assert template.nwell_top - template.height == 350
    assert template.psd_top - template.height == 130
    assert template.tgo_top - template.height == 70
    assert template.tgo_bottom == -70


def test_well_and_implant_edges_keep_their_rules(template):
    rules = template.rules
    assert template.nwell_bottom - template.n_top >= rules["NW_d1"]
    assert template.p_bottom - template.nwell_bottom >= rules["NW_c1"]
    assert template.p_bottom - template.psd_bottom >= rules["pSD_i1"]
    assert template.psd_bottom - template.n_top >= rules["pSD_j1"]


def test_site_and_tracks_come_from_the_technology_lef(template):
    assert template.site_width == 480
    assert template.track_pitch == 420
    assert template.rail_width == 300


def test_tap_pitch(template):
    # taps 1.92 wide, reach 20 um each way: 2 x 20 - 1.92 = 38.08, down to whole sites = 37.92
    assert template.tap_pitch(1920) == 37920


def test_missing_pitch_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(TemplateError, match="no PITCH for layer Metal1"):
        tech_pitch(path, "Metal1")


def test_rows_too_small_fail(rules):
    lef = kit.tech_lef()
    row = {"site": "s", "tracks": 12, "rail_width": "M1_e_w", "nmos_length": "Gat_a3", "pmos_length": "Gat_a4", "nmos_row": 3.1}
    with pytest.raises(TemplateError, match="no room for a contact"):
        build(rules, row, {"metal2_offset": 0.24, "rows": 2}, {"cell": "TAP"}, lef)


def test_nmos_row_off_grid_fails(rules):
    lef = kit.tech_lef()
    row = {"site": "s", "tracks": 12, "rail_width": "M1_e_w", "nmos_length": "Gat_a3", "pmos_length": "Gat_a4", "nmos_row": 1.302}
    with pytest.raises(TemplateError, match="off the 5 nm grid"):
        build(rules, row, {"metal2_offset": 0.24, "rows": 2}, {"cell": "TAP"}, lef)


def test_psd_edge_just_past_its_rules_fails(table_copy):
    from olhvsynth.rules import Rules
    from olhvsynth.template import load

    # the gap is 1.24 um and pSD_i1 takes 0.40, so pSD_j1 may be at most 0.84
    assert load(Rules(table_copy(pSD_j1=0.84))).psd_bottom == 3070 - 400
    with pytest.raises(TemplateError, match="pSD edge"):
        load(Rules(table_copy(pSD_j1=0.845)))


def test_nwell_keeps_the_tap_tie_enclosure_when_nw_c1_shrinks(table_copy):
    from olhvsynth.rules import Rules
    from olhvsynth.template import load

    kit = load(Rules())
    shrunk = load(Rules(table_copy(NW_c1=0.465)))
    assert shrunk.p_bottom - shrunk.nwell_bottom == 620 == kit.p_bottom - kit.nwell_bottom
    assert shrunk.gap == kit.gap == 1240
    wider = load(Rules(table_copy(NW_f1=0.70)))
    assert wider.gap == 1320

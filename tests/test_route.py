import pytest

from olhvsynth.route import RouteError, contact_rows, gate_row


def test_contacts_fill_a_span_at_the_least_pitch(rules):
    # two contacts need 2 x 0.16 + 0.18 plus 0.07 of Activ at each end: 0.64 um
    assert contact_rows(0, 640, rules) == [(70, 230), (410, 570)]
    assert len(contact_rows(0, 635, rules)) == 1


def test_diffusion_too_short_for_a_contact_fails(rules):
    assert len(contact_rows(0, 300, rules)) == 1
    with pytest.raises(RouteError, match="cannot hold a contact"):
        contact_rows(0, 295, rules)


def test_gate_contacts_sit_on_the_lowest_gap_row(template):
    # NMOS row ends at 1.83 um: a contact centred on 2.10 um keeps 0.19 um to it, 1.68 um would not fit
    assert gate_row(template) == 2100

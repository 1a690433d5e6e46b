import pytest

from olhvsynth.rules import RuleError, Rules
from olhvsynth.template import load


def test_kit_table_loads(rules):
    assert rules.grid == 5
    assert rules["Gat_a3"] == 450 and rules["Gat_a4"] == 400
    assert rules["Cnt_a"] == 160
    assert rules["LU_a"] == 20000
    assert rules["M1_d"] == 90000


def test_junk_in_an_unused_key_passes(table_copy):
    rules = Rules(table_copy(LBE_a="junk", Seal_a=None))
    assert rules["Act_b"] == 210


def test_junk_in_a_used_key_fails(table_copy):
    path = table_copy(Act_b="0.21 um")
    with pytest.raises(RuleError, match=r"rule Act_b is '0.21 um', not a number") as error:
        Rules(path)["Act_b"]
    assert str(path) in str(error.value)


def test_missing_used_key_fails_with_key_and_file(table_copy):
    path = table_copy(Cnt_f=None)
    with pytest.raises(RuleError, match="rule Cnt_f is missing") as error:
        Rules(path)["Cnt_f"]
    assert str(path) in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read the rule table") as error:
        Rules(tmp_path / "none.json")
    assert "none.json" in str(error.value)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"drc_rules": {"grid": 0.005,')
    with pytest.raises(RuleError, match="not a JSON rule table") as error:
        Rules(path)
    assert "garbled.json" in str(error.value)


def test_table_without_rules_fails(tmp_path):
    path = tmp_path / "other.json"
    path.write_text('{"layers": {}}')
    with pytest.raises(RuleError, match="no 'drc_rules'"):
        Rules(path)


def test_key_outside_the_typed_list_fails(rules):
    with pytest.raises(RuleError, match="not in the synthesiser's list"):
        rules["Seal_a"]


def test_minimum_snaps_up(table_copy):
    rules = Rules(table_copy(Act_b=0.2475, Act_a=0.2525))
    assert rules["Act_b"] == 250
    assert rules["Act_a"] == 255


def test_minimum_on_grid_is_kept(table_copy):
    assert Rules(table_copy(Act_b=0.25))["Act_b"] == 250


def test_maximum_snaps_down(table_copy):
    rules = Rules(table_copy(LU_a=19.9975, LU_b=20.0025))
    assert rules["LU_a"] == 19995
    assert rules["LU_b"] == 20000


def test_exact_off_grid_fails(table_copy):
    with pytest.raises(RuleError, match="Cnt_a is 0.162 um, off the 5 nm grid"):
        Rules(table_copy(Cnt_a=0.162))["Cnt_a"]


def test_exact_on_grid_is_kept(table_copy):
    assert Rules(table_copy(Cnt_a=0.17))["Cnt_a"] == 170


def test_centred_minimum_takes_an_even_number_of_steps(table_copy):
    rules = Rules(table_copy(M1_a=0.165, Mn_a=0.2, Act_a=0.165))
    assert rules["M1_a"] == 170
    assert rules["Mn_a"] == 200
    assert rules["Act_a"] == 165


def test_centred_maximum_takes_an_even_number_of_steps(table_copy):
    rules = Rules(table_copy(M1_e_w=0.305, LU_a=20.005))
    assert rules["M1_e_w"] == 300
    assert rules["LU_a"] == 20005
    assert Rules(table_copy(M1_e_w=0.295))["M1_e_w"] == 290


@pytest.mark.parametrize("key, value", [("Cnt_a", 0.165), ("V1_a", 0.195)])
def test_centred_exact_width_of_odd_steps_fails(table_copy, key, value):
    with pytest.raises(RuleError, match=f"{key} is {value} um, an odd number of 5 nm grid steps"):
        Rules(table_copy(**{key: value}))[key]


def test_negative_value_fails(table_copy):
    with pytest.raises(RuleError, match="Gat_b1 is negative"):
        Rules(table_copy(Gat_b1=-0.25))["Gat_b1"]


def test_grid_must_be_whole_nm(table_copy):
    with pytest.raises(RuleError, match="grid"):
        Rules(table_copy(grid=0.0025))


@pytest.mark.parametrize("nmos, pmos", [(0.45, 0.40), (0.35, 0.40), (0.40, 0.45)])
def test_pitch_follows_the_longer_gate(table_copy, nmos, pmos):
    rules = Rules(table_copy(Gat_a3=nmos, Gat_a4=pmos))
    template = load(rules)
    longest = round(max(nmos, pmos) * 1000)
    lengths = [template.nmos_length, template.pmos_length]
    assert template.contacted_pitch(lengths) == longest + 2 * 110 + 160
    assert template.uncontacted_pitch(lengths) == longest + 250

import pytest

from olhvsynth import kit
from olhvsynth.rules import RuleError, Rules
from olhvsynth.template import TemplateError, load


def test_kit_files_sit_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.rule_table() == tmp_path / kit.RULE_TABLE
    assert kit.tech_lef() == tmp_path / kit.TECH_LEF


@pytest.mark.parametrize("value", [None, ""])
def test_without_pdk_root_each_kit_file_is_refused_by_name(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set, so the kit's rule table cannot be found"):
        kit.rule_table()
    with pytest.raises(kit.KitError, match="technology LEF cannot be found"):
        kit.tech_lef()
    with pytest.raises(RuleError, match="rule table cannot be found"):
        Rules()


def test_template_without_pdk_root_names_the_technology_lef(monkeypatch, rules):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TemplateError, match="technology LEF cannot be found"):
        load(rules)


def test_supplies_are_power_then_ground():
    assert kit.SUPPLIES == (kit.POWER, kit.GROUND) == ("VDD", "VSS")


def test_layer_map_covers_every_layer_with_the_kit_numbers():
    layers = kit.layer_map()
    assert set(layers) == set(kit.LAYERS)
    # the kit's boundary and Metal1 pin layers, as the kit's layer table gives them
    assert layers["boundary"] == (189, 4)
    assert layers["pin"] == (8, 2)

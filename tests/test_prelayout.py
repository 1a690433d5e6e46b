import pytest

from olhvsynth.characterise.prelayout import PrelayoutError, check_restored, restore

EXTRACTED = """* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.657p pd=4.33u as=0.657p ps=4.33u w=1.8u l=0.4u pre_layout=0
Cw0 A VDD 5.181e-17
.ends INV_X1
"""


def test_every_device_gets_pre_layout_1():
    text, count = restore(EXTRACTED, "INV_X1.spice")
    assert count == 2
    assert text.count("pre_layout=1") == 2 and "pre_layout=0" not in text
    assert "Cw0 A VDD 5.181e-17" in text


@pytest.mark.parametrize("old, new, message", [
    (" pre_layout=0\nX1", "\nX1", "missing"),
    ("l=0.4u pre_layout=0", "l=0.4u pre_layout=1", "'1'"),
    ("l=0.4u pre_layout=0", "l=0.4u pre_layout=0 pre_layout=0", "'0', '0'"),
    ("sg13_hv_pmos", "sg13_lv_pmos", "no sg13_hv device"),
    ("Cw0 A VDD 5.181e-17", "Cw0 A VDD\n+ 5.181e-17", "continued line"),
])
def test_unexpected_netlists_fail(old, new, message):
    with pytest.raises(PrelayoutError, match=message):
        restore(EXTRACTED.replace(old, new), "INV_X1.spice")


def test_the_characteriser_refuses_a_netlist_without_the_models_capacitance():
    restored, _ = restore(EXTRACTED, "INV_X1.spice")
    check_restored(restored, "INV_X1.spice")
    with pytest.raises(PrelayoutError, match="INV_X1.spice:3: a device with pre_layout \\['0'\\]"):
        check_restored(EXTRACTED, "INV_X1.spice")
    with pytest.raises(PrelayoutError, match="missing"):
        check_restored(restored.replace(" pre_layout=1\nX1", "\nX1"), "INV_X1.spice")

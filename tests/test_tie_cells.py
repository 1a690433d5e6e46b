import pytest

from olhvsynth.characterise import setup
from olhvsynth.characterise.library import CharacteriseError, characterise
from olhvsynth.kit import SUPPLIES
from olhvsynth.netlist import read
from olhvsynth.synth import synthesise

from conftest import ROOT

TIES = [("TIEHI", 1), ("TIELO", 0)]


@pytest.mark.parametrize("name, level", TIES)
def test_a_tie_cell_holds_a_constant_and_no_gate_on_a_rail(rules, name, level):
    cell = read(ROOT / f"cells/{name}.cdl", rules)
    assert cell.signals == ["Y"] and cell.directions["Y"] == "output"
    assert cell.functions == {"Y": str(level)}
    assert not {device.gate for device in cell.devices} & set(SUPPLIES)

    # the holder is diode-connected on X, and the device on X drives Y from the rail of its level
    holder, = [device for device in cell.devices if device.drain == device.gate == "X"]
    driver, = [device for device in cell.devices if device.drain == "Y"]
    assert driver.gate == "X" and driver.kind == ("p" if level else "n") and holder.kind != driver.kind
    assert driver.source == ("VDD" if level else "VSS")


@pytest.mark.parametrize("name", [name for name, _ in TIES])
def test_a_tie_cell_is_three_sites_at_its_bound(template, name):
    built = synthesise(ROOT / f"cells/{name}.cdl", template)
    assert template.sites(built.width) == 3 == built.bound.sites


# The operating point of TIELO's extracted netlist draws -1.5e-17 W at tt: X sits at VDD with no
# current through its diode-connected PMOS, so the value is the model's residue around zero, and the
# characteriser refuses any negative leakage (test_a_state_of_zero_leakage_passes_and_one_just_below_fails).
@pytest.mark.xfail(strict=True, raises=CharacteriseError, reason="TIELO's leakage at tt is -1.5e-17 W, which the characteriser refuses")
def test_tielo_characterises(tmp_path):
    settings = setup.load()
    extracted = ROOT / "build/netlists"
    if not (extracted / "TIELO.spice").is_file():
        pytest.skip("needs make extract")
    timing = characterise([ROOT / "cells/TIELO.cdl"], settings, extracted, ROOT / "build/lef", tmp_path, 1)
    assert all(cell.leakage[0][1] >= 0 for cells in timing.values() for cell in cells)

import json

import pytest

from olhvsynth.rules import Rules
from olhvsynth.studies import rule_change
from olhvsynth.studies.rule_change import StudyError, Width
from olhvsynth.template import load

from conftest import ROOT

# Act_b from 0.21 to 0.265 um: a break gap grows by 55 nm and each side margin by 30 nm
BEFORE = [Width("XOR2_X1", "logic", 5170, 11, 5880, 1), Width("TAP", "tap", 1920, 4, 5880, 0)]
AFTER = [Width("XOR2_X1", "logic", 5285, 12, 5880, 1), Width("TAP", "tap", 1920, 4, 5880, 0)]


@pytest.fixture
def grown(table_copy):
    return Rules(), Rules(table_copy(Act_b=0.2625))


def test_widths_of_the_hand_calculation_pass(grown):
    old, new = grown
    lines, faults = rule_change.compare(BEFORE, AFTER, "Act_b", old, new, load(new))
    assert faults == []
    assert "width 5.170 -> 5.285 um (hand 5.285), 11 -> 12 sites (hand 12)" in lines[0]


@pytest.mark.parametrize("nm", [5280, 5290])
def test_a_width_one_grid_step_off_the_hand_value_fails(grown, nm):
    old, new = grown
    after = [Width("XOR2_X1", "logic", nm, 12, 5880, 1), AFTER[1]]
    faults = rule_change.compare(BEFORE, after, "Act_b", old, new, load(new))[1]
    assert faults == [f"XOR2_X1: built {nm} nm, 12 sites, 5880 nm high; hand calculation 5285 nm, 12 sites, 5880 nm high"]


def test_a_height_change_fails(grown):
    old, new = grown
    after = [AFTER[0], Width("TAP", "tap", 1920, 4, 6300, 0)]
    assert rule_change.compare(BEFORE, after, "Act_b", old, new, load(new))[1] == [
        "TAP: built 1920 nm, 4 sites, 6300 nm high; hand calculation 1920 nm, 4 sites, 5880 nm high"]


def test_cells_out_of_step_fail(grown):
    old, new = grown
    with pytest.raises(StudyError, match="out of step"):
        rule_change.compare(BEFORE, AFTER[::-1], "Act_b", old, new, load(new))


def test_a_key_without_a_hand_calculation_fails(grown):
    old, new = grown
    with pytest.raises(StudyError, match="no hand calculation for Gat_b1"):
        rule_change.compare(BEFORE, AFTER, "Gat_b1", old, new, load(new))


def test_changed_table_scales_one_value(tmp_path):
    path, value = rule_change.changed_table("LU_a", 0.75, tmp_path)
    assert value == 15.0
    assert json.loads(path.read_text())["drc_rules"]["LU_a"] == 15.0
    assert Rules(path)["LU_b"] == 20000
    with pytest.raises(StudyError, match="rule nokey is not in the kit's table"):
        rule_change.changed_table("nokey", 2, tmp_path)


@pytest.mark.parametrize("row, taps", [(1920, 1), (1920 + 27840, 2), (1920 + 27840 + 5, 3), (1920 + 2 * 27840, 3)])
def test_least_taps_round_up_just_past_the_pitch(row, taps):
    assert rule_change.least_taps(row, 1920, 27840) == taps


def test_a_row_narrower_than_a_tap_fails():
    with pytest.raises(StudyError, match="holds no TAP"):
        rule_change.least_taps(1000, 1920, 27840)


DEF = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 olhv_site 4320 5880 N DO 170 BY 1 STEP 480 0 ;
COMPONENTS {count} ;
{components}END COMPONENTS
"""


def block(tmp_path, name, starts):
    components = "".join(f"- t{index} TAP + PLACED ( {x} 5880 ) N ;\n" for index, x in enumerate(starts))
    path = tmp_path / f"{name}.def"
    path.write_text(DEF.format(count=len(starts), components=components))
    return path


def test_more_taps_at_the_shorter_pitch_pass(tmp_path):
    # 81.6 um of row: 3 TAPs at 37.92 um, at least 4 at 27.84 um
    kit = block(tmp_path, "kit", [4320, 4320 + 36480, 4320 + 79680])
    short = block(tmp_path, "short", [4320, 4320 + 26880, 4320 + 53760, 4320 + 79680])
    lines, faults = rule_change.compare_taps(kit, short, 1920, 37920, 27840)
    assert faults == []
    assert lines[-1] == "all rows: TAPs 3 -> 4"


def test_too_few_taps_at_the_shorter_pitch_fail(tmp_path):
    kit = block(tmp_path, "kit", [4320, 4320 + 36480, 4320 + 79680])
    faults = rule_change.compare_taps(kit, kit, 1920, 37920, 27840)[1]
    assert faults == ["ROW_0: 3 TAPs where the pitch needs at least 4",
                      "the shorter pitch took 3 TAPs, not more than 3"]


def test_blocks_with_other_rows_fail(tmp_path):
    kit = block(tmp_path, "kit", [4320])
    other = tmp_path / "other.def"
    other.write_text(kit.read_text().replace("DO 170", "DO 160"))
    with pytest.raises(StudyError, match="rows differ"):
        rule_change.compare_taps(kit, other, 1920, 37920, 27840)


def test_a_garbled_def_fails(tmp_path):
    path = tmp_path / "garbled.def"
    path.write_text(DEF.format(count=1, components="- t0 TAP + PLACED 4320 5880 N ;\n"))
    assert rule_change.main(["taps", str(path), str(path), "--tap-lef", str(ROOT / "lef" / "TAP.lef"),
                             "--folder", str(tmp_path)]) == 1


def test_a_cell_that_cannot_be_built_fails_with_its_name(tmp_path, capsys):
    netlist = tmp_path / "NOSET_X1.cdl"
    netlist.write_text((ROOT / "cells" / "INV_X1.cdl").read_text().replace("INV_X1", "NOSET_X1"))
    assert rule_change.main(["widths", str(netlist), "--folder", str(tmp_path / "study")]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith(f"rule_change: {netlist} with the kit table: ")

import json
from pathlib import Path

import pytest

from olhvsynth import kit
from olhvsynth.rules import EXACT, KINDS, MAXIMUM, kit_table
from olhvsynth.studies import rule_decks
from olhvsynth.studies.rule_decks import DeckError, change_line, changed_extra_deck, changed_table, check_main_log

from conftest import ROOT

GDS = ROOT / "build" / "gds"
TABLE = "/runs/Act_b_0.215.json"
TECH = "/runs/Act_b_0.215.tech.json"
STAMP = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : "


def log(*lines):
    return "".join(f"{STAMP}{line}\n" for line in lines)


def good_log(default=TABLE, tech=TECH):
    return log(f"Loaded TECH DRC rules values from {tech}", f"Loaded default DRC rules values from {default}",
               "Executing rule Act.b", "KLayout DRC run for tables 'main' completed in 0.9 seconds")


# main deck log

def test_log_naming_the_copy_passes():
    assert str(check_main_log(good_log(), TABLE, TECH)) == TABLE


def test_log_without_loaded_default_fails():
    text = "".join(line + "\n" for line in good_log().splitlines() if "Loaded default" not in line)
    with pytest.raises(DeckError, match="no 'Loaded default DRC rules values from' line"):
        check_main_log(text, TABLE, TECH)


def test_log_naming_another_file_fails():
    kit_file = str(kit_table())
    with pytest.raises(DeckError, match="loaded its defaults from .*sg13g2_tech_default.json"):
        check_main_log(good_log(default=kit_file), TABLE, TECH)


def test_log_with_fallback_warning_fails():
    text = good_log() + log("The following rules values were missing in tech json and default values were used:",
                            "  - Act_a", "  - Act_b")
    with pytest.raises(DeckError, match="fell back on default values for 2 rules"):
        check_main_log(text, TABLE, TECH)


def test_log_of_unfinished_run_fails():
    text = "".join(line + "\n" for line in good_log().splitlines() if "completed" not in line)
    with pytest.raises(DeckError, match="did not finish"):
        check_main_log(text, TABLE, TECH)


def test_log_without_tech_table_fails():
    text = "".join(line + "\n" for line in good_log().splitlines() if "TECH" not in line)
    with pytest.raises(DeckError, match="tech table from nothing"):
        check_main_log(text, TABLE, TECH)


# tables and reports

def test_changed_table_changes_one_key(tmp_path):
    path = changed_table("Act_b", 0.215, tmp_path)
    assert rule_decks.table_changes(rule_decks.read_table(path)) == {"Act_b": (0.21, 0.215)}


def test_changed_table_refuses_unknown_key(tmp_path):
    with pytest.raises(DeckError, match="Act_zz is not in the kit's table"):
        changed_table("Act_zz", 0.3, tmp_path)


def test_missing_or_unreadable_report_fails(tmp_path):
    with pytest.raises(DeckError, match="no report was written"):
        rule_decks.violations(tmp_path / "none.lyrdb")
    (tmp_path / "cut.lyrdb").write_text("<report-database><items><item>")
    with pytest.raises(DeckError, match="unreadable report"):
        rule_decks.violations(tmp_path / "cut.lyrdb")


def test_report_counts_by_rule(tmp_path):
    items = "".join(f"<item><category>'{rule}'</category></item>" for rule in ("Act.b", "Act.b", "LU.b"))
    (tmp_path / "r.lyrdb").write_text(f"<report-database><items>{items}</items></report-database>")
    assert rule_decks.violations(tmp_path / "r.lyrdb") == {"Act.b": 2, "LU.b": 1}


# extra deck lines

DECK = "a = x.space(0.25.um)\nb = y.space(0.25.um)\nc = z.width(0.3.um)\n"


def test_pattern_matching_nothing_fails():
    with pytest.raises(DeckError, match="matched 0"):
        change_line(DECK, r"^d = ", "e = ")


def test_pattern_matching_two_lines_fails():
    with pytest.raises(DeckError, match=r"matched 2 \(lines 1, 2\)"):
        change_line(DECK, r"space\(0\.25", "space(0.3")


def test_changed_line_is_shown():
    text, line = change_line(DECK, r"^(b = y\.space\()0\.25", r"\g<1>0.3")
    assert text == DECK.replace("b = y.space(0.25", "b = y.space(0.3")
    assert (line.number, line.before, line.after) == (2, "b = y.space(0.25.um)", "b = y.space(0.3.um)")


def test_known_lines_of_the_kit_deck(tmp_path):
    kit_values = rule_decks.kit_values()
    for key in rule_decks.EXTRA_LINES:
        _, lines, value = changed_extra_deck(key, kit_values[key], kit_values[key] + 0.05, tmp_path)
        assert value == pytest.approx(kit_values[key] + 0.05)
        assert all(line.before != line.after for line in lines)
    _, lines, _ = changed_extra_deck("Gat_b1", 0.25, 0.3, tmp_path)
    assert [line.number for line in lines] == [1731]
    assert lines[0].after.startswith("GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.3.um,")
    assert (tmp_path / "sg13g2_maximal.Gat_b1_0.3.drc").read_text().count("ext_space(0.3.um") == 1


def test_extra_deck_refuses_wrong_old_value_or_unknown_rule(tmp_path):
    with pytest.raises(DeckError, match="matched 0"):
        changed_extra_deck("Gat_b1", 0.3, 0.35, tmp_path)
    with pytest.raises(DeckError, match="no known line of the extra deck holds Act_b"):
        changed_extra_deck("Act_b", 0.21, 0.3, tmp_path)


# where each rule is checked

# read from the table only by the back end's includes, which the study's second main deck run holds
BEOL_ONLY = {"M1_a", "M1_b", "M1_e_w", "V1_b", "Mn_a", "Mn_b"}


def kit_deck():
    return kit.kit_file(rule_decks.EXTRA_DECK, "extra DRC deck")


def test_every_rule_is_placed():
    reads = rule_decks.table_reads()
    changes = {key: rule_decks.deck_changes(key, reads) for key in KINDS if key != "grid"}
    assert len(changes) == 45
    assert {key for key, change in changes.items() if change.unchecked} == set()
    assert all(changes[key].switch == "no_beol" and not changes[key].lines for key in BEOL_ONLY)
    assert all(change.from_table or change.lines for change in changes.values())
    assert set(rule_decks.EXTRA_LINES) <= set(changes)

    assert changes["Act_b"] == rule_decks.DeckChange("Act_b", "rule_decks/feol/5_5_activ.drc", "no_feol")
    assert changes["M1_b"].table == "rule_decks/beol/5_16_metal1.drc" and changes["M1_b"].from_table
    assert changes["NW_c1"].table is None and len(changes["NW_c1"].lines) == 1
    assert changes["Cnt_a"].from_table and len(changes["Cnt_a"].lines) == 2
    assert {key for key, change in changes.items() if change.blind} == {"pSD_i1", "TGO_c"}
    assert all(changes[key].lines for key in rule_decks.BLIND)
    with pytest.raises(DeckError, match="grid is not a rule"):
        rule_decks.deck_changes("grid")


def test_each_line_matches_one_line_at_the_kit_value():
    text, kit_values = kit_deck().read_text(), rule_decks.kit_values()
    numbers = {}
    for key in rule_decks.EXTRA_LINES:
        edited, lines, value = rule_decks.edit_extra(text, key, kit_values[key], kit_values[key])
        assert edited == text and value == kit_values[key]
        assert all(line.before == line.after for line in lines)
        numbers[key] = [line.number for line in lines]
    assert numbers["NW_c1"] == [2029]
    assert numbers["Cnt_a"] == [1556, 1557]
    assert numbers["Mn_c"] == [2328, 2341, 2354, 2367]
    assert numbers["V1_c"] == numbers["V1_c1"] == [2456]
    assert numbers["LU_a"] == [2838]


def test_edited_copy_shows_every_changed_line(tmp_path):
    path, lines, value = changed_extra_deck("Mn_d", 0.144, 0.15, tmp_path)
    assert value == 0.15 and len(lines) == 4
    assert [line.after.strip() for line in lines] == [
        f'Metal{n}_outside_EdgeSeal.ext_with_area([["<", 0.15.um2]])' for n in range(2, 6)]
    assert path.read_text().count("0.144.um2") == 0

    _, lines, value = changed_extra_deck("Cnt_a", 0.16, 0.17, tmp_path)
    assert value == 0.17
    assert lines[1].after.strip() == 'ContBar = Cont.ext_with_area([[">", (0.17*0.17).um2]])'

    _, lines, value = changed_extra_deck("LU_a", 20.0, 19.5, tmp_path)
    assert lines[0].after == "\t    x = all_ntie.ext_enlarge_inside(NWell, 19.5.um, 0.1.um)"


def test_library_cell_runs_the_extra_deck_from_an_edited_copy(tmp_path, monkeypatch):
    decks = []

    def main_deck(gds, cell, table, folder, default=None, back=False):
        return rule_decks.Run("back" if back else "main", cell, {}, rule_decks.read_table(table), Path("log"),
                              Path("report"), 1.0)

    def run_klayout(deck, gds, cell, folder, name, switches):
        decks.append(Path(deck))
        report = folder / f"{name}.lyrdb"
        report.write_text("<report-database><items></items></report-database>")
        text = f"{rule_decks.EXTRA_START}{Path(gds).resolve()}\n{rule_decks.EXTRA_DONE} in 1 s\n"
        return text, report, folder / f"{name}.log", 1.0

    monkeypatch.setattr(rule_decks, "main_deck", main_deck)
    monkeypatch.setattr(rule_decks, "run_klayout", run_klayout)
    outcomes = rule_decks.library_cell(GDS, "INV_X1", changed_table("NW_c1", 0.67, tmp_path), "NW_c1", tmp_path)
    assert [(outcome.deck, outcome.problem) for outcome in outcomes] == [("main", None), ("back", None), ("extra", None)]
    assert decks[0].name == "sg13g2_maximal.NW_c1_0.67.drc"
    assert outcomes[2].run.values == {"NW_c1": 0.67} and outcomes[2].run.lines[0].number == 2029

    rule_decks.library_cell(GDS, "INV_X1", changed_table("Act_b", 0.215, tmp_path), "Act_b", tmp_path)
    assert decks[1] == kit_deck()


# KLayout that cannot run

def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckError, match="klayout is not on PATH"):
        rule_decks.run_klayout(tmp_path / "x.drc", GDS / "INV_X1.gds", "INV_X1", tmp_path, "x", {})


def test_klayout_error_fails(tmp_path):
    (tmp_path / "bad.drc").write_text('raise "broken deck"\n')
    with pytest.raises(DeckError, match="KLayout exited with 1"):
        rule_decks.run_klayout(tmp_path / "bad.drc", GDS / "INV_X1.gds", "INV_X1", tmp_path, "bad", {})


def test_control_without_layouts_fails(tmp_path):
    outcomes = rule_decks.control(tmp_path / "none", tmp_path / "runs")
    assert outcomes and not any(outcome.passed for outcome in outcomes)


# real runs: about 35 s for the control, 6 s and 12 s for the next two, 12 s for the last

def test_control_passes(tmp_path, capsys):
    code = rule_decks.main(["control", "--gds-dir", str(GDS), "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert "main  Act_b grown loaded 0.215 DFFR_X1: violations Act.b 6" in printed
    assert "extra Gat_b1 grown loaded 0.3 MAJ3_X1: violations Gat.b1 1" in printed
    assert "now: GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.3.um," in printed


def test_kit_default_wins_over_the_tech_table(tmp_path):
    gds, top = rule_decks.between_taps(GDS, "DFFR_X1", tmp_path)
    grown = changed_table("Act_b", 0.215, tmp_path)
    switches = dict(rule_decks.MAIN_SWITCHES, drc_json_default=kit_table(), drc_json=grown)
    deck = kit.kit_file(rule_decks.MAIN_DECK, "main DRC deck")
    text, report, _, _ = rule_decks.run_klayout(deck, gds, top, tmp_path, "mixed", switches)
    assert rule_decks.violations(report) == {}
    with pytest.raises(DeckError, match="loaded its defaults from .*sg13g2_tech_default.json"):
        check_main_log(text, grown, grown)


def test_control_fails_when_the_grown_value_is_not_loaded(tmp_path):
    outcomes = rule_decks.control(GDS, tmp_path, default=kit_table(), entries=rule_decks.CONTROL[:1])
    assert [outcome.passed for outcome in outcomes] == [False, False]
    assert "sg13g2_tech_default.json" in outcomes[0].problem
    assert json.loads((tmp_path / "Act_b_0.215.json").read_text())["drc_rules"]["Act_b"] == 0.215


def test_a_changed_library_must_be_clean_under_its_own_table():
    run = rule_decks.Run("main", "INV_X1_TAPS", {}, {"Act_b": 0.2625}, Path("log"), Path("report"), 1.0)
    assert rule_decks.judge_clean(run, "Act_b", 0.2625) is None
    dirty = rule_decks.Run("main", "INV_X1_TAPS", {"Act.b": 1}, {"Act_b": 0.2625}, Path("log"), Path("report"), 1.0)
    assert rule_decks.judge_clean(dirty, "Act_b", 0.2625) == "a library built with the changed table must give no violation"
    assert rule_decks.judge_clean(run, "Act_b", 0.265) == "the deck read Act_b = 0.2625, not 0.265"


def test_every_literal_line_edited_at_once_still_runs(tmp_path):
    # Each rule is loosened, so the cell must stay clean. Exact sizes keep the kit's value, and so
    # does V1_c, whose line is edited for V1_c1 here and must still hold the kit's V1_c to match.
    text, kit_values = kit_deck().read_text(), rule_decks.kit_values()
    for key in rule_decks.EXTRA_LINES:
        if KINDS[key] == EXACT or key == "V1_c":
            continue
        loosened = round(kit_values[key] * (1.1 if KINDS[key] == MAXIMUM else 0.9), 4)
        text, _, value = rule_decks.edit_extra(text, key, kit_values[key], loosened)
        assert value == loosened
    deck = tmp_path / "sg13g2_maximal.loosened.drc"
    deck.write_text(text)
    gds, top = rule_decks.between_taps(GDS, "DFFR_X1", tmp_path)
    log, report, _, _ = rule_decks.run_klayout(deck, gds, top, tmp_path, "loosened", rule_decks.EXTRA_SWITCHES)
    rule_decks.check_extra_log(log)
    assert rule_decks.violations(report) == {}


def test_the_back_end_run_sees_a_metal1_space(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "INV_X1.gds"))
    metal1 = layout.layer(8, 0)
    top = layout.top_cell()
    # a loose Metal1 bar 0.16 um left of the input pad (0.575 to 0.865 um), under M1_b (0.18 um)
    top.shapes(metal1).insert(db.Box(255, 2000, 415, 2600))
    folder = tmp_path / "gds"
    folder.mkdir()
    layout.write(str(folder / "INV_X1.gds"))
    (folder / "TAP.gds").write_bytes((ROOT / "build" / "gds" / "TAP.gds").read_bytes())
    table = changed_table("Act_b", 0.21, tmp_path)
    outcomes = rule_decks.library_cell(folder, "INV_X1", table, "Act_b", tmp_path / "decks")
    by_deck = {outcome.deck: outcome for outcome in outcomes}
    assert by_deck["main"].passed
    assert not by_deck["back"].passed and by_deck["back"].run.violations.get("M1.b")


def test_a_row_puts_a_tap_before_between_and_after_the_cells(tmp_path):
    import klayout.db as db

    path, top = rule_decks.row_of(GDS, ["INV_X1", "XOR2_X1"], tmp_path, "ROW")
    layout = db.Layout()
    layout.read(str(path))
    boundary = layout.layer(*kit.layer_map()["boundary"])
    # TAP 1.92 + INV_X1 1.44 + TAP 1.92 + XOR2_X1 5.28 + TAP 1.92 um
    assert db.Region(layout.cell(top).begin_shapes_rec(boundary)).bbox().width() == 12480
    with pytest.raises(DeckError, match="no such layout"):
        rule_decks.row_of(GDS, ["INV_X1", "NOCELL"], tmp_path, "ROW")

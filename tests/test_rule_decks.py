import json
from pathlib import Path

import pytest

from olhvsynth import kit
from olhvsynth.rules import kit_table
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
        _, line, value = changed_extra_deck(key, kit_values[key], kit_values[key] + 0.05, tmp_path)
        assert value == pytest.approx(kit_values[key] + 0.05)
        assert line.before != line.after
    _, line, _ = changed_extra_deck("Gat_b1", 0.25, 0.3, tmp_path)
    assert line.number == 1731
    assert line.after.startswith("GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.3.um,")
    assert (tmp_path / "sg13g2_maximal.Gat_b1_0.3.drc").read_text().count("ext_space(0.3.um") == 1


def test_extra_deck_refuses_wrong_old_value_or_unknown_rule(tmp_path):
    with pytest.raises(DeckError, match="matched 0"):
        changed_extra_deck("Gat_b1", 0.3, 0.35, tmp_path)
    with pytest.raises(DeckError, match="no known line of the extra deck holds Act_b"):
        changed_extra_deck("Act_b", 0.21, 0.3, tmp_path)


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


# real runs: about 35 s for the control, 6 s and 12 s for the other two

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

import pytest

from olhvsynth.views.liberty_read import LibertyError, numbers, read

from conftest import CASES

LIBERTY = CASES / "liberty"
CUT = LIBERTY / "olhv_tt_cut.lib"


def only(group, kind, name=None):
    found = [child for child in group.children(kind) if name is None or child.name == name]
    assert len(found) == 1
    return found[0]


def test_cut_library_structure():
    library = read(CUT)
    assert (library.kind, library.names, library.line) == ("library", ("olhv_tt_3p3V_25C",), 3)
    assert library.value("time_unit") == "1ns"
    assert library.value("delay_model") == "table_lookup"
    assert [(item.name, item.value) for item in library.complex] == [
        ("capacitive_load_unit", ("1", "pf")), ("voltage_map", ("VDD", "3.3")), ("voltage_map", ("VSS", "0"))]
    assert [cell.name for cell in library.children("cell")] == ["INV_X1", "MAJ3_X1", "TAP"]

    majority = only(library, "cell", "MAJ3_X1")
    assert [pin.name for pin in majority.children("pg_pin")] == ["VDD", "VSS"]
    assert [pin.name for pin in majority.children("pin")] == ["A", "B", "C", "Y"]
    output = only(majority, "pin", "Y")
    assert output.value("function") == "((A & B) | (A & C)) | (B & C)"
    timings = output.children("timing")
    assert [timing.value("related_pin") for timing in timings] == ["A"] * 3 + ["B"] * 3 + ["C"] * 3
    assert [timing.value("sdf_cond") for timing in timings[:3]] == ["B == 1'b0 && C == 1'b1",
                                                                   "B == 1'b1 && C == 1'b0", None]
    assert timings[1].value("when") == "B & !C"
    assert [table.kind for table in timings[0].groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                          "fall_transition"]

    tap = only(library, "cell", "TAP")
    assert tap.value("dont_use") == "true"
    assert tap.children("pin") == []


def test_table_values():
    inverter = only(read(CUT), "cell", "INV_X1")
    timing = only(only(inverter, "pin", "Y"), "timing")
    rows = numbers(only(timing, "cell_rise"))
    assert len(rows) == 5 and all(len(row) == 5 for row in rows)
    assert rows[0] == [0.0325436, 0.0533659, 0.105079, 0.242219, 0.613133]
    assert rows[2][2] == 0.188572

    # negative energies of the inverter's fall_power
    power = only(only(inverter, "pin", "Y"), "internal_power")
    assert numbers(only(power, "fall_power"))[0][0] == -0.0223245


def test_layout_that_liberty_allows():
    library = read(LIBERTY / "layout.lib")
    assert library.names == ("layout",)
    assert library.value("comment") == "first part, second part"
    assert [(item.name, item.value, item.line) for item in library.complex] == [
        ("voltage_map", ("VDD", "3.3"), 6), ("voltage_map", ("VSS", "0"), 6),
        ("define_cell_area", ("pad_area", "pad_slots"), 7)]

    cell = only(library, "cell")
    assert (cell.name, cell.line, cell.value("area")) == ("AND2_X1", 8, "5.5")
    timing = only(only(cell, "pin", "Y"), "timing")
    assert timing.names == ()
    assert timing.attributes["related_pin"].value == "A"
    assert timing.attributes["related_pin"].line == 15
    assert numbers(only(timing, "cell_rise")) == [[-0.0015, 2.0, 0.25, 3.0]]


@pytest.mark.parametrize("name, line, message", [
    ("unclosed_group.lib", 2, "group library (small) is never closed"),
    ("missing_semicolon.lib", 14, "a ';' is missing after 'capacitance : 0.005'"),
    ("missing_semicolon_complex.lib", 8, "a ';' is missing after 'index_2 (...)'"),
    ("unterminated_string.lib", 18, "a string that is never closed"),
    ("unterminated_comment.lib", 12, "a comment that is never closed"),
    ("text_after_library.lib", 37, "'cell' after the library group"),
    ("no_library.lib", 2, "the text does not begin with a library group"),
    ("stray_backslash.lib", 3, "a backslash that does not end the line"),
    ("twice.lib", 4, "'time_unit' is given twice in library (small)"),
    ("missing_value.lib", 3, "a value is missing after 'time_unit :', found ';'"),
    ("unclosed_arguments.lib", 3, "'voltage_map (' is not closed with ')'"),
    ("unexpected_character.lib", 3, "unexpected '='"),
])
def test_garbled_text_fails(name, line, message):
    with pytest.raises(LibertyError) as caught:
        read(LIBERTY / name)
    assert caught.value.line == line
    assert str(caught.value) == f"{LIBERTY / name}:{line}: {message}"


@pytest.mark.parametrize("name, kind, line, message", [
    ("short_row.lib", "cell_rise", 26, r"row 2 of values in cell_rise \(olhv_2x2\) has a length of 1, row 1 of 2"),
    ("not_a_number.lib", "cell_fall", 31, r"'fast' in values of cell_fall \(olhv_2x2\) is not a number"),
])
def test_bad_table_fails(name, kind, line, message):
    timing = only(only(only(read(LIBERTY / name), "cell"), "pin", "Y"), "timing")
    with pytest.raises(LibertyError, match=message) as caught:
        numbers(only(timing, kind))
    assert caught.value.line == line


@pytest.mark.parametrize("kind, line, message", [
    ("not_a_number", 4, r"'nan' in values of not_a_number \(nan\) is not a number"),
    ("empty_item", 7, r"'' in values of empty_item \(gap\) is not a number"),
    ("no_rows", 10, r"values of no_rows \(empty\) is empty"),
    ("twice", 14, r"twice \(two\) gives values twice"),
    ("no_values", 16, r"no_values \(index_only\) has no values"),
])
def test_bad_values_fail(kind, line, message):
    with pytest.raises(LibertyError, match=message) as caught:
        numbers(only(read(LIBERTY / "bad_values.lib"), kind))
    assert caught.value.line == line


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read the Liberty file"):
        read(tmp_path / "absent.lib")

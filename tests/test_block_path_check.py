"""Path reports of the routed block against the committed Liberty files.

The reports in tests/cases/block were written by OpenSTA 3.1.0 from the routed block with the
committed Liberty files: path_ss_setup.rpt and path_ff_hold.rpt by
`python -m olhvsynth.block.path_check build/block`, and path_ss_setup_to_d.rpt by its ss script
with `-to [get_pins u_crc_reg_3/D]` added to report_checks, so that a setup time line is checked.
"""

import re
import shutil

import pytest

from conftest import ROOT
from olhvsynth.block import path_check
from olhvsynth.block.path_check import Comparison, PathError

CASES = ROOT / "tests" / "cases" / "block"
SS, FF, TO_D = CASES / "path_ss_setup.rpt", CASES / "path_ff_hold.rpt", CASES / "path_ss_setup_to_d.rpt"
SS_LIB, FF_LIB, TT_LIB = (ROOT / "lib" / f"olhv_{corner}.lib"
                          for corner in ("ss_3p0V_125C", "ff_3p6V_m40C", "tt_3p3V_25C"))
SDC = ROOT / "block" / "olhv_block.sdc"
DRIVER = ("INV_X1", "Y")
CASES_RUN = [(SS, SS_LIB, "max"), (FF, FF_LIB, "min"), (TO_D, SS_LIB, "max")]

# Stages at which the other output edge's table lies within the delay tolerance. At clkbuf_0_clk
# the slew still tells the edges apart. The XOR2_X1 stages have a slew that is only a bound, so
# an edge swap there goes unseen.
EDGE_BLIND = {
    (SS, "delay"): {"clkbuf_0_clk/Y", "u_crc_mix_6/Y", "u_crc_06/Y"},
    (TO_D, "delay"): {"clkbuf_0_clk/Y", "u_crc_mix_6/Y", "u_crc_06/Y"},
    (FF, "delay"): {"clkbuf_0_clk/Y", "u_count_next_3/Y"},
}


def check(report, library, kind):
    return path_check.check_report(report, library, kind, DRIVER)


def changed(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


def edited_liberty(tmp_path, source, *edits, name=None):
    text = source.read_text()
    for edit in edits:
        text = edit(text)
    path = tmp_path / (name or source.name)
    path.write_text(text)
    return path


def scaled(kind, factor):
    """Every value of every table of one kind, times a factor."""
    table = re.compile(rf"({kind} \(\w+\) \{{\s*values \()(.*?)(\) ;)", re.S)
    number = re.compile(r"-?\d+\.?\d*(?:e-?\d+)?")

    def edit(text):
        return table.sub(lambda found: found.group(1) + number.sub(lambda value: repr(float(value.group()) * factor),
                                                                   found.group(2)) + found.group(3), text)
    return edit


def cell_swapped(cell):
    """The rise and fall tables of one cell exchanged."""
    def edit(text):
        start = text.index(f"cell ({cell})")
        end = text.index("\n  cell (", start + 1)
        body = text[start:end]
        for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            body = body.replace(rise, "@").replace(fall, rise).replace("@", fall)
        return text[:start] + body + text[end:]
    return edit


def stage_of(comparison):
    return comparison.where.split(" ")[1]


def by_stage(report, library, kind, wanted):
    return {stage_of(comparison): comparison for comparison in check(report, library, kind)[0]
            if comparison.kind == wanted}


def failing(comparisons):
    return {(comparison.kind, stage_of(comparison)) for comparison in comparisons if not comparison.passes}


@pytest.mark.parametrize("report, library, kind", CASES_RUN)
def test_cases_pass_against_the_committed_liberty(report, library, kind):
    comparisons, stages = check(report, library, kind)
    assert stages > 0 and all(comparison.passes for comparison in comparisons)
    assert {comparison.kind for comparison in comparisons} == {"delay", "slew", "constraint"}


def test_every_kind_of_library_check_is_compared():
    lines = {comparison.where.split(" ", 1)[1] for report, library, kind in CASES_RUN
             for comparison in check(report, library, kind)[0] if comparison.kind == "constraint"}
    assert lines == {f"library {check} time" for check in ("setup", "hold", "recovery", "removal")}


def test_conditional_arcs_give_the_worst_delay_of_the_path():
    # u_crc_mix_6 B v to Y ^: the A arc is 0.4617 and the default 0.5648 at ss
    assert by_stage(SS, SS_LIB, "max", "delay")["u_crc_mix_6/Y"].table == pytest.approx(0.5648, abs=0.0001)
    # u_count_next_3 A ^ to Y v: the B arc is 0.0903 and the default 0.1635 at ff
    assert by_stage(FF, FF_LIB, "min", "delay")["u_count_next_3/Y"].table == pytest.approx(0.0903, abs=0.0001)


def test_slew_shared_with_another_input_is_a_bound():
    slews = by_stage(FF, FF_LIB, "min", "slew")
    # Y falls first through B at ff, so the reported slew is far below the A arc's
    assert slews["u_count_next_3/Y"].bound == -1 and slews["u_count_next_3/Y"].difference < -0.02
    assert slews["u_count_reg_3/Q"].bound == 0 and slews["clkbuf_0_clk/Y"].bound == 0


@pytest.mark.parametrize("kind, table", [("delay", 0.8), ("slew", 0.5), ("constraint", -0.4)])
def test_comparison_just_inside_passes_and_just_past_fails(kind, table):
    limit = path_check.TOLERANCES[kind] * abs(table) + path_check.ABSOLUTE
    for sign in (1, -1):
        assert Comparison(kind, "x", table + sign * (limit - 1e-6), table).passes
        assert not Comparison(kind, "x", table + sign * (limit + 1e-6), table).passes


def test_bound_limits_one_side_only():
    limit = path_check.TOLERANCES["slew"] * 0.5 + path_check.ABSOLUTE
    assert Comparison("slew", "x", 0.9, 0.5, bound=1).passes
    assert not Comparison("slew", "x", 0.5 - limit - 1e-6, 0.5, bound=1).passes
    assert Comparison("slew", "x", 0.1, 0.5, bound=-1).passes
    assert not Comparison("slew", "x", 0.5 + limit + 1e-6, 0.5, bound=-1).passes


def test_table_just_past_the_tolerance_fails_and_just_inside_passes(tmp_path):
    # scale every cell_rise so that max_cap1, the stage furthest from its table, sits on its limit
    stage = by_stage(SS, SS_LIB, "max", "delay")["max_cap1/Y"]
    edge = (stage.reported + path_check.ABSOLUTE) / ((1 - path_check.TOLERANCES["delay"]) * stage.table)
    inside = edited_liberty(tmp_path, SS_LIB, scaled("cell_rise", edge * 0.9999), name="inside.lib")
    past = edited_liberty(tmp_path, SS_LIB, scaled("cell_rise", edge * 1.0001), name="past.lib")
    assert failing(check(SS, inside, "max")[0]) == set()
    assert failing(check(SS, past, "max")[0]) == {("delay", "max_cap1/Y")}


@pytest.mark.parametrize("factor", [0.5, 2])
def test_delays_a_factor_of_2_off_fail(tmp_path, factor):
    library = edited_liberty(tmp_path, SS_LIB, scaled("cell_rise", factor), scaled("cell_fall", factor))
    delays = [comparison for comparison in check(SS, library, "max")[0] if comparison.kind == "delay"]
    assert delays and not any(comparison.passes for comparison in delays)


@pytest.mark.parametrize("report, library, kind", [(SS, TT_LIB, "max"), (TO_D, TT_LIB, "max"), (FF, TT_LIB, "min")])
def test_tt_library_in_place_of_the_corner_fails(report, library, kind):
    comparisons = check(report, library, kind)[0]
    assert not any(comparison.passes for comparison in comparisons if comparison.kind == "delay")


def test_rise_and_fall_swapped_fails(tmp_path):
    library = edited_liberty(tmp_path, SS_LIB, cell_swapped("BUF_X2"))
    assert failing(check(SS, library, "max")[0]) == {
        ("delay", "max_cap1/Y"), ("slew", "max_cap1/Y"), ("slew", "clkbuf_0_clk/Y"),
        ("delay", "clkbuf_1_0_0_clk/Y"), ("slew", "clkbuf_1_0_0_clk/Y")}


@pytest.mark.parametrize("report, library, kind", CASES_RUN)
def test_other_edge_lies_outside_the_tolerance(report, library, kind):
    blind = {}
    for comparison in check(report, library, kind)[0]:
        if comparison.opposite is None:
            # the bounded slews, and recovery and removal, which RN has for its rise alone
            assert comparison.bound or comparison.where.endswith(("recovery time", "removal time"))
            continue
        swapped = Comparison(comparison.kind, comparison.where, comparison.reported, comparison.opposite)
        if swapped.passes:
            blind.setdefault((report, comparison.kind), set()).add(stage_of(comparison))
    assert blind == {key: value for key, value in EDGE_BLIND.items() if key[0] == report}


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_largest_difference_in_either_order(first, second):
    limit = path_check.TOLERANCES["delay"] * 1.0 + path_check.ABSOLUTE
    comparisons = [Comparison("delay", "first", 1.0 - first * limit, 1.0),
                   Comparison("delay", "second", 1.0 + second * limit, 1.0)]
    assert path_check.largest(comparisons).where == ("second" if second > first else "first")
    assert path_check.largest(comparisons[::-1]).where == ("second" if second > first else "first")


def test_bound_on_its_free_side_is_no_difference():
    free = Comparison("slew", "free", 0.9, 0.5, bound=1)
    tight = Comparison("slew", "tight", 0.49, 0.5)
    assert path_check.largest([free, tight]) is tight and path_check.largest([tight, free]) is tight


# faults

def test_missing_report_fails(tmp_path):
    with pytest.raises(PathError, match="cannot read the report"):
        check(tmp_path / "none.rpt", SS_LIB, "max")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(PathError, match="cannot read the Liberty file"):
        check(SS, tmp_path / "none.lib", "max")


STAGE_IN = "             0.4778    0.0010    3.3988 ^ u_crc_next_1/A (XOR2_X1)"
STAGE_OUT = "   0.0519    0.7020    0.8200    4.2188 ^ u_crc_next_1/Y (XOR2_X1)"


@pytest.mark.parametrize("old, new, message", [
    (STAGE_OUT, STAGE_OUT.replace("0.7020", "0.70x0"), "cannot read '0.0519    0.70x0"),
    (STAGE_OUT, STAGE_OUT.replace("0.8200 ", "0.82000"), "cannot read"),
    (STAGE_OUT, STAGE_OUT.replace("   0.0519", "         "), "an input pin not followed by its own cell's output"),
    (STAGE_OUT, STAGE_OUT.replace(" ^ ", "   "), "which should give cap, delay, edge, slew, time"),
    (STAGE_OUT, STAGE_OUT + "\n  time borrowed from endpoint", "cannot read 'time borrowed from endpoint'"),
    (STAGE_IN, STAGE_IN.replace(" ^ ", " v "), "the edge changes along the net"),
    (STAGE_OUT, STAGE_OUT.replace("4.2188", "4.2198"), "time 4.2198 is not the sum 4.2188"),
    ("2.0772   slack (MET)", "2.0792   slack (MET)", "slack 2.0792 is not 2.0772"),
    ("2.0772   slack (MET)", "2.0772   slack (VIOLATED)", "is marked VIOLATED"),
    ("-5.7228   data arrival time", "-5.7229   data arrival time", "the summary does not repeat"),
    ("Path Type: max", "Path Type: min", "a min path where max paths are checked"),
    ("Path Group: clk\n", "", "'Path Group:' expected"),
    ("                                 5.7228   data arrival time\n", "", "'data arrival time' expected"),
    (STAGE_IN + "\n" + STAGE_OUT, (STAGE_IN + "\n" + STAGE_OUT).replace("XOR2_X1", "XOR2_X9"),
     "cell XOR2_X9 is not in"),
    (STAGE_OUT, STAGE_OUT.replace("/Y", "/Z"), "pin Z of XOR2_X1 is not in"),
])
def test_garbled_ss_report_fails(tmp_path, old, new, message):
    with pytest.raises(PathError, match=re.escape(message)):
        check(changed(tmp_path, SS, old, new), SS_LIB, "max")


def test_report_of_other_text_fails(tmp_path):
    path = tmp_path / "path.rpt"
    lines = SS.read_text().splitlines()
    cut = next(number for number, line in enumerate(lines) if line.endswith("library recovery time"))
    for text, message in (("", "no paths"), ("No paths found.\n", "'Startpoint:' expected"),
                          ("\n".join(lines[:cut]) + "\n", "'data required time' expected")):
        path.write_text(text)
        with pytest.raises(PathError, match=re.escape(message)):
            check(path, SS_LIB, "max")


def test_arc_that_cannot_time_the_edges_fails(tmp_path):
    # BUF_X2 is positive unate, so A rising cannot make Y fall
    old = "   0.1275    0.5847    0.8074    3.4259 ^ max_cap1/Y (BUF_X2)\n             0.5859    0.0221    3.4480 ^"
    new = "   0.1275    0.5847    0.8074    3.4259 v max_cap1/Y (BUF_X2)\n             0.5859    0.0221    3.4480 v"
    with pytest.raises(PathError, match=re.escape("BUF_X2 has no arc from A ^ to Y v")):
        check(changed(tmp_path, SS, old, new), SS_LIB, "max")


def test_path_without_a_cell_stage_fails(tmp_path):
    # the clock tree lines taken out of the removal path leave a port to a register pin
    text = FF.read_text()
    first = text[:text.index("Startpoint", 10)]
    kept = [line for line in first.splitlines() if "clkbuf_" not in line]
    path = tmp_path / "path.rpt"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(PathError, match="the path has no cell stage"):
        check(path, FF_LIB, "min")


def test_library_check_on_the_wrong_path_type_fails(tmp_path):
    path = changed(tmp_path, FF, "library hold time", "library setup time")
    with pytest.raises(PathError, match="a setup time on a min path"):
        check(path, FF_LIB, "min")


def test_register_without_its_check_fails(tmp_path):
    library = edited_liberty(tmp_path, FF_LIB, lambda text: text.replace("removal_rising", "removal_falling"))
    with pytest.raises(PathError, match="DFFR_X1 has no removal_rising of RN to CLK"):
        check(FF, library, "min")


def test_port_load_needs_a_driving_cell():
    with pytest.raises(PathError, match="the SDC gives no driving cell"):
        path_check.check_report(SS, SS_LIB, "max")


def test_driving_cell_is_read_from_the_sdc(tmp_path):
    assert path_check.driving_cell(SDC) == DRIVER
    path = changed(tmp_path, SDC, "set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs]",
                   "set_driving_cell -lib_cell INV_X1 -pin Y -input_transition_rise 0.1 [all_inputs]")
    with pytest.raises(PathError, match="cannot read 'set_driving_cell"):
        path_check.driving_cell(path)
    path.write_text("set_input_transition 0.1 [all_inputs]\n")
    with pytest.raises(PathError, match="input transition is not modelled"):
        path_check.driving_cell(path)


# command

def test_command_checks_both_corners(tmp_path, capsys):
    for source, name in ((SS, "path_ss_setup.rpt"), (FF, "path_ff_hold.rpt")):
        shutil.copy(source, tmp_path / name)
    arguments = [str(tmp_path), "--reports-only", "--lib-dir", str(ROOT / "lib"), "--sdc", str(SDC)]
    assert path_check.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1:4] for line in lines[:2]] == [["ss", "8", "cell"], ["ff", "8", "cell"]]
    assert lines[-1] == "path_check: pass"

    changed(tmp_path, SS, STAGE_OUT, STAGE_OUT.replace("0.7020", "0.6500"), "path_ss_setup.rpt")
    assert path_check.main(arguments) == 1
    assert "u_crc_next_1/Y (XOR2_X1): slew 0.6500 against 0.7207 from the table (lower bound)" \
        in capsys.readouterr().err

    (tmp_path / "path_ff_hold.rpt").unlink()
    shutil.copy(SS, tmp_path / "path_ss_setup.rpt")
    assert path_check.main(arguments) == 1
    assert "cannot read the report" in capsys.readouterr().err


def test_sta_needs_the_routed_parasitics(tmp_path):
    (tmp_path / "6_final.v").write_text("module olhv_block; endmodule\n")
    with pytest.raises(PathError, match="6_final.spef is missing"):
        path_check.run_sta(tmp_path, "ss", ROOT / "lib", SDC)


def test_routed_block_stages_match_the_liberty(tmp_path):
    # make check routes the block before the tests run
    block = ROOT / "build" / "block"
    assert (block / "6_final.spef").is_file(), f"{block / '6_final.spef'} is missing; run make block"
    copy = tmp_path / "block"
    copy.mkdir()
    for name in ("6_final.v", "6_final.spef"):
        shutil.copy(block / name, copy)
    assert path_check.main([str(copy), "--lib-dir", str(ROOT / "lib"), "--sdc", str(SDC)]) == 0
    for name in ("path_ss_setup", "path_ff_hold"):
        assert all((copy / f"{name}.{suffix}").is_file() for suffix in ("rpt", "tcl", "log"))

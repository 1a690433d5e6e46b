import itertools
import re
import subprocess

import pytest

from olhvsynth.characterise.logic import parse
from olhvsynth.characterise.setup import load
from olhvsynth.views import verilog
from olhvsynth.views.liberty_read import LibertyError, numbers, read

from conftest import CASES

LIBERTY = CASES / "liberty"
CUT = LIBERTY / "olhv_tt_cut.lib"
PATH = re.compile(r"    (?:if \((?P<condition>[^)]*)\) )?\((?P<related>\w+) => (?P<output>\w+)\) "
                  r"= \((?P<rise>-?\d+), (?P<fall>-?\d+)\);")
# slew and load indices apart, so that a swapped index reads another entry
ASYMMETRIC = (1, 3)


@pytest.fixture(scope="module")
def point():
    return load().verilog_point


def only(group, kind):
    found = group.children(kind)
    assert len(found) == 1
    return found[0]


def table_paths(cell, point):
    """(kind, condition, related, output, rise, fall) of every timing group that becomes a path,
    straight from the tables: the default group only where an input has no conditional one."""
    found = []
    for pin in cell.children("pin"):
        timings = pin.children("timing")
        conditional = {timing.value("related_pin") for timing in timings if timing.value("when")}
        for timing in timings:
            related, condition = timing.value("related_pin"), timing.value("sdf_cond")
            if not condition and related in conditional:
                continue
            rise, fall = (numbers(only(timing, name))[point[0]][point[1]] for name in ("cell_rise", "cell_fall"))
            found.append(("if" if condition else "plain", condition, related, pin.name, rise, fall))
    return found


def model_paths(text):
    body = text.split("  specify\n")[1].split("  endspecify\n")[0] if "specify" in text else ""
    found = []
    for line in body.splitlines():
        match = PATH.fullmatch(line)
        assert match, line
        kind = "if" if match["condition"] else "plain"
        found.append((kind, match["condition"], match["related"], match["output"], match["rise"], match["fall"]))
    return found


def bench(tmp_path, name, cell, text, body):
    """Compile the model with a testbench around it and return what the simulation prints."""
    pins = cell.children("pin")
    inputs = [pin.name for pin in pins if pin.value("direction") == "input"]
    outputs = [pin.name for pin in pins if pin.value("direction") == "output"]
    lines = ["`timescale 1ps / 1ps", "module bench;", f"  reg {', '.join(inputs)};", f"  wire {', '.join(outputs)};",
             "  integer state;", "  realtime start;",
             f"  {cell.name} dut ({', '.join(f'.{pin}({pin})' for pin in inputs + outputs)});",
             "  initial begin"] + [f"    {line}" for line in body] + ["  end", "endmodule", ""]
    (tmp_path / f"{name}.v").write_text(text)
    (tmp_path / f"{name}_bench.v").write_text("\n".join(lines))
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / f"{name}.vvp"),
                    str(tmp_path / f"{name}.v"), str(tmp_path / f"{name}_bench.v")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / f"{name}.vvp")], check=True, capture_output=True, text=True)
    return run.stdout.splitlines()


@pytest.mark.parametrize("at", ["settings", ASYMMETRIC, (4, 0)])
def test_delays_are_the_entries_at_the_point(at, point):
    at = point if at == "settings" else at
    library = read(CUT)
    texts = verilog.models(CUT, at)
    assert list(texts) == ["INV_X1", "MAJ3_X1", "TAP"]

    counted = 0
    for cell in library.children("cell"):
        expected = table_paths(cell, at)
        found = model_paths(texts[cell.name])
        assert [path[:4] for path in found] == [path[:4] for path in expected]
        for (*_, rise, fall), (*_, rise_text, fall_text) in zip(expected, found):
            assert (int(rise_text), int(fall_text)) == (round(rise * 1000), round(fall * 1000))
            assert abs(int(rise_text) - rise * 1000) <= 0.5 and abs(int(fall_text) - fall * 1000) <= 0.5
        counted += len(found)
    assert counted == 1 + 6


def test_a_swap_would_be_caught(point):
    # At the asymmetric point every path's entry differs from the transposed entry and from the
    # other edge, so the comparison above fails for a swapped index or swapped rise and fall.
    for cell in read(CUT).children("cell"):
        straight = table_paths(cell, ASYMMETRIC)
        transposed = table_paths(cell, ASYMMETRIC[::-1])
        for (*_, rise, fall), (*_, rise_across, fall_across) in zip(straight, transposed):
            assert round(rise * 1000) != round(rise_across * 1000) and round(fall * 1000) != round(fall_across * 1000)
            assert round(rise * 1000) != round(fall * 1000)

    usual, other = verilog.models(CUT, point), verilog.models(CUT, ASYMMETRIC)
    for name in ("INV_X1", "MAJ3_X1"):
        assert [path[4:] for path in model_paths(usual[name])] != [path[4:] for path in model_paths(other[name])]


def test_conditional_paths_carry_their_sdf_cond(point):
    text = verilog.models(CUT, point)["MAJ3_X1"]
    paths = model_paths(text)
    assert [(kind, condition, related) for kind, condition, related, *_ in paths] == [
        ("if", "B == 1'b0 && C == 1'b1", "A"), ("if", "B == 1'b1 && C == 1'b0", "A"),
        ("if", "A == 1'b0 && C == 1'b1", "B"), ("if", "A == 1'b1 && C == 1'b0", "B"),
        ("if", "A == 1'b0 && B == 1'b1", "C"), ("if", "A == 1'b1 && B == 1'b0", "C")]
    assert "    if (B == 1'b1 && C == 1'b0) (A => Y) = (" in text

    # one input, so no conditions
    assert model_paths(verilog.models(CUT, point)["INV_X1"]) == [
        ("plain", None, "A", "Y", "189", "215")]


def test_ports_and_function(point):
    text = verilog.models(CUT, point)["MAJ3_X1"]
    assert "module MAJ3_X1 (A, B, C, Y);\n  input A;\n  input B;\n  input C;\n  output Y;\n" in text
    assert "\n  assign Y = ((A & B) | (A & C)) | (B & C);\n" in text
    assert "VDD" not in text and "VSS" not in text
    assert "  assign Y = ~A;" in verilog.models(CUT, point)["INV_X1"]


def test_tap_is_an_empty_module(point):
    assert verilog.models(CUT, point)["TAP"] == (
        f"// Generated by olhvsynth.views.verilog from {CUT}; do not edit.\n"
        "`timescale 1ps / 1ps\n\n`celldefine\nmodule TAP ();\nendmodule\n`endcelldefine\n")


def test_first_line(point):
    for name, text in verilog.models(CUT, point).items():
        lines = text.splitlines()
        assert lines[0] == f"// Generated by olhvsynth.views.verilog from {CUT}; do not edit."
        assert lines[1:4] == ["`timescale 1ps / 1ps", "", "`celldefine"]
        assert lines[4].startswith(f"module {name} (")
        assert lines[-2:] == ["endmodule", "`endcelldefine"]


def test_main_writes_every_cell_the_same_each_run(tmp_path, capsys):
    for run in ("first", "second"):
        assert verilog.main([str(CUT), "--out", str(tmp_path / run)]) == 0
    written = sorted(path.name for path in (tmp_path / "first").iterdir())
    assert written == ["INV_X1.v", "MAJ3_X1.v", "TAP.v"]
    for name in written:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()
    assert f"wrote {tmp_path / 'first' / 'MAJ3_X1.v'}" in capsys.readouterr().out


def test_main_reports_a_broken_file(tmp_path, capsys):
    broken = LIBERTY / "unterminated_string.lib"
    assert verilog.main([str(broken), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err == f"verilog: {broken}:18: a string that is never closed\n"
    assert list(tmp_path.iterdir()) == []


def test_sound_base_case():
    assert model_paths(verilog.models(LIBERTY / "buf.lib", (1, 0))["BUF_X1"]) == [
        ("plain", None, "A", "Y", "210", "230")]


@pytest.mark.parametrize("name, point, line, message", [
    ("missing_table.lib", (1, 0), 19, "timing group of A to Y has no cell_fall table"),
    ("short_row.lib", (1, 0), 26, r"row 2 of values in cell_rise \(olhv_2x2\) has a length of 1, row 1 of 2"),
    ("not_a_number.lib", (1, 0), 31, r"'fast' in values of cell_fall \(olhv_2x2\) is not a number"),
    ("function_not_input.lib", (1, 0), 18, "function \"A & Z\" of Y names Z, which is not an input of BUF_X1"),
    ("layout.lib", (0, 0), 13, "function \"A & B\" of Y names B, which is not an input of AND2_X1"),
    ("condition_not_input.lib", (1, 0), 24, "sdf_cond \"Y == 1'b1\" names Y, which is not an input of the cell"),
    ("buf.lib", (2, 0), 23, r"the Verilog point \(2, 0\) lies outside the 2 x 2 cell_rise table of A to Y"),
    ("unclosed_group.lib", (1, 0), 2, "group library"),
])
def test_bad_liberty_fails(name, point, line, message):
    with pytest.raises(LibertyError, match=message) as caught:
        verilog.models(LIBERTY / name, point)
    assert caught.value.line == line


@pytest.mark.parametrize("flags", [["-gspecify"], []])
def test_models_compile_in_icarus(tmp_path, flags, point):
    verilog.main([str(CUT), "--out", str(tmp_path)])
    for path in sorted(tmp_path.glob("*.v")):
        run = subprocess.run(["iverilog", "-g2012", *flags, "-o", "/dev/null", str(path)], capture_output=True,
                             text=True)
        assert (run.returncode, run.stdout, run.stderr) == (0, "", "")


@pytest.mark.parametrize("flags", ["", "-specify "])
def test_yosys_reads_the_models(tmp_path, flags, point):
    verilog.main([str(CUT), "--out", str(tmp_path)])
    for path in sorted(tmp_path.glob("*.v")):
        run = subprocess.run(["yosys", "-p", f"read_verilog {flags}{path}; hierarchy -top {path.stem}"],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert "Warning" not in run.stdout, run.stdout


def test_simulated_function_is_the_liberty_function(tmp_path, point):
    library = read(CUT)
    texts = verilog.models(CUT, point)
    for cell in library.children("cell"):
        pins = cell.children("pin")
        if not pins:
            continue
        inputs = [pin.name for pin in pins if pin.value("direction") == "input"]
        outputs = [pin for pin in pins if pin.value("direction") == "output"]
        body = [f"for (state = 0; state < {2 ** len(inputs)}; state = state + 1) begin",
                f"  {{{', '.join(inputs)}}} = state;",
                f"  #20000 $display(\"%b{' %b' * len(outputs)}\", state[{len(inputs) - 1}:0], "
                f"{', '.join(pin.name for pin in outputs)});",
                "end"]
        printed = bench(tmp_path, cell.name, cell, texts[cell.name], body)

        expected = []
        for values in itertools.product("01", repeat=len(inputs)):
            state = {name: int(value) for name, value in zip(inputs, values)}
            results = [str(parse(pin.value("function")).value(state)) for pin in outputs]
            expected.append(" ".join(["".join(values)] + results))
        assert printed == expected


def test_simulated_delays_follow_the_conditions(tmp_path, point):
    # Under each sdf_cond the related input is toggled both ways, and the time to the output's edge
    # is the rise or fall delay of that if path.
    library = read(CUT)
    cell = [cell for cell in library.children("cell") if cell.name == "MAJ3_X1"][0]
    text = verilog.models(CUT, point)["MAJ3_X1"]
    body, expected = [], []
    for kind, condition, related, output, rise, fall in model_paths(text):
        if kind != "if":
            continue
        sides = re.findall(r"(\w+) == 1'b([01])", condition)
        body += [f"{name} = 1'b{value};" for name, value in sides] + [f"{related} = 1'b0;", "#20000;"]
        for edge in ("1", "0"):
            body += [f"start = $realtime; {related} = 1'b{edge};", f"@({output}) $display(\"%0.0f %b\", "
                     f"$realtime - start, {output});", "#20000;"]
        # majority: the output follows the toggled input, so a rising input gives the rise delay
        expected += [f"{rise} 1", f"{fall} 0"]
    assert bench(tmp_path, "MAJ3_X1", cell, text, body) == expected

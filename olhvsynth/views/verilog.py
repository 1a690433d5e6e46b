"""Verilog models of the cells of a Liberty file, with specify delays from its tables."""

import argparse
import re
import sys
from pathlib import Path

from ..characterise.logic import LogicError, parse
from ..characterise.setup import SETTINGS, SetupError, load
from .liberty_read import LibertyError, numbers, read

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# what an sdf_cond may hold: pin names, 1'b0 and 1'b1, and the logical operators
CONDITION = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_][A-Za-z0-9_]*)|(===|!==|==|!=|&&|\|\||[!~()]))")
TIME_UNITS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0}
SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"


def verilog_name(group, name):
    if not NAME.fullmatch(name):
        group.fail(f"'{name}' is not a Verilog name")
    return name


def check_condition(timing, text, inputs):
    line = timing.attributes["sdf_cond"].line
    if not text.strip():
        timing.fail("an empty sdf_cond", line)
    position = 0
    while position < len(text.rstrip()):
        found = CONDITION.match(text, position)
        if not found:
            timing.fail(f"sdf_cond \"{text}\" is not a condition on the inputs", line)
        if found.group(2) and found.group(2) not in inputs:
            timing.fail(f"sdf_cond \"{text}\" names {found.group(2)}, which is not an input of the cell", line)
        position = found.end()


def templates(library):
    found = {}
    for template in library.children("lu_table_template"):
        variables = (template.value("variable_1"), template.value("variable_2"))
        if variables not in ((SLEW, LOAD), (LOAD, SLEW)):
            template.fail(f"template {template.name} is not indexed by {SLEW} and {LOAD}")
        found[template.name] = template
    return found


def entry(timing, kind, templates, point, label):
    """The value of a timing table at (slew index, load index), whichever way its template runs."""
    tables = timing.children(kind)
    if not tables:
        timing.fail(f"timing group of {label} has no {kind} table")
    if len(tables) > 1:
        timing.fail(f"timing group of {label} has two {kind} tables", tables[1].line)
    table = tables[0]
    template = templates.get(table.name)
    if template is None:
        table.fail(f"{kind} of {label} uses template '{table.name}', which the library does not define")

    # axes from the table's own index, else from the template
    sizes = []
    for axis in ("index_1", "index_2"):
        owner = table if any(attribute.name == axis for attribute in table.complex) else template
        sizes.append(len(numbers(owner, axis)[0]))
    rows = numbers(table)
    if (len(rows), len(rows[0])) != tuple(sizes):
        table.fail(f"{kind} of {label} has {len(rows)} x {len(rows[0])} values, "
                   f"where its index is {sizes[0]} x {sizes[1]}")

    row, column = point if template.value("variable_1") == SLEW else reversed(point)
    if not (0 <= row < len(rows) and 0 <= column < len(rows[0])):
        table.fail(f"the Verilog point {tuple(point)} lies outside the {len(rows)} x {len(rows[0])} {kind} table "
                   f"of {label}")
    return rows[row][column]


def paths(cell, pin, inputs, templates, point, scale):
    found, seen = [], set()
    for timing in pin.children("timing"):
        related = timing.value("related_pin")
        if related is None:
            timing.fail(f"timing group of {pin.name} has no related_pin")
        if related not in inputs:
            timing.fail(f"timing group of {pin.name} relates to '{related}', which is not an input of {cell.name}")
        kind = timing.value("timing_type", "combinational")
        if kind != "combinational":
            timing.fail(f"timing_type {kind} of {related} to {pin.name}, where a combinational arc is expected")

        when, condition = timing.value("when"), timing.value("sdf_cond")
        if when is not None and condition is None:
            timing.fail(f"timing group of {related} to {pin.name} has a when but no sdf_cond")
        if condition is not None and when is None:
            timing.fail(f"timing group of {related} to {pin.name} has an sdf_cond but no when")
        if condition is not None:
            check_condition(timing, condition, inputs)
        key = (related, condition)
        if key in seen:
            timing.fail(f"a second timing group of {related} to {pin.name}"
                        + (f" under {condition}" if condition else " without a when"))
        seen.add(key)

        label = f"{related} to {pin.name}"
        rise = entry(timing, "cell_rise", templates, point, label) * scale
        fall = entry(timing, "cell_fall", templates, point, label) * scale
        found.append((related, condition, rise, fall))

    # The conditional paths cover every state in which the input switches the output, so the
    # default arc of such an input needs no path, and Yosys's read_verilog -specify refuses ifnone.
    conditional = {related for related, condition, _, _ in found if condition is not None}
    lines = []
    for related, condition, rise, fall in found:
        delays = f"({related} => {pin.name}) = ({round(rise * 1000)}, {round(fall * 1000)});"
        if condition is not None:
            lines.append(f"    if ({condition}) {delays}")
        elif related not in conditional:
            lines.append(f"    {delays}")
    return lines


def model(cell, templates, point, scale, source):
    if len(cell.names) != 1:
        cell.fail("a cell group must name one cell")
    name = verilog_name(cell, cell.name)

    # signal pins in Liberty order
    inputs, outputs = [], []
    for pin in cell.children("pin"):
        if len(pin.names) != 1:
            pin.fail(f"a pin group of {name} must name one pin")
        verilog_name(pin, pin.name)
        direction = pin.value("direction")
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        else:
            pin.fail(f"pin {pin.name} of {name} has direction {direction}, where input or output is expected")
    ports = [pin.name for pin in cell.children("pin")]
    if len(set(ports)) != len(ports):
        cell.fail(f"cell {name} names a pin twice")
    input_names = {pin.name for pin in inputs}

    lines = [f"// Generated by olhvsynth.views.verilog from {source}; do not edit.",
             "`timescale 1ps / 1ps", "", "`celldefine", f"module {name} ({', '.join(ports)});"]
    if not ports:
        return "\n".join(lines + ["endmodule", "`endcelldefine", ""])
    lines += [f"  {pin.value('direction')} {pin.name};" for pin in cell.children("pin")]

    # functions
    lines.append("")
    for pin in outputs:
        text = pin.value("function")
        if text is None:
            pin.fail(f"output {pin.name} of {name} has no function")
        line = pin.attributes["function"].line
        try:
            function = parse(text)
        except LogicError as error:
            pin.fail(f"function of {pin.name}: {error}", line)
        for used in function.inputs():
            if used not in input_names:
                pin.fail(f"function \"{text}\" of {pin.name} names {used}, which is not an input of {name}", line)
        lines.append(f"  assign {pin.name} = {function.verilog()};")

    # path delays
    delays = []
    for pin in outputs:
        delays += paths(cell, pin, input_names, templates, point, scale)
    if delays:
        lines += ["", "  specify"] + delays + ["  endspecify"]
    return "\n".join(lines + ["endmodule", "`endcelldefine", ""])


def models(path, point):
    """Every cell's model text by cell name, in Liberty order."""
    library = read(path)
    unit = library.value("time_unit", "1ns")
    if unit not in TIME_UNITS:
        library.fail(f"time_unit {unit} is none of {', '.join(TIME_UNITS)}", library.attributes["time_unit"].line)
    tables = templates(library)
    found = {}
    for cell in library.children("cell"):
        if cell.name in found:
            cell.fail(f"cell {cell.name} is defined twice")
        found[cell.name] = model(cell, tables, point, TIME_UNITS[unit], str(path))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olhvsynth.views.verilog",
                                     description="Verilog models of the cells of a Liberty file.")
    parser.add_argument("liberty", help="build/lib/olhv_tt_3p3V_25C.lib")
    parser.add_argument("--out", required=True, help="folder for NAME.v")
    parser.add_argument("--settings", default=str(SETTINGS), help="characterisation settings, for verilog_point")
    arguments = parser.parse_args(argv)

    try:
        point = load(arguments.settings).verilog_point
        found = models(arguments.liberty, point)
    except (LibertyError, SetupError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in found.items():
        path = folder / f"{name}.v"
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

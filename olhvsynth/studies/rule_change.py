"""The library against a changed rule table: cell widths with Act_b grown, and the block's TAPs with LU_a shortened."""

import argparse
import concurrent.futures
import dataclasses
import json
import sys
from pathlib import Path

from .. import kit
from ..block import taps
from ..block.tap_pitch import PitchError, lef_width
from ..layout.geometry import LayoutError
from ..layout.place import joins, margin
from ..netlist import NetlistError
from ..rules import RuleError, Rules
from ..synth import synthesise
from ..template import TemplateError, load

ROOT = Path(__file__).resolve().parents[2]

# the run in make check: a minimum grown and a maximum shortened, each by a quarter
GROWN = ("Act_b", 1.25)
SHORTENED = ("LU_a", 0.75)


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Width:
    cell: str
    kind: str
    nm: int             # placement width before rounding to sites
    sites: int
    height: int
    break_gaps: int     # gaps between neighbouring columns that hold a break in either row


def changed_table(key, factor, folder):
    """A copy of the kit's rule table with one value scaled, and the scaled value."""
    table = json.loads(kit.rule_table().read_text())
    if key not in table["drc_rules"]:
        raise StudyError(f"rule {key} is not in the kit's table")
    value = round(table["drc_rules"][key] * factor, 6)
    table["drc_rules"][key] = value
    path = Path(folder) / f"{key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path, value


def width(netlist, table, folder=None):
    """A cell's Width, built with the rule table (None for the kit's), and its GDS and LEF in folder if given."""
    try:
        template = load(Rules(table) if table else Rules())
        built = synthesise(netlist, template)
    except (RuleError, TemplateError, NetlistError, LayoutError, ValueError) as error:
        raise StudyError(f"{netlist} with {table or 'the kit table'}: {error}") from None
    if folder:
        for kind in ("gds", "lef"):
            (Path(folder) / kind).mkdir(parents=True, exist_ok=True)
        built.write(Path(folder) / "gds", Path(folder) / "lef")
    columns = built.placement.columns
    gaps = sum(1 for previous, column in zip(columns, columns[1:]) if joins(previous, column))
    return Width(built.cell.name, built.cell.settings.get("kind", "logic"), built.placement.width, template.sites(built.width), template.height, gaps)


def widths(netlists, table, jobs, folder=None):
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(width, netlists, [table] * len(netlists), [folder] * len(netlists)))


def expected(before, key, old_rules, new_rules, template):
    """The hand calculation: in a logic cell each gap with a break and each of the two side margins grows
    with Act_b. A fill cell has no diffusion, and the TAP's ties keep NW_e1 from its edges, so neither moves."""
    if key != "Act_b":
        raise StudyError(f"no hand calculation for {key}")
    if before.kind != "logic":
        return before.nm, before.sites, before.height
    grown = new_rules["Act_b"] - old_rules["Act_b"]
    margins = margin(new_rules) - margin(old_rules)
    nm = before.nm + before.break_gaps * grown + 2 * margins
    return nm, template.sites(nm), before.height


def compare(before, after, key, old_rules, new_rules, template):
    """One line per cell and the faults: a width or height that differs from the hand calculation."""
    lines, faults = [], []
    for old, new in zip(before, after):
        if old.cell != new.cell:
            raise StudyError(f"cells out of step: {old.cell} and {new.cell}")
        nm, sites, height = expected(old, key, old_rules, new_rules, template)
        lines.append(f"{old.cell:<10} {old.break_gaps:>2} breaks  width {old.nm / 1000:.3f} -> {new.nm / 1000:.3f} um "
                     f"(hand {nm / 1000:.3f}), {old.sites} -> {new.sites} sites (hand {sites}), "
                     f"height {old.height / 1000:.2f} -> {new.height / 1000:.2f} um (hand {height / 1000:.2f})")
        if (new.nm, new.sites, new.height) != (nm, sites, height):
            faults.append(f"{old.cell}: built {new.nm} nm, {new.sites} sites, {new.height} nm high; "
                          f"hand calculation {nm} nm, {sites} sites, {height} nm high")
    return lines, faults


def least_taps(row_width, tap_width, pitch):
    """The fewest TAPs of a row: one at each end and none further apart than the pitch, start to start."""
    if row_width < tap_width:
        raise StudyError(f"a row of {row_width} nm holds no TAP of {tap_width} nm")
    span = row_width - tap_width
    return 1 + -(-span // pitch) if span else 1


def tap_rows(def_path, tap="TAP"):
    """(row name, width in nm, TAPs) of every row of a routed block."""
    units, rows, placed = taps.read_def(def_path)
    found = []
    for row in rows:
        count = sum(1 for _, master, x, y in placed if master == tap and y == row.y and row.x <= x < row.x + row.length)
        found.append((row.name, round(row.length * 1000 / units), count))
    return found


def compare_taps(kit_def, short_def, tap_width, kit_pitch, short_pitch):
    lines, faults = [], []
    kit_rows, short_rows = tap_rows(kit_def), tap_rows(short_def)
    if [row[:2] for row in kit_rows] != [row[:2] for row in short_rows]:
        raise StudyError("the two blocks' rows differ, so they do not hold the same logic")
    for (name, row_width, before), (_, _, after) in zip(kit_rows, short_rows):
        least = least_taps(row_width, tap_width, short_pitch)
        lines.append(f"{name:<8} {row_width / 1000:.2f} um  TAPs {before} -> {after} (at least {least} "
                     f"at {short_pitch / 1000:.2f} um, {least_taps(row_width, tap_width, kit_pitch)} at {kit_pitch / 1000:.2f} um)")
        if after < least:
            faults.append(f"{name}: {after} TAPs where the pitch needs at least {least}")
    total_before, total_after = sum(row[2] for row in kit_rows), sum(row[2] for row in short_rows)
    lines.append(f"all rows: TAPs {total_before} -> {total_after}")
    if total_after <= total_before:
        faults.append(f"the shorter pitch took {total_after} TAPs, not more than {total_before}")
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olhvsynth.studies.rule_change",
                                     description="The library and the block against a rule table with one value changed.")
    commands = parser.add_subparsers(dest="command", required=True)
    grown = commands.add_parser("widths", help="cell widths with Act_b grown by a quarter, against the hand calculation")
    grown.add_argument("netlists", nargs="+")
    grown.add_argument("--folder", default="build/rule_change")
    grown.add_argument("--jobs", type=int, default=1)
    table = commands.add_parser("table", help="write the copy with LU_a shortened by a quarter and print its path")
    table.add_argument("--folder", default="build/rule_change")
    rows = commands.add_parser("taps", help="TAPs of the block's rows with LU_a shortened, against the least count")
    rows.add_argument("kit_def")
    rows.add_argument("short_def")
    rows.add_argument("--tap-lef", default="lef/TAP.lef")
    rows.add_argument("--folder", default="build/rule_change")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "table":
            path, value = changed_table(*SHORTENED, arguments.folder)
            print(path)
            return 0
        if arguments.command == "widths":
            key, factor = GROWN
            path, value = changed_table(key, factor, arguments.folder)
            old_rules, new_rules = Rules(), Rules(path)
            print(f"rule_change: {key} {old_rules[key] / 1000:g} -> {value:g} um ({new_rules[key]} nm on the grid)")
            before = widths(arguments.netlists, None, arguments.jobs)
            after = widths(arguments.netlists, path, arguments.jobs, Path(arguments.folder) / key)
            lines, faults = compare(before, after, key, old_rules, new_rules, load(new_rules))
        else:
            key, factor = SHORTENED
            path, value = changed_table(key, factor, arguments.folder)
            tap_width = lef_width(arguments.tap_lef)
            kit_pitch, short_pitch = load(Rules()).tap_pitch(tap_width), load(Rules(path)).tap_pitch(tap_width)
            print(f"rule_change: {key} {Rules()[key] / 1000:g} -> {value:g} um, TAP pitch "
                  f"{kit_pitch / 1000:.2f} -> {short_pitch / 1000:.2f} um")
            lines, faults = compare_taps(arguments.kit_def, arguments.short_def, tap_width, kit_pitch, short_pitch)
    except (StudyError, RuleError, TemplateError, taps.TapError, PitchError, OSError) as error:
        print(f"rule_change: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(f"rule_change: {line}")
    for fault in faults:
        print(f"rule_change: {fault}", file=sys.stderr)
    print(f"rule_change: {'FAIL' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

"""Every rule the synthesiser reads, grown and shrunk in a copy of the kit's table: the library and the layout
cases built with it, and the library run through the kit's decks on that copy."""

import argparse
import concurrent.futures
import json
import math
import sys
import time
from pathlib import Path

from .. import kit
from ..cli import changed_rules
from ..layout.geometry import LayoutError
from ..netlist import NetlistError
from ..rules import AREA, CENTRED, KINDS, RuleError, Rules
from ..synth import synthesise
from ..template import TemplateError, load
from ..views import lef
from . import rule_decks

# a third up and a quarter down, so that each change is at least a quarter of the kit's value
FACTORS = {"grown": 4 / 3, "shrunk": 3 / 4}


class SweepError(Exception):
    pass


def swept_value(key, kit_value, direction, grid):
    """The kit's value scaled by the direction's factor and taken outward onto the rule's own step: two grid
    steps for a width drawn about a grid point, one for any other length. An area is only scaled."""
    scaled = kit_value * FACTORS[direction]
    if KINDS[key] == AREA:
        return round(scaled, 6)
    step = grid * (2 if key in CENTRED else 1)
    steps = scaled / step
    steps = math.ceil(round(steps, 6)) if direction == "grown" else math.floor(round(steps, 6))
    return round(steps * step, 6)


def keys():
    return [key for key in KINDS if key != "grid"]


def write_table(key, value, folder):
    table = json.loads(kit.rule_table().read_text())
    if key not in table["drc_rules"]:
        raise SweepError(f"rule {key} is not in the kit's table")
    table["drc_rules"][key] = value
    path = Path(folder) / "rules.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path


def build(netlists, table, folder):
    """Build each netlist on its own with the table, so that one stop leaves the others built.
    (every one built, the stops as the synthesiser words them, {cell: sites}, seconds)."""
    folder = Path(folder)
    for kind in ("gds", "lef"):
        (folder / kind).mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    stops, sites, log = [], {}, []
    try:
        rules = Rules(table)
        template = load(rules)
    except (RuleError, TemplateError, ValueError) as error:
        stops.append(f"olhvsynth: {error}")
        (folder / "build.log").write_text(stops[0] + "\n")
        return False, stops, sites, time.monotonic() - start
    (folder / "lef" / f"{template.site}.lef").write_text(lef.site(template))
    for netlist in netlists:
        try:
            built = synthesise(netlist, template)
        except LayoutError as error:
            stops.append(f"olhvsynth: {error}{changed_rules(rules, template)}")
            continue
        except (RuleError, TemplateError, NetlistError, ValueError) as error:
            stops.append(f"olhvsynth: {error}")
            continue
        built.write(folder / "gds", folder / "lef")
        sites[built.cell.name] = built.width // template.site_width
        log.append(f"{built.cell.name} {sites[built.cell.name]}")
    (folder / "build.log").write_text("\n".join(log + stops) + "\n")
    return not stops, stops, sites, time.monotonic() - start


def sweep_one(key, direction, folder, cells, cases):
    grid = json.loads(kit.rule_table().read_text())["drc_rules"]["grid"]
    kit_value = json.loads(kit.rule_table().read_text())["drc_rules"][key]
    value = swept_value(key, kit_value, direction, grid)
    folder = Path(folder) / f"{key}_{direction}"
    table = write_table(key, value, folder)
    result = {"key": key, "direction": direction, "kit": kit_value, "value": value}

    built, stops, sites, seconds = build(cells, table, folder / "cells")
    result["cells"] = {"built": built, "stops": stops, "sites": sites, "seconds": round(seconds, 1)}
    built_cases, stops, _, seconds = build(cases, table, folder / "cases")
    result["cases"] = {"built": built_cases, "stops": stops, "seconds": round(seconds, 1)}

    # every cell that was built goes through the decks, between two TAPs of its own library
    names = sorted(name for name in (Path(netlist).stem for netlist in cells) if name in sites)
    if "TAP" in names:
        start = time.monotonic()
        outcomes = rule_decks.library_row(folder / "cells" / "gds", names, table, key, folder / "decks")
        result["decks"] = {
            "runs": len(outcomes),
            "failed": [f"{outcome.deck} {outcome.cell}: {outcome.problem}" + (
                f" ({', '.join(f'{rule} {count}' for rule, count in outcome.run.violations.items())})"
                if outcome.run and outcome.run.violations else "") for outcome in outcomes if not outcome.passed],
            "seconds": round(time.monotonic() - start, 1),
        }
    return result


def verdict(result):
    """One word for a run: clean, stopped or dirty."""
    if not result["cells"]["built"] or not result["cases"]["built"]:
        return "stopped"
    if result.get("decks") is None or result["decks"]["failed"]:
        return "dirty"
    return "clean"


GENERATED = "<!-- Generated by python -m olhvsynth.studies.rule_sweep (make rule-sweep) from {source}; do not edit. -->"


def kit_sites(log):
    """{cell: sites} of the kit-table build, from the synthesiser's printed table in its log."""
    sites = {}
    for line in Path(log).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[1].isdigit():
            sites[fields[0]] = int(fields[1])
    if not sites:
        raise SweepError(f"{log}: no cell widths")
    return sites


def report(folder):
    """sweep.md of a finished sweep, from its results and its kit-table build."""
    folder = Path(folder)
    try:
        results = json.loads((folder / "results.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"{folder / 'results.json'}: cannot read the results ({error})") from None
    lines = [GENERATED.format(source=folder / "results.json"), ""] + table_lines(results, kit_sites(folder / "kit" / "build.log"))
    (folder / "sweep.md").write_text("\n".join(lines) + "\n")
    return results


def table_lines(results, kit_sites):
    lines = ["| Key | Change | Value | Cells | Cases | Decks | Widths that moved |", "|---|---|---|---|---|---|---|"]
    for result in results:
        cells, cases = result["cells"], result["cases"]
        decks = result.get("decks")
        moved = ", ".join(f"{cell} {kit_sites[cell]} -> {sites}" for cell, sites in sorted(cells["sites"].items())
                          if cell in kit_sites and sites != kit_sites[cell])
        deck_text = "not run" if decks is None else ("clean" if not decks["failed"] else "; ".join(decks["failed"]))
        lines.append(f"| {result['key']} | {result['direction']} | {result['kit']:g} -> {result['value']:g} | "
                     f"{'built' if cells['built'] else '; '.join(cells['stops'])} | "
                     f"{'built' if cases['built'] else '; '.join(cases['stops'])} | {deck_text} | {moved or '-'} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olhvsynth.studies.rule_sweep",
                                     description="Every rule the synthesiser reads, grown and shrunk.")
    parser.add_argument("--cells", nargs="+")
    parser.add_argument("--cases", nargs="+")
    parser.add_argument("--report", action="store_true", help="only write sweep.md from the folder's results")
    parser.add_argument("--folder", default="build/rule_sweep")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--keys", nargs="+", help="only these keys (default: every key of the rule reader)")
    arguments = parser.parse_args(argv)
    if arguments.report:
        try:
            report(arguments.folder)
        except SweepError as error:
            print(f"rule_sweep: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.cells or not arguments.cases:
        parser.error("--cells and --cases are needed for a sweep")

    chosen = arguments.keys or keys()
    unknown = sorted(set(chosen) - set(keys()))
    if unknown:
        print(f"rule_sweep: {', '.join(unknown)} is not a key that the synthesiser reads", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    kit_build = build(arguments.cells, kit.rule_table(), folder / "kit")
    if not kit_build[0]:
        print(f"rule_sweep: the library does not build with the kit's table: {'; '.join(kit_build[1])}", file=sys.stderr)
        return 1
    runs = [(key, direction) for key in chosen for direction in FACTORS]
    # gdsfactory keeps every cell name of a process, so each run gets a process of its own
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs, max_tasks_per_child=1) as pool:
        futures = [pool.submit(sweep_one, key, direction, folder, arguments.cells, arguments.cases)
                   for key, direction in runs]
        results = []
        for future, (key, direction) in zip(futures, runs):
            result = future.result()
            results.append(result)
            print(f"rule_sweep: {key} {direction} {result['value']:g}: {verdict(result)}", flush=True)

    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    report(folder)
    counts = {word: sum(1 for result in results if verdict(result) == word) for word in ("clean", "stopped", "dirty")}
    print(f"rule_sweep: {len(results)} runs in {time.monotonic() - start:.0f} s: {counts['clean']} clean, "
          f"{counts['stopped']} stopped, {counts['dirty']} with deck violations; table in {folder / 'sweep.md'}")
    return 0 if counts["clean"] == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())

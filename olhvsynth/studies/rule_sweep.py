"""Every rule the synthesiser reads, grown and shrunk in a copy of the kit's table: the library and the layout
cases built with it, and the library run through the kit's decks on that copy."""

import argparse
import concurrent.futures
import json
import math
import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from ..rules import AREA, CENTRED, KINDS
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
    (every one built, the stops as "CELL: message", {cell: sites}, seconds)."""
    folder = Path(folder)
    for kind in ("gds", "lef"):
        (folder / kind).mkdir(parents=True, exist_ok=True)
    stops, sites, log = [], {}, []
    start = time.monotonic()
    for netlist in netlists:
        command = [sys.executable, "-m", "olhvsynth", str(netlist), "--gds", str(folder / "gds"),
                   "--lef", str(folder / "lef"), "--rules", str(table)]
        done = subprocess.run(command, capture_output=True, text=True)
        log.append(done.stdout + done.stderr)
        for line in done.stdout.splitlines()[1:]:
            fields = line.split()
            if len(fields) >= 2 and fields[1].isdigit():
                sites[fields[0]] = int(fields[1])
        if done.returncode != 0:
            lines = done.stderr.strip().splitlines()
            stops.append(lines[-1] if lines else f"{Path(netlist).stem}: exit {done.returncode} without a message")
    (folder / "build.log").write_text("".join(log))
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
        outcomes = rule_decks.library(folder / "cells" / "gds", names, table, key, folder / "decks")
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
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--cases", nargs="+", required=True)
    parser.add_argument("--folder", default="build/rule_sweep")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--keys", nargs="+", help="only these keys (default: every key of the rule reader)")
    arguments = parser.parse_args(argv)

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
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(sweep_one, key, direction, folder, arguments.cells, arguments.cases)
                   for key, direction in runs]
        results = []
        for future, (key, direction) in zip(futures, runs):
            result = future.result()
            results.append(result)
            print(f"rule_sweep: {key} {direction} {result['value']:g}: {verdict(result)}", flush=True)

    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    lines = table_lines(results, kit_build[2])
    (folder / "sweep.md").write_text("\n".join(lines) + "\n")
    counts = {word: sum(1 for result in results if verdict(result) == word) for word in ("clean", "stopped", "dirty")}
    print(f"rule_sweep: {len(results)} runs in {time.monotonic() - start:.0f} s: {counts['clean']} clean, "
          f"{counts['stopped']} stopped, {counts['dirty']} with deck violations; table in {folder / 'sweep.md'}")
    return 0 if counts["clean"] == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())

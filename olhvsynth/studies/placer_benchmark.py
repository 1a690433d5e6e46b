"""Placer benchmark: search nodes and time of each fixed netlist, on one core, up to a count limit."""

import argparse
import dataclasses
import os
import sys
import time
from pathlib import Path

from ..layout.bound import bound
from ..layout.fold import fold_all
from ..layout.place import PlaceError, place
from ..layout.stages import column_count, split
from ..netlist import NetlistError, read
from ..rules import RuleError, Rules
from ..template import TemplateError, load

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "tests" / "cases" / "placer"
LIMIT = 1_000_000
HEADER = ["| Netlist | Columns | Fingers | Stages | Nodes examined | Result | Breaks | Sites | Bound (sites) "
          "| Time (s) |",
          "|---|---|---|---|---|---|---|---|---|---|"]


@dataclasses.dataclass(frozen=True)
class Result:
    cell: str
    columns: int
    fingers: int
    stages: int
    examined: int
    finished: bool
    breaks: int | None
    sites: int | None
    bound: int
    seconds: float


def pin_to_one_core():
    """The lowest CPU of those allowed, so that every run measures one core."""
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    return core


def prepare(paths, template):
    """Every netlist read and folded before any is placed, so a bad file stops the run at once."""
    prepared = []
    for path in paths:
        if Path(path).is_dir():
            raise NetlistError(f"{path}: a folder, not a netlist")
        cell = read(path, template.rules)
        fingers = fold_all(cell, template)
        if not fingers:
            raise NetlistError(f"{cell.name} ({path}): no devices to place")
        prepared.append((cell, fingers))
    return prepared


def measure(cell, fingers, template, limit=LIMIT):
    """A full placement, or the search nodes examined up to the limit where it stops there."""
    stages = split(fingers)
    columns = sum(column_count(stage) for stage in stages)
    least = bound(fingers, cell, template).sites
    start = time.perf_counter()
    try:
        placement = place(fingers, cell, template, limit=limit)
    except PlaceError as stopped:
        seconds = time.perf_counter() - start
        return Result(cell.name, columns, len(fingers), len(stages), stopped.examined, False, None, None, least,
                      seconds)
    seconds = time.perf_counter() - start
    return Result(cell.name, columns, len(fingers), len(stages), placement.examined, True, placement.breaks,
                  template.sites(placement.width), least, seconds)


def row(result):
    outcome = "finished" if result.finished else "stopped"
    breaks = "" if result.breaks is None else str(result.breaks)
    sites = "" if result.sites is None else str(result.sites)
    return (f"| {result.cell} | {result.columns} | {result.fingers} | {result.stages} | {result.examined:,} | "
            f"{outcome} | {breaks} | {sites} | {result.bound} | {result.seconds:.3f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="placer_benchmark", description="Time the placer on fixed netlists.")
    parser.add_argument("netlists", nargs="*",
                        help=f"CDL netlists (default: every one in {NETLISTS.relative_to(ROOT)})")
    parser.add_argument("--limit", type=int, default=LIMIT,
                        help=f"search nodes per netlist before it stops (default {LIMIT})")
    arguments = parser.parse_args(argv)
    if arguments.limit < 0:
        parser.error("--limit must not be negative")
    paths = arguments.netlists or sorted(NETLISTS.glob("*.cdl"))

    try:
        if not paths:
            raise NetlistError(f"{NETLISTS}: no netlists")
        template = load(Rules())
        prepared = prepare(paths, template)
    except (RuleError, TemplateError, NetlistError, ValueError) as error:
        print(f"placer_benchmark: {error}", file=sys.stderr)
        return 1

    core = pin_to_one_core()
    print(f"placer benchmark on CPU {core}, limit {arguments.limit:,} search nodes per netlist\n")
    print("\n".join(HEADER), flush=True)
    for cell, fingers in prepared:
        print(row(measure(cell, fingers, template, arguments.limit)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

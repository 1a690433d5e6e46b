"""Characterise a set of cells at every corner: plan the decks, run them and gather the tables."""

import dataclasses
import re
from pathlib import Path

from ..netlist import read
from ..rules import Rules
from . import deck, measure
from .arcs import arcs, states
from .logic import parse
from .simulate import Job, run_all
from .tables import arc_tables, pin_capacitance, slowest

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass
class CellTiming:
    name: str
    kind: str                 # "logic" or "tap"
    area: float               # um2, from the LEF
    ports: list               # with directions: [(name, "input" | "output" | "inout")]
    functions: dict           # output: Liberty expression
    arcs: list                # ArcTables: each pin's side states, then its default arc
    power: list               # ArcTables with energies, one for each side state
    capacitance: dict         # input: (rise, fall) in pF
    leakage: list             # (Liberty condition, W) for every input state

    @property
    def inputs(self):
        return [name for name, direction in self.ports if direction == "input"]


def extracted_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{cell}: no extracted netlist {path} ({error.strerror}); run signoff extract") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{path}: no subcircuit {cell}")


def lef_area(path, cell):
    try:
        found = SIZE.search(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{cell}: no LEF {path} ({error.strerror})") from None
    if not found:
        raise CharacteriseError(f"{path}: no SIZE")
    return round(float(found.group(1)) * float(found.group(2)), 6)


@dataclasses.dataclass
class Plan:
    cell: object
    corner: object
    netlist: Path
    ports: list
    arcs: list
    states: list
    arc_jobs: list
    leakage_job: Job = None


def plan(cell, corner, settings, extracted, runs, ngspice):
    netlist = Path(extracted).resolve() / f"{cell.name}.spice"
    ports = extracted_ports(netlist, cell.name)
    if sorted(ports) != sorted(cell.ports):
        raise CharacteriseError(f"{cell.name}: the extracted ports {' '.join(ports)} are not the netlist's "
                                f"{' '.join(cell.ports)}")
    inputs = [port for port in cell.ports if cell.directions[port] == "input"]
    found = arcs(inputs, cell.functions)
    every = states(inputs)
    folder = Path(runs) / corner.name / cell.name
    jobs = [Job(folder / arc.name, deck.arc_deck(cell.name, ports, netlist, corner, settings, arc), ngspice)
            for arc in found]
    leak = None
    if inputs:
        leak = Job(folder / "leakage",
                   deck.leakage_deck(cell.name, ports, netlist, corner, settings, inputs, every), ngspice)
    return Plan(cell, corner, netlist, ports, found, every, jobs, leak)


def gather(one, settings, lef_folder, leak_output):
    cell, corner = one.cell, one.corner
    sizes = (len(settings.slews), len(settings.loads))
    inputs = [port for port in cell.ports if cell.directions[port] == "input"]
    leakage, by_state = [], {}
    if one.leakage_job:
        values = measure.leakage(leak_output, len(one.states), str(one.leakage_job.folder))
        for state, value in zip(one.states, values):
            if value < 0:
                raise CharacteriseError(f"{cell.name} at {corner.name}: state {state} draws {value:.3g} W "
                                        f"from the supply, which is negative")
            leakage.append((" & ".join(pin if state[pin] else f"!{pin}" for pin in inputs), value))
            by_state[tuple(state[pin] for pin in inputs)] = value
    points = deck.points(settings)
    conditional, charges = [], {}
    for arc, job in zip(one.arcs, one.arc_jobs):
        measured = {}
        after = [by_state[tuple({**dict(arc.side), arc.pin: level}[pin] for pin in inputs)] for level in (1, 0)]
        for point in points:
            rising, falling = measure.point_edges(job.folder / point.data, corner.vdd, settings, point,
                                                  arc.sense == "positive_unate", deck.EDGE_START, after)
            measured[(point.slew, point.load)] = (rising, falling)
            if (point.slew, point.load) == settings.capacitance_point:
                charges.setdefault(arc.pin, []).append((rising.charge, falling.charge))
        conditional.append(arc_tables(arc, measured, sizes))

    ordered = []
    for pin in dict.fromkeys(arc.pin for arc in one.arcs):
        for output in dict.fromkeys(arc.output for arc in one.arcs):
            group = [tables for tables in conditional if tables.pin == pin and tables.output == output]
            if not group:
                continue
            ordered += group if group[0].when else []
            ordered.append(slowest(group, sizes))


    kind = cell.settings.get("kind", "logic")
    return CellTiming(
        name=cell.name, kind=kind, area=lef_area(Path(lef_folder) / f"{cell.name}.lef", cell.name),
        ports=[(port, cell.directions[port]) for port in cell.ports],
        functions={output: parse(text).liberty() for output, text in cell.functions.items()},
        arcs=ordered,
        power=conditional,
        capacitance={pin: pin_capacitance(charges[pin], corner.vdd) for pin in inputs},
        leakage=leakage)


def characterise(netlists, settings, extracted, lef_folder, runs, workers, ngspice="ngspice", rules=None):
    """{corner name: [CellTiming]} for the given cells/NAME.cdl, at every corner of the settings."""
    rules = rules or Rules()
    cells = [read(path, rules) for path in netlists]
    plans = [plan(cell, corner, settings, extracted, runs, ngspice)
             for corner in settings.corners for cell in cells]
    jobs = [job for one in plans for job in one.arc_jobs + ([one.leakage_job] if one.leakage_job else [])]
    outputs = dict(zip((job.folder for job in jobs), run_all(jobs, workers)))
    result = {corner.name: [] for corner in settings.corners}
    for one in plans:
        leak_output = outputs[one.leakage_job.folder] if one.leakage_job else ""
        result[one.corner.name].append(gather(one, settings, lef_folder, leak_output))
    return result

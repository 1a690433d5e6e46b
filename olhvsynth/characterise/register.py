"""Registers: clock and clear decks, leakage of stored states, and the searches of their constraints."""

import dataclasses
from pathlib import Path

from . import measure
from .deck import points
from .arcs import condition
from .bisect import search
from .capture import Expect, judge
from .sequence import EDGE_START, HISTORY, Wave, hold_deck, internal_nets, sequence_deck, trial_deck
from .simulate import Job, run
from .tables import ArcTables, TableError, grid, pin_capacitance


class RegisterError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pins:
    inputs: tuple
    outputs: tuple
    data: str
    clock: str
    clear: str          # "" without a clear
    active: int         # level of the clear that clears
    output: str         # the output that follows the state


def register_pins(cell, inputs, outputs):
    """The one form of register that the characteriser times: next_state one input, a rising clock,
    an optional clear on one input, and one output that is the state."""
    state, where = cell.state, f"{cell.name} ({cell.source})"
    data = state.next_state.strip()
    if data not in inputs:
        raise RegisterError(f"{where}: next_state '{state.next_state}' is not one input, which the characteriser "
                            f"needs")
    clear, active = state.clear.replace(" ", ""), 1
    if clear.startswith("!"):
        clear, active = clear[1:], 0
    if clear and clear not in inputs:
        raise RegisterError(f"{where}: clear '{state.clear}' is not one input or its inverse")
    if len(outputs) != 1 or cell.functions[outputs[0]].strip() != state.variables[0]:
        raise RegisterError(f"{where}: the characteriser times one output that equals {state.variables[0]}")
    others = set(inputs) - {data, state.clocked_on, clear}
    if others:
        raise RegisterError(f"{where}: input {', '.join(sorted(others))} is neither data, clock nor clear")
    return Pins(tuple(inputs), tuple(outputs), data, state.clocked_on, clear, active, outputs[0])


# delay decks: (pin, output level after the edge, measured) from every input low but an
# inactive clear; the first clock edge stores the low data
CLOCK_STEPS = [("clock", 0, False), ("clock", 0, False), ("data", 0, True), ("clock", 1, True),
               ("clock", 1, True), ("data", 1, True), ("clock", 0, True), ("clock", 0, True),
               ("clock", 0, True), ("clock", 0, True)]


def clear_steps(clock_level):
    steps = [("clock", 1, False)] + ([("clock", 1, False)] if clock_level == 0 else [])
    return steps + [("clear", 0, True), ("clear", 0, True)]


def step_waves(pins, steps, starts, ramp, levels):
    names = {"clock": pins.clock, "data": pins.data, "clear": pins.clear}
    edges = {pin: [] for pin in pins.inputs}
    for (which, _, _), begin in zip(steps, starts):
        edges[names[which]].append((begin + ramp / 2, ramp))
    return {pin: Wave(levels[pin], tuple(edges[pin])) for pin in pins.inputs}


def start_levels(pins, data):
    levels = {pin: 0 for pin in pins.inputs}
    levels[pins.data] = data
    if pins.clear:
        levels[pins.clear] = 1 - pins.active
    return levels


def delay_runs(pins, settings, steps, data, slew):
    """Runs of one delay deck, one for each load at one slew: (waves, load, stop, data file)."""
    runs = []
    for point in points(settings):
        if point.slew != slew:
            continue
        ramp, window = point.ramp, round(settings.window(settings.slews[point.slew], point.capacitance), 5)
        starts = [round(EDGE_START + index * window, 5) for index in range(len(steps) + 1)]
        waves = step_waves(pins, steps, starts, ramp, start_levels(pins, data))
        runs.append((waves, point.capacitance, starts[-1], point.data))
    return runs


def state_key(pins, levels, output):
    return tuple(levels[pin] for pin in pins.inputs) + (output,)


def stored_states(pins):
    """Every input state with each output level it can hold: a clear allows only the cleared level."""
    found = []
    for number in range(2 ** len(pins.inputs)):
        levels = {pin: (number >> (len(pins.inputs) - 1 - index)) & 1 for index, pin in enumerate(pins.inputs)}
        for output in (0, 1):
            if pins.clear and levels[pins.clear] == pins.active and output:
                continue
            found.append((levels, output))
    return found


def state_condition(pins, levels, output):
    return condition(tuple((pin, levels[pin]) for pin in pins.inputs) + ((pins.output, output),))


def history_waves(pins, settings, levels, output):
    """Edges that store output and then set the inputs to levels; returns (waves, stop)."""
    fast = settings.ramp(settings.slews[0])
    clock = [(HISTORY, fast)] + ([] if levels[pins.clock] else [(HISTORY + 1.5, fast)])
    start = start_levels(pins, output)
    waves = {pins.clock: Wave(0, tuple(clock))}
    for pin in (pins.data, pins.clear):
        if pin:
            waves[pin] = Wave(start[pin], ((4.0, fast),) if levels[pin] != start[pin] else ())
    return waves, 7.0


# constraint trials

@dataclasses.dataclass(frozen=True)
class Task:
    """One constraint search of one table point, run whole by one worker."""
    name: str
    kind: str             # setup, hold, recovery, removal, or one of PULSES
    rises: bool           # the constrained edge: data rising for setup and hold
    ramps: tuple          # ns: (constrained pin, related pin), or (pulse, pulse)
    bracket: tuple
    least: float
    steps: int
    reference: float      # ns, settled delay of the expected switch
    cell: str
    ports: tuple
    netlist: str
    corner: object
    settings: object
    pins: Pins
    folder: Path
    ngspice: str


def trial(kind, rises, time, ramps, pins, settings, reference):
    """Waves, expectation and stop time of one trial at time ns between the two edges."""
    constrained, related = ramps
    fast = settings.ramp(settings.slews[0])
    settle = settings.settle + settings.settle_per_pf * settings.loads[settings.constraints.load]
    columns = {pin: index for index, pin in enumerate(pins.inputs, 1)}
    output = len(pins.inputs) + 1
    start = start_levels(pins, 0)
    inactive = start.get(pins.clear, 1)
    clock_history = ((HISTORY, fast), (HISTORY + 1.5, fast))
    waves = {pin: Wave(level) for pin, level in start.items()}

    if kind in ("setup", "hold"):
        new = int(rises)
        if kind == "setup":
            at = 4.0 + max(time + constrained / 2, 0) + related / 2
            waves[pins.data] = Wave(1 - new, ((at - time, constrained),))
            before, after, watch = 1 - new, new, min(at - time - constrained / 2, at - related / 2)
            last = max(at + related / 2, at - time + constrained / 2)
        else:
            at = 4.0 + max(constrained / 2 - time, 0) + related / 2
            waves[pins.data] = Wave(new, ((HISTORY + 2.2, fast), (at + time, constrained)))
            before, after, watch = new, 1 - new, min(at - related / 2, at + time - constrained / 2)
            last = max(at + related / 2, at + time + constrained / 2)
        waves[pins.clock] = Wave(0, clock_history + ((at, related),))
        expect = Expect(columns[pins.clock], at, True, related, output, before, after, reference, watch)
    elif kind in ("recovery", "removal"):
        if not pins.clear:
            raise RegisterError(f"{kind} of a register without a clear")
        waves[pins.data] = Wave(1)
        if kind == "recovery":
            at = 4.0 + max(time + constrained / 2, 0) + related / 2
            waves[pins.clear] = Wave(pins.active, ((at - time, constrained),))
            after, watch = 1, min(at - time - constrained / 2, at - related / 2)
            last = max(at + related / 2, at - time + constrained / 2)
        else:
            at = 4.0 + max(constrained / 2 - time, 0) + related / 2
            waves[pins.clear] = Wave(pins.active, ((at + time, constrained),))
            after, watch = 0, min(at - related / 2, at + time - constrained / 2)
            last = max(at + related / 2, at + time + constrained / 2)
        waves[pins.clock] = Wave(0, ((at, related),))
        expect = Expect(columns[pins.clock], at, True, related, output, 0, after,
                        reference if after else None, watch)
    elif kind == "clock_high":
        at = 4.0 + related / 2
        waves[pins.data] = Wave(0, ((HISTORY + 2.2, fast),))
        waves[pins.clock] = Wave(0, clock_history + ((at, related), (at + time, related)))
        expect = Expect(columns[pins.clock], at, True, related, output, 0, 1, reference, at - related / 2)
        last = at + time + related / 2
    elif kind == "clock_low":
        at = 3.0 + time + related / 2
        waves[pins.data] = Wave(0, ((HISTORY + 1.0, fast),))
        waves[pins.clock] = Wave(0, ((HISTORY, fast), (at - time, related), (at, related)))
        expect = Expect(columns[pins.clock], at, True, related, output, 0, 1, reference,
                        at - time - related / 2)
        last = at + related / 2
    elif kind in CLEAR_PULSES:
        if not pins.clear:
            raise RegisterError("a clear pulse of a register without a clear")
        at = 4.0 + related / 2
        waves[pins.data] = Wave(1)
        # the clock stores the 1 and then stays at the trial's level through the pulse
        waves[pins.clock] = Wave(0, clock_history[:1] if CLEAR_PULSES[kind] else clock_history)
        waves[pins.clear] = Wave(inactive, ((at, related), (at + time, related)))
        expect = Expect(columns[pins.clear], at, inactive == 0, related, output, 1, 0, reference,
                        at - related / 2)
        last = at + time + related / 2
    else:
        raise RegisterError(f"no trial of kind '{kind}'")
    return waves, expect, round(last + settle, 5)


def run_search(task):
    """The boundary of one task: its trials run one after the other in their own folders."""
    count = 0

    def attempt(time):
        nonlocal count
        waves, expect, stop = trial(task.kind, task.rises, time, task.ramps, task.pins, task.settings,
                                    task.reference)
        load = task.settings.loads[task.settings.constraints.load]
        title = f"{task.name} trial at {time:.5f} ns"
        folder = task.folder / f"trial_{count:02d}"
        count += 1
        text = trial_deck(task.cell, task.ports, task.netlist, task.corner, task.settings, title, waves, load, stop,
                          task.pins.inputs, task.pins.outputs)
        run(Job(folder, text, task.ngspice))
        data = measure.read_waveforms(folder / "trial.txt", 2 * len(task.pins.inputs) + len(task.pins.outputs) + 2)
        return judge(data, expect, task.corner.vdd, task.settings, task.settings.constraints.push_out,
                     f"{folder}")

    low, high = task.bracket
    return search(attempt, low, high, task.steps, task.settings.constraints.widenings,
                  f"{task.cell} {task.name} at {task.corner.name}", least=task.least)


# gathering

def edge_data(data, pins, pin):
    """The columns that measure.edge reads for an edge of pin: time, pin, outputs, supply, its charge."""
    count = len(pins.inputs)
    column = 1 + pins.inputs.index(pin)
    outputs = list(range(1 + count, 1 + count + len(pins.outputs)))
    supply = 1 + count + len(pins.outputs)
    return data[:, [0, column] + outputs + [supply, supply + 1 + pins.inputs.index(pin)]]


def deck_edges(folder, pins, settings, steps, data_level, vdd, leakage, point):
    """{step index: Edge} of the measured steps of one table point of a delay deck."""
    names = {"clock": pins.clock, "data": pins.data, "clear": pins.clear}
    path = Path(folder) / point.data
    data = measure.read_waveforms(path, 2 * len(pins.inputs) + len(pins.outputs) + 2)
    window = round(settings.window(settings.slews[point.slew], point.capacitance), 5)
    starts = [round(EDGE_START + index * window, 5) for index in range(len(steps) + 1)]
    levels, output, found = start_levels(pins, data_level), None, {}
    for index, (which, after, measured) in enumerate(steps):
        pin = names[which]
        levels[pin] = 1 - levels[pin]
        if measured:
            switching = {} if after == output else {pins.output: bool(after)}
            after_leak = leakage[state_key(pins, levels, after)]
            found[index] = measure.edge(edge_data(data, pins, pin), list(pins.outputs), switching, vdd, settings,
                                        starts[index], starts[index + 1], bool(levels[pin]), point.capacitance,
                                        after_leak, f"{path}, step {index} ({pin})")
        output = after
    return found


def table_of(measured, sizes, index, field, output=None):
    rows = grid(sizes)
    for (slew, load), edges in measured.items():
        edge = edges[index]
        if output is None:
            rows[slew][load] = getattr(edge, field)
        else:
            switch = edge.switches.get(output)
            if switch is None:
                raise TableError(f"step {index} did not switch {output} at slew {slew}, load {load}")
            rows[slew][load] = getattr(switch, field)
    return rows


def larger(first, second):
    return [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(first, second)]


def column(rows, load):
    return [row[load] for row in rows]


# planning

@dataclasses.dataclass
class RegisterPlan:
    cell: object
    corner: object
    pins: Pins
    ports: list
    netlist: Path
    folder: Path
    nets: list
    delay_jobs: dict      # deck name: Job
    history_jobs: list    # (levels, output, Job)
    hold_jobs: list = None
    leakage: dict = None  # state key: W
    timing: dict = None   # what the delay decks measured


DELAY_DECKS = {"clock": (CLOCK_STEPS, 0), "clear_clock0": (clear_steps(0), 1), "clear_clock1": (clear_steps(1), 1)}


def plan_register(cell, corner, settings, pins, ports, netlist, folder, ngspice):
    if settings.constraints is None:
        raise RegisterError(f"{cell.name}: the characterisation settings have no [constraints] for a register")
    nets = internal_nets(Path(netlist).read_text(), cell.name, ports)
    # one deck for each slew, so that the pool can share them out
    jobs = {}
    for name, (steps, data) in DELAY_DECKS.items():
        if name != "clock" and not pins.clear:
            continue
        clock_level = 1 if name == "clear_clock1" else 0
        title = f"{pins.clock} edges with {pins.data} at each level" if name == "clock" else \
            f"{pins.clear} clearing with {pins.clock} at {clock_level}"
        for slew in range(len(settings.slews)):
            text = sequence_deck(cell.name, ports, netlist, corner, settings, f"{title}, slew {slew}",
                                 delay_runs(pins, settings, steps, data, slew), list(pins.inputs), list(pins.outputs))
            jobs[(name, slew)] = Job(folder / f"{name}_{slew}", text, ngspice)
    load = settings.loads[settings.constraints.load]
    history = []
    for index, (levels, output) in enumerate(stored_states(pins)):
        waves, stop = history_waves(pins, settings, levels, output)
        text = trial_deck(cell.name, ports, netlist, corner, settings, f"storing state {index}", waves, load, stop,
                          list(pins.inputs), list(pins.outputs), nets)
        history.append((levels, output, Job(folder / f"state_{index}", text, ngspice)))
    return RegisterPlan(cell, corner, pins, ports, netlist, folder, nets, jobs, history)


def hold_jobs(plan, settings, ngspice):
    """Operating points of the stored states, each started from the end of its history run."""
    found = []
    columns = 2 * len(plan.pins.inputs) + len(plan.pins.outputs) + 2 + len(plan.nets)
    for index, (levels, output, job) in enumerate(plan.history_jobs):
        data = measure.read_waveforms(job.folder / "trial.txt", columns)
        end = data[-1]
        voltages = {f"xcell.{net}": float(value) for net, value in zip(plan.nets, end[-len(plan.nets):])}
        first = 1 + len(plan.pins.inputs)
        voltages.update({output_name.lower(): float(end[first + offset])
                         for offset, output_name in enumerate(plan.pins.outputs)})
        text = hold_deck(plan.cell.name, plan.ports, plan.netlist, plan.corner, settings, levels, voltages,
                         plan.pins.outputs)
        found.append((levels, output, Job(plan.folder / f"leakage_{index}", text, ngspice)))
    return found


def leakage_of(plan, outputs):
    """{state key: W} from the operating points; each must still hold the stored level."""
    found = {}
    vdd = plan.corner.vdd
    for (levels, output, job), text in zip(plan.hold_jobs, outputs):
        what = f"{plan.cell.name} at {plan.corner.name}, {job.folder.name}"
        value, = measure.leakage(text, 1, what)
        level = measure.printed(text, f"level_{plan.pins.output.lower()}", what)
        if abs(level - output * vdd) > 0.1 * vdd:
            raise RegisterError(f"{what}: {plan.pins.output} is {level:.4g} V at the operating point, where the "
                                f"state stores {output}")
        if value < 0:
            raise RegisterError(f"{what}: the state draws {value:.3g} W from the supply, which is negative")
        found[state_key(plan.pins, levels, output)] = value
    return found


def delay_tables(plan, settings):
    """Clock and clear arcs, pin powers and capacitances from the delay decks."""
    pins, sizes, vdd = plan.pins, (len(settings.slews), len(settings.loads)), plan.corner.vdd
    measured = {}
    for name, (steps, data) in DELAY_DECKS.items():
        if (name, 0) not in plan.delay_jobs:
            continue
        measured[name] = {(point.slew, point.load): deck_edges(plan.delay_jobs[(name, point.slew)].folder, pins,
                                                                settings, steps, data, vdd, plan.leakage, point)
                          for point in points(settings)}
    clock = measured["clock"]
    output = pins.output
    arcs = [ArcTables(pins.clock, output, "", "", "non_unate",
                      table_of(clock, sizes, 3, "delay", output), table_of(clock, sizes, 3, "transition", output),
                      table_of(clock, sizes, 6, "delay", output), table_of(clock, sizes, 6, "transition", output),
                      table_of(clock, sizes, 3, "energy"), table_of(clock, sizes, 6, "energy"), kind="rising_edge")]
    load = settings.constraints.load
    point = settings.capacitance_point
    capacitance = {
        pins.clock: pin_capacitance([(clock[point][3].charge, clock[point][4].charge),
                                     (clock[point][6].charge, clock[point][7].charge)], vdd),
        pins.data: pin_capacitance([(clock[point][2].charge, clock[point][5].charge)], vdd)}
    pin_power = {
        pins.clock: (column(table_of(clock, sizes, 8, "energy"), load),
                     column(larger(table_of(clock, sizes, 4, "energy"), table_of(clock, sizes, 7, "energy")), load)),
        pins.data: (column(table_of(clock, sizes, 2, "energy"), load), column(table_of(clock, sizes, 5, "energy"), load))}
    if pins.clear:
        decks = [measured["clear_clock0"], measured["clear_clock1"]]
        falls = [len(clear_steps(0)) - 2, len(clear_steps(1)) - 2]
        # by clock level, for the clear pulse trials
        clear_fall = [table_of(deck, sizes, index, "delay", output) for deck, index in zip(decks, falls)]
        delay = larger(*clear_fall)
        transition = larger(*(table_of(deck, sizes, index, "transition", output) for deck, index in zip(decks, falls)))
        energy = larger(*(table_of(deck, sizes, index, "energy") for deck, index in zip(decks, falls)))
        rise_energy = larger(*(table_of(deck, sizes, index + 1, "energy") for deck, index in zip(decks, falls)))
        clear_sense = "positive_unate" if pins.active == 0 else "negative_unate"
        arcs.append(ArcTables(pins.clear, output, "", "", clear_sense, None, None, delay, transition,
                              None, energy, kind="clear"))
        charges = [(deck[point][index + 1].charge, deck[point][index].charge) if pins.active == 0 else
                   (deck[point][index].charge, deck[point][index + 1].charge) for deck, index in zip(decks, falls)]
        capacitance[pins.clear] = pin_capacitance(charges, vdd)
        pin_power[pins.clear] = (column(rise_energy, load), None) if pins.active == 0 else \
            (None, column(rise_energy, load))
    else:
        clear_fall = []
    return {"arcs": arcs, "capacitance": capacitance, "pin_power": pin_power, "clear_fall": clear_fall}


# constraint searches

@dataclasses.dataclass(frozen=True)
class Constraint:
    pin: str              # the constrained pin
    related: str
    kind: str             # Liberty timing_type
    rise: list            # by constrained slew and related slew, ns; None for no such edge
    fall: list


TABLE_KINDS = [("setup", True), ("setup", False), ("hold", True), ("hold", False), ("recovery", True),
               ("removal", True)]
# a clear pulse is searched with the clock held at each level, and the longer one is stated
CLEAR_PULSES = {"clear_clock_low": 0, "clear_clock_high": 1}
PULSES = ["clock_high", "clock_low", *CLEAR_PULSES]


def reference(plan, settings, kind, rises, slew):
    """The settled delay of the switch that a trial expects, from the delay tables."""
    clock, load = plan.timing["arcs"][0], settings.constraints.load
    if kind in CLEAR_PULSES:
        return plan.timing["clear_fall"][CLEAR_PULSES[kind]][slew][load]
    captured = {"setup": rises, "hold": not rises}.get(kind, True)
    return (clock.cell_rise if captured else clock.cell_fall)[slew][load]


def task(plan, settings, kind, rises, point, bracket, steps, ngspice):
    constraints = settings.constraints
    if kind in PULSES:
        slew = constraints.pulse_slew
        ramps = (settings.ramp(settings.slews[slew]),) * 2
        name = kind
        least = 1.5 * ramps[0]
        bracket = (max(bracket[0], least), max(bracket[1], 2 * least))
    else:
        slew = constraints.slews[point[1]]
        ramps = (settings.ramp(settings.slews[constraints.slews[point[0]]]), settings.ramp(settings.slews[slew]))
        name = f"{kind}_{'rise' if rises else 'fall'}_{point[0]}_{point[1]}"
        least = None
    return Task(name, kind, rises, ramps, bracket, least, steps, reference(plan, settings, kind, rises, slew),
                plan.cell.name, tuple(plan.ports), str(plan.netlist), plan.corner, settings, plan.pins,
                plan.folder / name, ngspice)


def kinds(pins):
    return [(kind, rises) for kind, rises in TABLE_KINDS if pins.clear or kind in ("setup", "hold")]


def table_points(settings):
    size = len(settings.constraints.slews)
    return [(row, column) for row in range(size) for column in range(size)]


def phase_count(settings):
    """Phases of the searches: a point of phase n starts from a point of phase n - 1."""
    return 2 * len(settings.constraints.slews) - 1


def phase_tasks(plan, settings, phase, found, ngspice):
    """Tasks of one phase: the first table point and the pulses, then each point from its neighbour's
    value. found holds the boundaries so far by (kind, rises, point)."""
    constraints = settings.constraints
    tasks = []
    for kind, rises in kinds(plan.pins):
        for point in table_points(settings):
            if sum(point) != phase:
                continue
            if phase == 0:
                bracket, steps = constraints.first_bracket, constraints.first_steps
            else:
                neighbour = (point[0], point[1] - 1) if point[1] else (point[0] - 1, point[1])
                value = found[(kind, rises, neighbour)].value
                bracket = (value - constraints.half_width, value + constraints.half_width)
                steps = constraints.steps
            tasks.append(((kind, rises, point), task(plan, settings, kind, rises, point, bracket, steps, ngspice)))
    if phase == 0:
        for kind in PULSES:
            if kind in CLEAR_PULSES and not plan.pins.clear:
                continue
            tasks.append(((kind, True, None), task(plan, settings, kind, True, None, constraints.pulse_bracket,
                                                   constraints.first_steps, ngspice)))
    return tasks


def constraint_groups(plan, settings, found):
    pins = plan.pins
    size = len(settings.constraints.slews)
    table = lambda kind, rises: [[found[(kind, rises, (row, column))].value for column in range(size)]
                                 for row in range(size)]
    groups = [Constraint(pins.data, pins.clock, f"{kind}_rising", table(kind, True), table(kind, False))
              for kind in ("setup", "hold")]
    if pins.clear:
        # the clear's release is its rising edge when it is active low
        for kind in ("recovery", "removal"):
            values = table(kind, True)
            groups.append(Constraint(pins.clear, pins.clock, f"{kind}_rising", values if pins.active == 0 else None,
                                     values if pins.active else None))
    widths = {pins.clock: {"high": found[("clock_high", True, None)].value,
                           "low": found[("clock_low", True, None)].value}}
    if pins.clear:
        widths[pins.clear] = {"low" if pins.active == 0 else "high":
                              max(found[(kind, True, None)].value for kind in CLEAR_PULSES)}
    return groups, widths

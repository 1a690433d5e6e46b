"""Stages of the routed block's worst paths recomputed from the Liberty of their corner."""

import argparse
import bisect
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

from ..views.liberty_read import LibertyError, numbers, read
from . import timing

# corner: path delay, report name
PATHS = {"ss": ("max", "path_ss_setup"), "ff": ("min", "path_ff_hold")}

# The report gives four decimals, so a printed sum may differ from its printed parts by one
# rounding of each of three values.
ROUNDING = 0.00015

# OpenSTA times a stage at the effective capacitance of the routed net and reports the slew of its
# fitted driver waveform, where we look the tables up at the total Cap. On the block that puts
# delays up to 1.5% and slews up to 3.7% below the table, so we allow 3% and 6%. The tt library
# in place of ss or ff moves every delay by 22% or more, and the other edge's table lies outside
# these limits at most stages. A constraint is a plain lookup at the reported slews, so only
# the report's rounding separates the two, and that stays under 0.0001 ns.
TOLERANCES = {"delay": 0.03, "slew": 0.06, "constraint": 0.0}
ABSOLUTE = 0.0001

NUMBER = re.compile(r"-?\d+\.\d+")
COLUMNS = ("Cap", "Slew", "Delay", "Time")
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
PIN = re.compile(r"^(\S+)/([^/\s]+) \(([^()\s]+)\)$")
PORT = re.compile(r"^(\S+) \((in|out)\)$")
CLOCK_EDGE = re.compile(r"^clock \S+ \((rise|fall) edge\)$")
LIBRARY_CHECK = re.compile(r"^library (setup|hold|recovery|removal) time$")
SLACK = re.compile(r"^slack \((MET|VIOLATED)\)$")
STEPS = {"clock network delay (propagated)", "clock network delay (ideal)", "clock source latency",
         "input external delay", "output external delay", "clock uncertainty", "clock reconvergence pessimism"}
HEADINGS = ("Startpoint", "Endpoint", "Path Group", "Path Type")
DRIVING_CELL = re.compile(r"^set_driving_cell -lib_cell (\S+) -pin (\S+) \[all_inputs\]$")

SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"
CONSTRAINED, RELATED = "constrained_pin_transition", "related_pin_transition"
EDGES = {"^": "rise", "v": "fall"}
OTHER = {"rise": "fall", "fall": "rise"}
# the sign a library check takes in the required time, and the path type it belongs to
CHECKS = {"setup": (-1, "max"), "recovery": (-1, "max"), "hold": (1, "min"), "removal": (1, "min")}


class PathError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    line: int
    cap: float | None
    slew: float | None
    delay: float | None
    time: float | None
    edge: str | None
    text: str


@dataclasses.dataclass
class TimedPath:
    line: int
    headings: dict
    arrival: list
    required: list
    summary: dict

    @property
    def kind(self):
        return self.headings["Path Type"]


@dataclasses.dataclass(frozen=True)
class Comparison:
    """A reported figure against its table value; a bound only limits the reported value on one side."""
    kind: str  # delay, slew or constraint
    where: str
    reported: float
    table: float
    opposite: float | None = None  # the other output edge's table value
    bound: int = 0  # +1 if the reported value may lie any amount above the table, -1 below

    @property
    def difference(self):
        return self.reported - self.table

    @property
    def limit(self):
        return TOLERANCES[self.kind] * abs(self.table) + ABSOLUTE

    @property
    def share(self):
        """The part of its limit the difference takes up."""
        excess = self.difference if self.bound == 0 else max(0.0, -self.bound * self.difference)
        return abs(excess) / self.limit

    @property
    def passes(self):
        return self.share <= 1

    def describe(self):
        side = {0: "", 1: " (lower bound)", -1: " (upper bound)"}[self.bound]
        return (f"{self.where}: {self.kind} {self.reported:.4f} against {self.table:.4f} from the table{side}, "
                f"difference {self.difference:+.4f} where {self.limit:.4f} is allowed")


# report

def read_row(text, number, ends, source):
    """One line of the path table, each number placed by the right edge of its column."""
    values = dict.fromkeys(COLUMNS)
    position = 0
    for found in NUMBER.finditer(text):
        if text[position:found.start()].strip():
            break
        column = ends.get(found.end())
        if column is None or values[column] is not None:
            raise PathError(f"{source}:{number}: cannot read '{text.strip()}'")
        values[column] = float(found.group())
        position = found.end()
    rest = text[position:].strip()
    edge = None
    if rest[:2] in ("^ ", "v "):
        edge, rest = rest[0], rest[2:]
    return Row(number, values["Cap"], values["Slew"], values["Delay"], values["Time"], edge, rest)


def row_fields(row):
    """The fields a line of its kind must give, or None for a line we cannot read."""
    if PIN.match(row.text) or PORT.match(row.text):
        return {"slew", "delay", "time", "edge"} | ({"cap"} if row.cap is not None else set())
    if row.text in STEPS:
        return {"delay", "time"} | ({"edge"} if row.edge else set())
    if CLOCK_EDGE.match(row.text) or LIBRARY_CHECK.match(row.text):
        return {"delay", "time"}
    if row.text in ("data arrival time", "data required time") or SLACK.match(row.text):
        return {"time"}
    return None


def check_fields(row, source):
    wanted = row_fields(row)
    given = {name for name in ("cap", "slew", "delay", "time", "edge") if getattr(row, name) is not None}
    if wanted is None or wanted != given:
        raise PathError(f"{source}:{row.line}: cannot read '{row.text}'"
                        + ("" if wanted is None else f", which should give {', '.join(sorted(wanted))}"))


def read_report(path):
    """Every path of an OpenSTA report_checks -format full_clock_expanded with slew and cap fields."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PathError(f"{path}: cannot read the report ({error.strerror})") from None

    paths = []
    index = 0

    def fail(message):
        shown = f"'{lines[index].strip()}'" if index < len(lines) else "the end of the report"
        raise PathError(f"{path}:{index + 1}: {message}, found {shown}")

    def skip_blank():
        nonlocal index
        while index < len(lines) and not lines[index].strip():
            index += 1

    def take_row(ends, expected):
        nonlocal index
        if index >= len(lines) or not lines[index].strip():
            fail(f"'{expected}' expected")
        found = read_row(lines[index], index + 1, ends, path)
        check_fields(found, path)
        index += 1
        return found

    skip_blank()
    while index < len(lines):
        start = index

        # headings and the column heading
        headings = {}
        for name in HEADINGS:
            found = re.match(rf"^{name}: (\S.*)$", lines[index]) if index < len(lines) else None
            if not found:
                fail(f"'{name}:' expected")
            headings[name] = found.group(1)
            index += 1
        if headings["Path Type"] not in ("max", "min"):
            index -= 1
            fail("path type max or min expected")
        skip_blank()
        if index >= len(lines) or not HEADER.match(lines[index]):
            fail("the column heading expected")
        ends = {lines[index].index(name) + len(name): name for name in COLUMNS}
        index += 1
        if index >= len(lines) or not RULE.match(lines[index].strip()):
            fail("a rule expected")
        index += 1

        # arrival, then required
        sections = []
        for closing in ("data arrival time", "data required time"):
            rows = [take_row(ends, closing)]
            while rows[-1].text != closing:
                if rows[-1].text in ("data arrival time", "data required time") or SLACK.match(rows[-1].text):
                    index -= 1
                    fail(f"'{closing}' expected")
                rows.append(take_row(ends, closing))
            sections.append(rows)
            skip_blank()

        # summary
        summary = {}
        for step in ("rule", "data required time", "data arrival time", "rule", "slack"):
            if step == "rule":
                if index >= len(lines) or not RULE.match(lines[index].strip()):
                    fail("a rule expected")
                index += 1
                continue
            found = take_row(ends, step)
            if (found.text if step != "slack" else "slack" if SLACK.match(found.text) else None) != step:
                index -= 1
                fail(f"'{step}' expected")
            summary[step] = found
        paths.append(TimedPath(start + 1, headings, sections[0], sections[1], summary))
        skip_blank()

    if not paths:
        raise PathError(f"{path}: no paths")
    return paths


# Liberty

@dataclasses.dataclass(frozen=True)
class Table:
    variables: tuple
    axes: tuple
    rows: list

    def value(self, **point):
        """Bilinear interpolation, extrapolated along the end segments outside the index."""
        places = []
        for variable, axis in zip(self.variables, self.axes):
            x = point[variable]
            segment = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
            places.append((segment, (x - axis[segment]) / (axis[segment + 1] - axis[segment])))
        (i, u), (j, v) = places
        rows = self.rows
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


class Library:
    def __init__(self, path):
        self.group = read(path)
        if self.group.value("time_unit") != "1ns":
            self.group.fail(f"time_unit is {self.group.value('time_unit')!r}, where the report gives ns")
        units = [attribute.value for attribute in self.group.complex if attribute.name == "capacitive_load_unit"]
        if units != [("1", "pf")]:
            self.group.fail(f"capacitive_load_unit is {units}, where the report gives pF")
        self.path = path
        self.cells = {cell.name: cell for cell in self.group.children("cell")}
        self.templates = {template.name: template for template in self.group.children("lu_table_template")}

    def pin(self, cell, pin, where):
        group = self.cells.get(cell)
        if group is None:
            raise PathError(f"{where}: cell {cell} is not in {self.path}")
        for found in group.children("pin"):
            if found.name == pin:
                return found
        raise PathError(f"{where}: pin {pin} of {cell} is not in {self.path}")

    def table(self, timing, kind, variables):
        """A timing group's table of one kind, or None where it has none."""
        tables = timing.children(kind)
        if not tables:
            return None
        if len(tables) > 1:
            timing.fail(f"two {kind} tables", tables[1].line)
        table = tables[0]
        template = self.templates.get(table.name)
        if template is None:
            table.fail(f"{kind} uses template '{table.name}', which the library does not define")
        order = (template.value("variable_1"), template.value("variable_2"))
        if set(order) != set(variables):
            table.fail(f"{kind} is indexed by {order}, not by {variables}")
        axes = []
        for axis in ("index_1", "index_2"):
            owner = table if any(attribute.name == axis for attribute in table.complex) else template
            values = numbers(owner, axis)[0]
            if len(values) < 2 or values != sorted(set(values)):
                owner.fail(f"{axis} of {kind} needs two or more rising points")
            axes.append(values)
        rows = numbers(table)
        if (len(rows), len(rows[0])) != tuple(len(axis) for axis in axes):
            table.fail(f"{kind} has {len(rows)} x {len(rows[0])} values, where its index is "
                       f"{len(axes[0])} x {len(axes[1])}")
        return Table(order, tuple(axes), rows)

    def pair(self, timing, out):
        """The cell and transition tables of one output edge, both or neither."""
        tables = [self.table(timing, name, (SLEW, LOAD)) for name in (f"cell_{out}", f"{out}_transition")]
        if None in tables and tables != [None, None]:
            timing.fail(f"timing group of {timing.value('related_pin')} has cell_{out} or {out}_transition "
                        f"without the other")
        return None if None in tables else tables


# arcs

def arcs_into(library, cell, target, where):
    """(related pin, {(input edge, output edge)}, timing group) of every delay arc into one output pin."""
    found = []
    for group in library.pin(cell, target, where).children("timing"):
        kind = group.value("timing_type", "combinational")
        sense = group.value("timing_sense")
        if kind in ("rising_edge", "falling_edge"):
            sources = {"rise" if kind == "rising_edge" else "fall"}
            pairs = {(source, out) for source in sources for out in ("rise", "fall")}
        elif kind in ("combinational", "clear", "preset"):
            if sense == "positive_unate":
                pairs = {("rise", "rise"), ("fall", "fall")}
            elif sense == "negative_unate":
                pairs = {("rise", "fall"), ("fall", "rise")}
            elif sense == "non_unate":
                pairs = {(source, out) for source in ("rise", "fall") for out in ("rise", "fall")}
            else:
                group.fail(f"timing group of {group.value('related_pin')} to {target} in {cell} "
                           f"has timing_sense {sense!r}")
        else:
            continue
        pairs = {pair for pair in pairs if group.children(f"cell_{pair[1]}")}
        found.append((group.value("related_pin"), pairs, group))
    return found


def pick(values, kind):
    return max(values) if kind == "max" else min(values)


def stage(library, before, row, kind, where):
    """Delay and slew comparisons of one cell stage, from its input pin line to its output pin line."""
    pin, target = PIN.match(before.text), PIN.match(row.text)
    cell = target.group(3)
    library.pin(cell, pin.group(2), where)
    edges = (EDGES[before.edge], EDGES[row.edge])
    out = edges[1]
    point = {SLEW: before.slew, LOAD: row.cap}

    # OpenSTA keeps every timing group between two pins, each conditional one and the default one,
    # because no case analysis makes a when false, and takes the worst of their delays for the path.
    # So the stage is held to the largest table value on a max path and the smallest on a min path.
    own, opposite, shared = [], [], False
    for related, pairs, group in arcs_into(library, cell, target.group(2), where):
        if not any(pair[1] == out for pair in pairs):
            continue
        if related != pin.group(2) or (OTHER[edges[0]], out) in pairs:
            shared = True
        if related != pin.group(2) or edges not in pairs:
            continue
        own.append([table.value(**point) for table in library.pair(group, out)])
        other = library.pair(group, OTHER[out])
        if other:
            opposite.append([table.value(**point) for table in other])
    if not own:
        raise PathError(f"{where}: {cell} has no arc from {pin.group(2)} {before.edge} "
                        f"to {target.group(2)} {row.edge}")

    # The output slew is the worst over every arc into that edge of the pin. Where another input, or
    # the other edge of this one, also drives it, the report lacks the slew to look that arc up at,
    # so the reported slew is only held to be no better than this arc's.
    delay = Comparison("delay", where, row.delay, pick([value[0] for value in own], kind),
                       pick([value[0] for value in opposite], kind) if opposite else None)
    slew = Comparison("slew", where, row.slew, pick([value[1] for value in own], kind),
                      pick([value[1] for value in opposite], kind) if opposite and not shared else None,
                      (1 if kind == "max" else -1) if shared else 0)
    return [delay, slew]


def drive(library, driver, row, kind, where):
    """Delay and slew of an input port from the SDC's driving cell at an input slew of zero.

    OpenSTA gives the port the driving cell's delay at the port's load less its delay at no load."""
    cell, target = driver
    values = {}
    for out in ("rise", "fall"):
        values[out] = []
        for _, pairs, group in arcs_into(library, cell, target, where):
            if any(pair[1] == out for pair in pairs):
                delay, slew = library.pair(group, out)
                values[out].append((delay.value(**{SLEW: 0.0, LOAD: row.cap}) - delay.value(**{SLEW: 0.0, LOAD: 0.0}),
                                    slew.value(**{SLEW: 0.0, LOAD: row.cap})))
    own, other = values[EDGES[row.edge]], values[OTHER[EDGES[row.edge]]]
    if not own:
        raise PathError(f"{where}: driving cell {cell} has no arc to {target} {row.edge}")
    return [Comparison(name, where, reported, pick([value[column] for value in own], kind),
                       pick([value[column] for value in other], kind) if other else None)
            for column, (name, reported) in enumerate((("delay", row.delay), ("slew", row.slew)))]


def constraint(library, data, clock, check, row, kind, where):
    """The library check line against the constrained pin's table at the data and clock slews."""
    sign, wanted = CHECKS[check]
    if kind != wanted:
        raise PathError(f"{where}: a {check} time on a {kind} path")
    data_pin, clock_pin = PIN.match(data.text), PIN.match(clock.text)
    if data_pin is None or clock_pin is None or data_pin.group(1) != clock_pin.group(1):
        raise PathError(f"{where}: the {check} time does not follow a data pin and a clock pin of one register")
    cell = data_pin.group(3)
    edge = "rising" if clock.edge == "^" else "falling"
    library.pin(cell, clock_pin.group(2), where)
    point = {CONSTRAINED: data.slew, RELATED: clock.slew}
    values, opposite = [], []
    for group in library.pin(cell, data_pin.group(2), where).children("timing"):
        if group.value("related_pin") != clock_pin.group(2) or group.value("timing_type") != f"{check}_{edge}":
            continue
        table = library.table(group, f"{EDGES[data.edge]}_constraint", (CONSTRAINED, RELATED))
        if table is None:
            group.fail(f"{check}_{edge} of {data_pin.group(2)} in {cell} has no {EDGES[data.edge]}_constraint")
        values.append(table.value(**point))
        other = library.table(group, f"{OTHER[EDGES[data.edge]]}_constraint", (CONSTRAINED, RELATED))
        if other:
            opposite.append(other.value(**point))
    if not values:
        raise PathError(f"{where}: {cell} has no {check}_{edge} of {data_pin.group(2)} to {clock_pin.group(2)}")
    # the worst check is the largest, whichever its sign in the required time
    return Comparison("constraint", where, row.delay, sign * max(values), sign * max(opposite) if opposite else None)


def sums(rows, source):
    """Each line's time is the previous time and its own delay."""
    time = 0.0
    for row in rows:
        if row.delay is not None:
            time += row.delay
        if abs(row.time - time) > ROUNDING:
            raise PathError(f"{source}:{row.line}: time {row.time:.4f} is not the sum {time:.4f} of the delays above")
        time = row.time
    return time


def check_path(path, library, driver, source):
    comparisons = []
    kind = path.kind
    stages = 0

    for rows in (path.arrival, path.required):
        for index, row in enumerate(rows):
            where = f"{source}:{row.line} {row.text}"
            pin, port = PIN.match(row.text), PORT.match(row.text)
            following = PIN.match(rows[index + 1].text) if index + 1 < len(rows) else None
            if pin and row.cap is None and following and (following.group(1) != pin.group(1)
                                                          or rows[index + 1].cap is None):
                raise PathError(f"{where}: an input pin not followed by its own cell's output pin")
            if pin and row.cap is None and index and rows[index - 1].cap is not None \
                    and rows[index - 1].edge != row.edge:
                raise PathError(f"{where}: the edge changes along the net from the line above")
            if pin and row.cap is not None:
                previous = PIN.match(rows[index - 1].text) if index else None
                if (previous is None or rows[index - 1].cap is not None or previous.group(1) != pin.group(1)
                        or previous.group(3) != pin.group(3)):
                    raise PathError(f"{where}: an output pin without the input pin of its cell above it")
                comparisons += stage(library, rows[index - 1], row, kind, where)
                stages += 1
            elif port and port.group(2) == "in" and row.cap is not None:
                if driver is None:
                    raise PathError(f"{where}: the port has a load but the SDC gives no driving cell")
                comparisons += drive(library, driver, row, kind, where)
            check = LIBRARY_CHECK.match(row.text)
            if check:
                pins = [earlier for earlier in rows[:index] if PIN.match(earlier.text)]
                if not pins:
                    raise PathError(f"{where}: no clock pin above the {check.group(1)} time")
                comparisons.append(constraint(library, path.arrival[-2], pins[-1], check.group(1), row, kind, where))
    if not stages:
        raise PathError(f"{source}:{path.line}: the path has no cell stage")

    # sums and slack
    arrival = sums(path.arrival, source)
    required = sums(path.required, source)
    summary = path.summary
    if summary["data required time"].time != required or summary["data arrival time"].time != -arrival:
        raise PathError(f"{source}:{summary['data required time'].line}: the summary does not repeat "
                        f"the required time {required:.4f} and the arrival {arrival:.4f}")
    slack = summary["slack"]
    expected = required - arrival if kind == "max" else arrival - required
    if abs(slack.time - expected) > ROUNDING:
        raise PathError(f"{source}:{slack.line}: slack {slack.time:.4f} is not {expected:.4f} from the required time "
                        f"and the arrival")
    met = SLACK.match(slack.text).group(1) == "MET"
    if (met and slack.time < 0) or (not met and slack.time > 0):
        raise PathError(f"{source}:{slack.line}: slack {slack.time:.4f} is marked {SLACK.match(slack.text).group(1)}")
    return comparisons, stages


def check_report(report, library, kind, driver=None):
    """(comparisons, cell stages) of every path of one report, which must all be of the given type."""
    comparisons, stages = [], 0
    try:
        library = Library(library)
        for path in read_report(report):
            if path.kind != kind:
                raise PathError(f"{report}:{path.line}: a {path.kind} path where {kind} paths are checked")
            found, count = check_path(path, library, driver, report)
            comparisons += found
            stages += count
    except LibertyError as error:
        raise PathError(str(error)) from None
    return comparisons, stages


def largest(comparisons):
    """The comparison that takes up the most of its limit; the first one read wins a tie."""
    worst = None
    for comparison in comparisons:
        if worst is None or comparison.share > worst.share:
            worst = comparison
    return worst


def driving_cell(sdc):
    """(cell, pin) of the SDC's driving cell of the inputs, or None where it sets none."""
    try:
        lines = Path(sdc).read_text().splitlines()
    except OSError as error:
        raise PathError(f"{sdc}: cannot read the SDC ({error.strerror})") from None
    found = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if line.startswith("set_input_transition"):
            raise PathError(f"{sdc}:{number}: an input transition is not modelled here")
        if line.startswith("set_driving_cell"):
            match = DRIVING_CELL.match(line)
            if not match:
                raise PathError(f"{sdc}:{number}: cannot read '{line}'")
            found.append(match.groups())
    if len(found) > 1:
        raise PathError(f"{sdc}: {len(found)} set_driving_cell lines, where one is read")
    return found[0] if found else None


# OpenSTA

def sta_script(netlist, spef, liberty, sdc, report, delay):
    # the design is read as for the slack report, then the worst path of each group is written in full
    return "\n".join(timing.design_lines(netlist, spef, liberty, sdc) + [f"report_checks -path_delay {delay} -format full_clock_expanded "
                              f"-fields {{slew cap input_pins}} -digits 4 > {report}", ""])


def run_sta(block, corner, lib_dir, sdc, sta="sta"):
    """Write the corner's path report into the block folder with OpenSTA and return its path."""
    block = Path(block)
    delay, name = PATHS[corner]
    report, script = block / f"{name}.rpt", block / f"{name}.tcl"
    report.unlink(missing_ok=True)
    inputs = [block / "6_final.v", block / "6_final.spef", Path(lib_dir) / timing.CORNERS[corner], Path(sdc)]
    for path in inputs:
        if not path.is_file():
            raise PathError(f"{path} is missing")
    script.write_text(sta_script(*(path.resolve() for path in inputs), report.resolve(), delay))

    # OpenSTA reports a Tcl error on stdout and may still exit 0
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (block / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise PathError(f"{sta} failed at {corner}: {log.strip()[-400:]}")
    faults = timing.check_log(log, corner)
    if faults:
        raise PathError("; ".join(faults[:10]))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olhvsynth.block.path_check",
                                     description="Worst setup path at ss and hold path at ff recomputed "
                                                 "stage by stage from the Liberty.")
    parser.add_argument("block", help="folder with 6_final.v and 6_final.spef (build/block)")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--sdc", default="block/olhv_block.sdc")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--reports-only", action="store_true", help="check the reports already in the folder")
    arguments = parser.parse_args(argv)

    faults = []
    try:
        driver = driving_cell(arguments.sdc)
        for corner, (kind, name) in PATHS.items():
            if arguments.reports_only:
                report = Path(arguments.block) / f"{name}.rpt"
            else:
                report = run_sta(arguments.block, corner, arguments.lib_dir, arguments.sdc, arguments.sta)
            comparisons, stages = check_report(report, Path(arguments.lib_dir) / timing.CORNERS[corner], kind, driver)
            faults += [comparison for comparison in comparisons if not comparison.passes]
            worst = largest(comparisons)
            print(f"path_check: {corner} {stages} cell stages, {len(comparisons)} figures, largest difference "
                  f"{worst.difference:+.4f} ns ({worst.share:.0%} of its limit) in {worst.kind} at {worst.where}")
    except PathError as error:
        print(f"path_check: {error}", file=sys.stderr)
        return 1

    for comparison in faults:
        print(f"path_check: {comparison.describe()}", file=sys.stderr)
    print(f"path_check: {'FAIL' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

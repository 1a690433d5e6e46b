"""Placement: a gate order shared by P and N, with diffusion shared between neighbours wherever it can be."""

import dataclasses
import itertools
import math

from .geometry import LayoutError, halves, landing

# Six columns of N and P fingers need 6! x 4^6 = 2,949,120 orders, so every such cell still places.
LIMIT = 3_000_000
OPTION = "--placer-limit"


class PlaceError(LayoutError):
    def __init__(self, message, examined=0, needed=None):
        super().__init__(message)
        self.examined = examined
        self.needed = needed


@dataclasses.dataclass(frozen=True)
class Side:
    """One finger in a column, turned so that left and right name its diffusion nets."""

    finger: object
    left: str
    right: str


@dataclasses.dataclass
class Column:
    n: Side = None
    p: Side = None
    x: int = 0          # gate centre, nm
    length: int = 0     # drawn pitch length: the longest gate in the column

    def side(self, kind):
        return self.n if kind == "n" else self.p

    def edges(self, grid):
        left, right = halves(self.length, grid)
        return self.x - left, self.x + right

    @property
    def gate(self):
        return (self.n or self.p).finger.gate


@dataclasses.dataclass(frozen=True)
class Node:
    """A source or drain region of one diffusion strip."""

    kind: str
    x: int              # contact centre, nm
    net: str
    contacted: bool


@dataclasses.dataclass(frozen=True)
class Strip:
    kind: str
    left: int           # diffusion edges, nm
    right: int
    sides: tuple
    nodes: tuple
    gates: tuple        # (left, right) gate edges of each side, nm


@dataclasses.dataclass
class Placement:
    columns: list
    breaks: int
    width: int          # nm from the left edge to the last diffusion margin, before rounding to sites
    strips: list
    examined: int = 0   # orders generated, pruned or not


def pair_columns(fingers):
    """Columns by gate net: an N and a P finger with the same gate share one column."""
    by_gate = {}
    for finger in fingers:
        by_gate.setdefault(finger.gate, {"n": [], "p": []})[finger.kind].append(finger)
    columns = []
    for gate in sorted(by_gate):
        n, p = by_gate[gate]["n"], by_gate[gate]["p"]
        for a, b in itertools.zip_longest(n, p):
            columns.append((a, b))
    return columns


def orientations(finger):
    if finger is None:
        return [None]
    turns = [Side(finger, finger.source, finger.drain)]
    if finger.source != finger.drain:
        turns.append(Side(finger, finger.drain, finger.source))
    return turns


def order_count(pairs):
    """Permutations of the columns times the turns of every finger in them."""
    count = math.factorial(len(pairs))
    for n, p in pairs:
        count *= len(orientations(n)) * len(orientations(p))
    return count


def orders(pairs):
    """Every order in a fixed sequence: permutations in turn, and within each one every choice of turns."""
    for order in itertools.permutations(range(len(pairs))):
        choices = [list(itertools.product(orientations(pairs[i][0]), orientations(pairs[i][1]))) for i in order]
        yield from itertools.product(*choices)


def evaluate(sequence, degree, template):
    """The best of the orders given as (breaks, width, columns), or None if there were none, and how many
    orders were examined. Fewest breaks wins, then the narrowest, and a tie goes to the earlier order."""
    best, examined = None, 0
    for turned in sequence:
        examined += 1
        columns = [Column(n=n, p=p) for n, p in turned]
        breaks = count_breaks(columns)
        if best and breaks > best[0]:
            continue
        width = lay_out(columns, degree, template)
        if not best or (breaks, width) < best[:2]:
            best = (breaks, width, columns)
    return best, examined


def place(fingers, cell, template, limit=LIMIT):
    """The best of every order. A cell with more than `limit` orders raises PlaceError before any is examined."""
    pairs = pair_columns(fingers)
    if not pairs:
        return Placement([], 0, 0, [])
    needed = order_count(pairs)
    if needed > limit:
        plural = "s" if len(pairs) > 1 else ""
        raise PlaceError(f"{cell.name}: {needed:,} orders for {len(pairs)} column{plural} are more than the placer's "
                         f"limit of {limit:,}; the limit can be raised with {OPTION}", needed=needed)
    degree = net_degrees(fingers, cell)
    (breaks, width, columns), examined = evaluate(orders(pairs), degree, template)
    return Placement(columns, breaks, width, strips(columns, degree, template), examined)


def count_breaks(columns):
    breaks = 0
    for kind in "np":
        previous = None
        for column in columns:
            side = column.side(kind)
            if side is None:
                previous = None
                continue
            if previous is not None and previous.right != side.left:
                breaks += 1
            previous = side
    return breaks


def net_degrees(fingers, cell):
    """How many terminals each net has; a gate or a port counts as many."""
    degree = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            degree[net] = degree.get(net, 0) + 1
    for net in [finger.gate for finger in fingers] + list(cell.ports):
        degree[net] = degree.get(net, 0) + 10
    return degree


def shares(left, right):
    return left is not None and right is not None and left.right == right.left


def series(net, degree):
    """A net that only joins two fingers in series needs no contact where they share diffusion."""
    return degree.get(net, 0) == 2


def contact_gap(finger, rules):
    """Gate edge to contact edge beside a finger.

    A finger narrower than a contact landing gets its diffusion widened around the contact, and
    that step must keep Gat_d from the gate, as the kit's own narrow devices do.
    """
    if finger.width >= landing(rules):
        return rules["Cnt_f"]
    return max(rules["Cnt_f"], rules["Gat_d"] + rules["Cnt_c"])


def column_gap(column, rules):
    """The contact distance of a whole column, so that its N and P contacts of one net line up."""
    return max(contact_gap(side.finger, rules) for side in (column.n, column.p) if side)


def end_reach(column, rules):
    """Gate edge to the end of the diffusion past a contact."""
    return column_gap(column, rules) + rules["Cnt_a"] + rules["Cnt_c"]


def step_space(rules):
    """Gates either side of a step in diffusion width: the wider finger keeps Act_c past its gate
    and ends Gat_d before the narrower finger's gate."""
    return rules["Act_c"] + rules["Gat_d"]


def lay_out(columns, degree, template):
    """Set the gate centres from the left edge and return the width up to the right margin."""
    rules = template.rules
    margin = rules.snap_up(rules["Act_b"] // 2)
    x, previous = margin, None
    for column in columns:
        column.length = template.column_length([side.finger.length for side in (column.n, column.p) if side])
        space = 0
        for kind in "np":
            left, right = previous.side(kind) if previous else None, column.side(kind)
            if shares(left, right):
                contacted = column_gap(previous, rules) + rules["Cnt_a"] + column_gap(column, rules)
                space = max(space, rules["Gat_b1"] if series(left.right, degree) else contacted)
                if left.finger.width != right.finger.width:
                    space = max(space, step_space(rules))
            elif left and right:
                space = max(space, end_reach(previous, rules) + rules["Act_b"] + end_reach(column, rules))
            elif left:
                space = max(space, end_reach(previous, rules))
            elif right:
                space = max(space, end_reach(column, rules))
        if previous is not None:
            x += halves(previous.length, rules.grid)[1]
        x += space + halves(column.length, rules.grid)[0]
        column.x = x
        previous = column
    return x + halves(previous.length, rules.grid)[1] + end_reach(previous, rules) + margin


def strips(columns, degree, template):
    """The diffusion strips of each type, with the contact position and net of every node."""
    found = []
    for kind in "np":
        run = []
        for column in columns + [None]:
            side = column.side(kind) if column else None
            if run and not shares(run[-1][1], side):
                found.append(strip(kind, run, degree, template.rules))
                run = []
            if side:
                run.append((column, side))
    return found


def strip(kind, run, degree, rules):
    half = rules["Cnt_a"] // 2
    (first, first_side), (last, last_side) = run[0], run[-1]
    left_x = first.edges(rules.grid)[0] - column_gap(first, rules) - half
    right_x = last.edges(rules.grid)[1] + column_gap(last, rules) + half
    nodes = [Node(kind, left_x, first_side.left, True)]
    for (a, side_a), (b, _) in zip(run, run[1:]):
        left_edge, right_edge = a.edges(rules.grid)[1], b.edges(rules.grid)[0]
        middle = rules.snap_down((left_edge + right_edge) // 2)
        contacted = not series(side_a.right, degree)
        if contacted:
            # the contact keeps each column's own distance, which differs beside a narrow finger
            middle = min(max(middle, left_edge + column_gap(a, rules) + half), right_edge - column_gap(b, rules) - half)
        nodes.append(Node(kind, middle, side_a.right, contacted))
    nodes.append(Node(kind, right_x, last_side.right, True))
    edge = half + rules["Cnt_c"]
    gates = tuple(column.edges(rules.grid) for column, _ in run)
    return Strip(kind, left_x - edge, right_x + edge, tuple(side for _, side in run), tuple(nodes), gates)

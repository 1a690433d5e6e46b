"""Placement: a gate order shared by P and N, with diffusion shared between neighbours wherever it can be.

The fingers are split into stages that meet only at the supplies. A branch and bound search over the
column orders of each stage keeps the best order for every pair of stage ends, and a second one chains
the stages. Both count breaks first and then width, and a tie goes to the order found first.
"""

import dataclasses
import itertools

from ..kit import SUPPLIES
from .geometry import LayoutError, halves, landing
from .stages import column_count, finger_key, split

# C20_FA_MAJ3, the largest benchmark netlist, needs 81,274 search nodes, so this leaves a factor of 12
LIMIT = 1_000_000
# placements handed to the router, which keeps the one with the fewest Metal2 shapes
KEEP = 8
OPTION = "--placer-limit"


class PlaceError(LayoutError):
    def __init__(self, message, examined=0):
        super().__init__(message)
        self.examined = examined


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
    examined: int = 0   # search nodes of both searches, pruned or not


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


def spacing(previous, column, degree, rules):
    """Gate edge to gate edge between two neighbouring columns, or from the left margin where previous is None."""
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
    return space


def margin(rules):
    return rules.snap_up(rules["Act_b"] // 2)


def lay_out(columns, degree, template):
    """Set the gate centres from the left edge and return the width up to the right margin."""
    rules = template.rules
    x, previous = margin(rules), None
    for column in columns:
        column.length = template.column_length([side.finger.length for side in (column.n, column.p) if side])
        space = spacing(previous, column, degree, rules)
        if previous is not None:
            x += halves(previous.length, rules.grid)[1]
        x += space + halves(column.length, rules.grid)[0]
        column.x = x
        previous = column
    return x + halves(previous.length, rules.grid)[1] + end_reach(previous, rules) + margin(rules)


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


class Counter:
    """Search nodes examined in one cell, stopped at the limit."""

    def __init__(self, cell, limit):
        self.cell, self.limit, self.examined = cell, limit, 0

    def step(self):
        if self.examined >= self.limit:
            raise PlaceError(f"{self.cell}: the placer stopped at its limit of {self.limit:,} search nodes; "
                             f"the limit can be raised with {OPTION}", examined=self.examined)
        self.examined += 1


class Context:
    """What both searches share: rules, net degrees, the node count and the least cost of each kind of gap."""

    def __init__(self, template, degree, counter):
        rules = template.rules
        self.template, self.rules, self.degree, self.counter = template, rules, degree, counter
        self.margin = margin(rules)
        self.reach = rules["Cnt_f"] + rules["Cnt_a"] + rules["Cnt_c"]
        self.contacted = 2 * rules["Cnt_f"] + rules["Cnt_a"]
        self.uncontacted = min(rules["Gat_b1"], self.contacted)
        self.broken = 2 * self.reach + rules["Act_b"]


def joins(previous, column):
    """Breaks between two neighbouring columns."""
    if previous is None:
        return 0
    breaks = 0
    for kind in "np":
        left, right = previous.side(kind), column.side(kind)
        if left is not None and right is not None and left.right != right.left:
            breaks += 1
    return breaks


def end(column, which, rules):
    """What a neighbouring stage sees of one end of a column. Stages meet only on supplies, so any other
    net counts as one; a supply side keeps its width for the step rule."""
    key = []
    for side in (column.n, column.p):
        net = side and getattr(side, which)
        if side is None:
            key += ["-", 0]
        elif net in SUPPLIES:
            key += [net, side.finger.width]
        else:
            key += ["", 0]
    return tuple(key) + (column_gap(column, rules),)


@dataclasses.dataclass(eq=False)
class Choice:
    """One way to fill a column of a stage: a class of fingers of each type (or none), each turned."""

    gate: int
    n: int              # finger class, or -1
    p: int
    column: Column      # built with the first finger of each class
    left: tuple
    right: tuple
    reach: int          # gate edge to the end of its diffusion


@dataclasses.dataclass(eq=False)
class Order:
    """The best order found for a stage with one pair of ends."""

    columns: list
    breaks: int
    width: int          # the stage laid out alone
    span: int           # left gate edge of the first column to right gate edge of the last
    left: tuple
    right: tuple


class StageSearch:
    """Depth-first branch and bound over the column orders of one stage.

    Fingers that differ only in their device are one class, so their swaps are not searched, and an order
    whose last gate sorts before its first is left out, because its reversal costs the same and is searched.
    The best order is kept for every pair of end keys (see end), the reversal of each order included,
    together with up to `keep` - 1 more orders of the same cost found after it.
    """

    def __init__(self, stage, context, keep=1):
        self.context, self.keep = context, keep
        template, rules = context.template, context.rules
        groups = {}
        for finger in stage:
            groups.setdefault(finger_key(finger)[:6], []).append(finger)
        self.classes = list(groups)
        self.members = list(groups.values())
        self.nets = [key[2:4] for key in self.classes]
        self.lengths = [key[5] for key in self.classes]
        self.by_kind = [[index for index, key in enumerate(self.classes) if key[0] == kind] for kind in "np"]
        gates = sorted({finger.gate for finger in stage})
        self.gate_of = [gates.index(key[1]) for key in self.classes]

        # series nets of each type, as bits
        terminals = {}
        for finger in stage:
            for net in (finger.source, finger.drain):
                terminals.setdefault(net, []).append(finger.kind)
        series_nets = [net for net, kinds in sorted(terminals.items())
                       if series(net, context.degree) and len(kinds) == 2 and kinds[0] == kinds[1]]
        self.series = [sum(1 << bit for bit, net in enumerate(series_nets)
                           if net in self.nets[index] and terminals[net][0] == self.classes[index][0])
                       for index in range(len(self.classes))]

        # choices, gate by gate
        self.choices, self.lone, found = [], [], {}
        for gate_index, gate in enumerate(gates):
            kinds = {kind: [index for index in self.by_kind[kind == "p"] if self.classes[index][1] == gate]
                     for kind in "np"}
            count = {kind: sum(len(self.members[index]) for index in kinds[kind]) for kind in "np"}
            self.lone.append([max(0, count["n"] - count["p"]), max(0, count["p"] - count["n"])])
            pairs = list(itertools.product(kinds["n"], kinds["p"]))
            if count["n"] > count["p"]:
                pairs += [(index, -1) for index in kinds["n"]]
            if count["p"] > count["n"]:
                pairs += [(-1, index) for index in kinds["p"]]
            for n, p in pairs:
                for n_turn, p_turn in itertools.product(self.turns(n), self.turns(p)):
                    found[n, p, n_turn, p_turn] = len(self.choices)
                    self.choices.append(self.choice(gate_index, n, p, n_turn, p_turn, template, rules))
        self.flip = [found[n, p, n_turn and n_turn[::-1], p_turn and p_turn[::-1]]
                     for n, p, n_turn, p_turn in found]

        # children in the order they are tried: fewest breaks, then the least space, then a fixed index;
        # index -1 stands for the left end of the stage
        self.junction, self.after, degree = {}, {}, context.degree
        for previous in range(-1, len(self.choices)):
            column = self.choices[previous].column if previous >= 0 else None
            self.junction[previous] = [(joins(column, choice.column), spacing(column, choice.column, degree, rules))
                                       for choice in self.choices]
            self.after[previous] = sorted(range(len(self.choices)),
                                          key=lambda index: (*self.junction[previous][index], index))

        self.counts = [len(members) for members in self.members]
        self.left_lengths = [[0, 0] for _ in gates]
        for index, key in enumerate(self.classes):
            self.left_lengths[self.gate_of[index]][key[0] == "p"] += self.lengths[index] * self.counts[index]
        self.columns_left = column_count(stage)
        self.sequence, self.first = [], None
        self.best = {}
        self.version = 0
        self.thresholds = {}
        self.reachable_cache = {}
        self.graphs = {}
        self.bounds = {}

    def turns(self, index):
        if index < 0:
            return [None]
        low, high = self.nets[index]
        return [(low, high), (high, low)] if low != high else [(low, high)]

    def choice(self, gate, n, p, n_turn, p_turn, template, rules):
        sides = [None if index < 0 else Side(self.members[index][0], *turn)
                 for index, turn in ((n, n_turn), (p, p_turn))]
        column = Column(n=sides[0], p=sides[1])
        column.length = template.column_length([side.finger.length for side in sides if side])
        return Choice(gate, n, p, column, end(column, "left", rules), end(column, "right", rules),
                      end_reach(column, rules))

    def available(self, choice):
        counts = self.counts
        if choice.n >= 0 and not counts[choice.n] or choice.p >= 0 and not counts[choice.p]:
            return False
        if choice.n < 0:
            return self.lone[choice.gate][1] > 0
        if choice.p < 0:
            return self.lone[choice.gate][0] > 0
        return True

    def take(self, choice, step):
        for kind, index in enumerate((choice.n, choice.p)):
            if index >= 0:
                self.counts[index] -= step
                self.left_lengths[choice.gate][kind] -= step * self.lengths[index]
        if choice.n < 0:
            self.lone[choice.gate][1] -= step
        elif choice.p < 0:
            self.lone[choice.gate][0] -= step
        self.columns_left -= step

    def run(self):
        self.descend(-1, 0, self.context.margin)
        kept = sorted(entry for entries in self.best.values() for entry in entries)
        return [self.order(sequence, cost) for cost, _, sequence in kept]

    def order(self, sequence, cost):
        used = [0] * len(self.members)
        columns = []
        for index in sequence:
            choice = self.choices[index]
            sides = []
            for side, kind in ((choice.column.n, choice.n), (choice.column.p, choice.p)):
                if side is None:
                    sides.append(None)
                    continue
                sides.append(Side(self.members[kind][used[kind]], side.left, side.right))
                used[kind] += 1
            column = Column(n=sides[0], p=sides[1], length=choice.column.length)
            columns.append(column)
        first, last = self.choices[sequence[0]], self.choices[sequence[-1]]
        span = cost[1] - 2 * self.context.margin - first.reach - last.reach
        return Order(columns, cost[0], cost[1], span, first.left, last.right)

    def descend(self, previous, breaks, edge):
        context = self.context
        for index in self.after[previous]:
            choice = self.choices[index]
            if not self.available(choice):
                continue
            context.counter.step()
            joined, space = self.junction[previous][index]
            total, right = breaks + joined, edge + space + choice.column.length
            self.sequence.append(index)
            self.take(choice, 1)
            if previous < 0:
                self.first = choice
            if not self.columns_left:
                if choice.gate >= self.first.gate:
                    self.register(total, right + choice.reach + context.margin)
            elif self.promising(index, total, right):
                self.descend(index, total, right)
            self.take(choice, -1)
            self.sequence.pop()

    def register(self, breaks, width):
        """Keep the order, and its reversal, where it beats what is kept for its ends or ties with it."""
        forward = tuple(self.sequence)
        backward = tuple(self.flip[index] for index in reversed(forward))
        cost = (breaks, width)
        for sequence in (forward, backward):
            key = (self.choices[sequence[0]].left, self.choices[sequence[-1]].right)
            kept = self.best.get(key)
            if kept is None or cost < kept[0][0]:
                self.best[key] = [(cost, self.version, sequence)]
            elif cost == kept[0][0] and len(kept) < self.keep and all(sequence != entry[2] for entry in kept):
                kept.append((cost, self.version, sequence))
            else:
                continue
            self.version += 1

    def promising(self, last, breaks, edge):
        """False where no order below can beat what is kept for any end it can still have."""
        # the lone columns left follow from the counts, so the counts name what is left
        counts = tuple(self.counts)
        reach = self.reachable(counts)
        if not reach:
            return False
        threshold = self.threshold(self.first.left, reach)
        if threshold is None:
            return True
        key = (counts, last)
        more = self.bounds.get(key)
        if more is None:
            more = self.bounds[key] = self.bound(self.choices[last])
        return ((breaks + more[0], edge + more[1]), 0) < threshold

    def reachable(self, counts):
        """End keys of the columns that can still come last."""
        key = (self.first.gate, counts)
        found = self.reachable_cache.get(key)
        if found is None:
            found = frozenset(choice.right for choice in self.choices
                              if choice.gate >= self.first.gate and self.available(choice))
            self.reachable_cache[key] = found
        return found

    def threshold(self, left, reach):
        """What an order must beat to be kept for one of these ends: (cost, 1) where a tie still has
        room and (cost, 0) where it has not, the worst of them, or None while one has nothing kept."""
        cached = self.thresholds.get((left, reach))
        if cached and cached[0] == self.version:
            return cached[1]
        worst = None
        for right in reach:
            kept = self.best.get((left, right))
            if kept is None:
                worst = None
                break
            bar = (kept[0][0], int(len(kept) < self.keep))
            worst = max(worst, bar) if worst else bar
        self.thresholds[left, reach] = (self.version, worst)
        return worst

    def bound(self, last):
        """The least breaks and width that the columns left add after the last one, up to the right margin."""
        context = self.context
        least = [self.trails(kind, last) for kind in (0, 1)]
        left = self.columns_left
        gaps = min(left, max(least))

        # uncontacted: a series net of each type shared in one gap, or a gap beside a lone column
        lone = sum(map(sum, self.lone))
        shared = [0, 0]
        for kind in (0, 1):
            bits = 0
            for index in self.by_kind[kind]:
                if self.counts[index]:
                    bits |= self.series[index]
            shared[kind] = bits.bit_count()
        beside_lone = 2 * lone + (last.n < 0 or last.p < 0)
        cheap = min(left - gaps, min(shared) + beside_lone)
        lengths = sum(max(pair) for pair in self.left_lengths)
        width = (lengths + gaps * context.broken + cheap * context.uncontacted
                 + (left - gaps - cheap) * context.contacted + context.reach + context.margin)
        return sum(least), width

    def trails(self, kind, last):
        """Breaks still to come in one type: each trail of the remaining fingers past the first starts with
        a break, unless it follows a lone column of the other type."""
        counts = tuple(self.counts[index] for index in self.by_kind[kind])
        graph = self.graphs.get((kind, counts))
        if graph is None:
            graph = self.graphs[kind, counts] = self.graph(kind, counts)
        trails, nets = graph
        if not trails:
            return 0
        # the first trail costs nothing where the last column has no side of this type, or where a trail
        # of the fewest can start at the net it ends on
        side = last.column.p if kind else last.column.n
        if side is None:
            free = 1
        else:
            degree, odd = nets.get(side.right, (0, 0))
            free = 1 if degree and (degree & 1 or not odd) else 0
        other = sum(lone[1 - kind] for lone in self.lone)
        return max(0, trails - free - other)

    def graph(self, kind, counts):
        """The least trails that cover the remaining fingers of one type, and the degree of each net with
        the odd nets of its component."""
        owner, degree = {}, {}

        def root(net):
            while owner[net] != net:
                owner[net] = owner[owner[net]]
                net = owner[net]
            return net

        for index, count in zip(self.by_kind[kind], counts):
            if not count:
                continue
            low, high = self.nets[index]
            for net in (low, high):
                degree[net] = degree.get(net, 0) + count
                owner.setdefault(net, net)
            owner[root(low)] = root(high)
        odd = {}
        for net, count in degree.items():
            odd[root(net)] = odd.get(root(net), 0) + (count & 1)
        trails = sum(max(1, count // 2) for count in odd.values())
        return trails, {net: (count, odd[root(net)]) for net, count in degree.items()}


class ChainSearch:
    """Depth-first branch and bound over the order of the stages and the kept order of each.

    The bound is the least cost of the stages still to come over their kept orders, worked out once
    for each set of stages and end key. A chain whose first stage sorts after its last is left out, because its
    reversal costs the same. The search keeps up to `keep` chains of the fewest breaks and sites,
    narrowest first.
    """

    def __init__(self, kept, context, keep):
        self.kept, self.context, self.keep = kept, context, keep
        # orders of one stage with the same ends cost the same, so the bound needs the first of them only
        self.leaders = []
        for orders in kept:
            first = {}
            for order in orders:
                first.setdefault((order.left, order.right), order)
            self.leaders.append(list(first.values()))
        self.junctions = {}
        self.rests = {}
        self.found = []
        self.number = 0

    def run(self):
        self.chain, self.stages = [], []
        self.descend(None, 0, self.context.margin, (1 << len(self.kept)) - 1)
        return [chain for _, _, chain in self.found]

    def junction(self, previous, order):
        key = (id(previous), id(order))
        if key not in self.junctions:
            left = previous.columns[-1] if previous else None
            right = order.columns[0]
            context = self.context
            self.junctions[key] = (joins(left, right), spacing(left, right, context.degree, context.rules))
        return self.junctions[key]

    def children(self, previous, mask):
        for stage, orders in enumerate(self.leaders):
            if mask >> stage & 1:
                for order in orders:
                    yield stage, order, self.junction(previous, order)

    def rest(self, previous, mask):
        """The least (breaks, width) that the stages of mask add after previous, up to the right margin.
        Stages meet only on supplies, so this depends on previous only through its end key."""
        key = (mask, previous.right)
        if key not in self.rests:
            context = self.context
            if not mask:
                least = (0, end_reach(previous.columns[-1], context.rules) + context.margin)
            else:
                least = None
                for stage, order, (joined, space) in self.children(previous, mask):
                    context.counter.step()
                    tail = self.rest(order, mask & ~(1 << stage))
                    cost = (joined + order.breaks + tail[0], space + order.span + tail[1])
                    least = cost if least is None else min(least, cost)
            self.rests[key] = least
        return self.rests[key]

    def descend(self, previous, breaks, edge, mask):
        context = self.context
        children = sorted((*self.junction(previous, order), stage, position)
                          for stage in range(len(self.kept)) if mask >> stage & 1
                          for position, order in enumerate(self.kept[stage]))
        for joined, space, stage, position in children:
            context.counter.step()
            order = self.kept[stage][position]
            total, right = breaks + joined + order.breaks, edge + space + order.span
            rest = mask & ~(1 << stage)
            self.chain.append(order)
            self.stages.append(stage)
            first = self.stages[0]
            if not rest:
                if self.canonical(first, stage, order):
                    last = order.columns[-1]
                    self.offer(total, right + end_reach(last, context.rules) + context.margin)
            elif rest >> (first + 1):
                tail = self.rest(order, rest)
                if self.worth(total + tail[0], right + tail[1]):
                    self.descend(order, total, right, rest)
            self.stages.pop()
            self.chain.pop()

    def canonical(self, first, last, order):
        """One of each chain and its reversal: the first stage before the last, or for a single stage
        the order whose left end sorts after its right, which puts supplies on the left."""
        if len(self.kept) == 1:
            return order.left >= order.right
        return first < last

    def key(self, breaks, width):
        return breaks, self.context.template.sites(width), width

    def worth(self, breaks, width):
        """False where no chain below can join the kept ones: ties go to the chain found first."""
        if not self.found:
            return True
        key = self.key(breaks, width)
        if key[:2] > self.found[0][0][:2]:
            return False
        return len(self.found) < self.keep or key < self.found[-1][0]

    def offer(self, breaks, width):
        key = self.key(breaks, width)
        if self.found and key[:2] > self.found[0][0][:2]:
            return
        if self.found and key[:2] < self.found[0][0][:2]:
            self.found = []
        place = len(self.found)
        while place and self.found[place - 1][0] > key:
            place -= 1
        self.found.insert(place, (key, self.number, list(self.chain)))
        self.number += 1
        del self.found[self.keep:]


def placements(fingers, cell, template, limit=LIMIT, keep=KEEP):
    """The placements of the fewest breaks and then sites, narrowest first and then in the order found,
    at most `keep` of them and each with columns of its own. A search that needs more than `limit`
    nodes stops with PlaceError."""
    if keep < 1:
        raise ValueError(f"{cell.name}: keep must be 1 or more, not {keep}")
    if not fingers:
        return [Placement([], 0, 0, [])]
    degree = net_degrees(fingers, cell)
    context = Context(template, degree, Counter(cell.name, limit))
    kept = [StageSearch(stage, context, keep).run() for stage in split(fingers)]
    found = []
    for chain in ChainSearch(kept, context, keep).run():
        columns = [Column(n=column.n, p=column.p) for order in chain for column in order.columns]
        width = lay_out(columns, degree, template)
        found.append(Placement(columns, count_breaks(columns), width, strips(columns, degree, template),
                               context.counter.examined))
    return found


def place(fingers, cell, template, limit=LIMIT):
    """The best placement: fewest breaks, then sites, then nm, and the first found among equals."""
    return placements(fingers, cell, template, limit)[0]

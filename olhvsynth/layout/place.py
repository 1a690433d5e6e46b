"""Placement: a gate order shared by P and N, with diffusion shared between neighbours wherever it can be.

The fingers are split into stages that meet only at the supplies, and a gate's lone NMOS and PMOS
fingers are kept in one stage so that they can share columns. A branch and bound search over the
column orders of each stage keeps the best order for every pair of stage ends, and dynamic programming
over the stages left and the end of the last one chains the stages. Both count breaks first and then
width, and a tie goes to the order that comes first in a fixed order of the children.
"""

import dataclasses
import heapq
import itertools

from ..kit import SUPPLIES
from .geometry import LayoutError, halves, landing
from .stages import column_count, finger_key, split

# C20_FA_MAJ3, the largest benchmark netlist, needs 63,968 search nodes, so this leaves a factor of 15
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


def apart(column, which):
    """A copy of a stage's end column whose nets on that end, supplies aside, meet no other stage's."""
    sides = []
    for side in (column.n, column.p):
        if side is not None and getattr(side, which) not in SUPPLIES:
            side = dataclasses.replace(side, **{which: "\0" + which})
        sides.append(side)
    return Column(n=sides[0], p=sides[1], length=column.length)


def classes(signatures):
    """Each key mapped to the number of its signature, numbered in order of first use."""
    numbers = {}
    return {key: numbers.setdefault(signature, len(numbers)) for key, signature in signatures.items()}


class ChainSearch:
    """Dynamic programming over the stages still to place and the end of the last one, and a best-first
    walk over the chains that its values guide.

    Stages meet only on supplies, so what the rest of a chain costs depends on the last stage only through
    its end key. End keys that meet every other end alike are one class, and stages whose kept orders join
    the same classes at the same cost over their own least are one group, so a value is worked out once for
    each count of every group and end class. A chain whose first stage sorts after its last is left out,
    because its reversal costs the same. The counts therefore tell the stages after the first from those
    before it, and only one after it can end the chain.

    The values are exact, so the walk takes the chains in order of breaks, then width, then the junction,
    stage and position of each order in turn, which is the order in which a depth-first search over the
    same children would find them. It stops after `keep` chains or at the first with more breaks or sites
    than the best.
    """

    def __init__(self, kept, context, keep):
        self.kept, self.context, self.keep = kept, context, keep
        rules, degree = context.rules, context.degree

        # junctions of every pair of end keys
        rights, lefts = {}, {}
        for orders in kept:
            for order in orders:
                rights.setdefault(order.right, apart(order.columns[-1], "right"))
                lefts.setdefault(order.left, apart(order.columns[0], "left"))
        meet = {(right, left): (joins(rights[right], lefts[left]), spacing(rights[right], lefts[left], degree, rules))
                for right in rights for left in lefts}
        start = {left: (0, spacing(None, lefts[left], degree, rules)) for left in lefts}
        finish = {right: end_reach(rights[right], rules) + context.margin for right in rights}

        # classes of end keys
        right_class = classes({right: (tuple(meet[right, left] for left in lefts), finish[right]) for right in rights})
        left_class = classes({left: (tuple(meet[right, left] for right in rights), start[left]) for left in lefts})
        self.meets, self.starts, self.finishes = {}, {}, {}
        for (right, left), junction in meet.items():
            self.meets.setdefault(right_class[right], {})[left_class[left]] = junction
        for left, junction in start.items():
            self.starts[left_class[left]] = junction
        for right, reach in finish.items():
            self.finishes[right_class[right]] = reach

        # groups of stages alike
        self.ends = [[(left_class[order.left], right_class[order.right]) for order in orders] for orders in kept]
        self.least = [min((order.breaks, order.span) for order in orders) for orders in kept]
        profiles, self.group = {}, []
        for orders, ends, (breaks, span) in zip(kept, self.ends, self.least):
            profile = tuple(sorted({(*pair, order.breaks - breaks, order.span - span)
                                    for order, pair in zip(orders, ends)}))
            self.group.append(profiles.setdefault(profile, len(profiles)))
        self.profiles = list(profiles)
        self.values = {}

    def value(self, counts, last):
        """The least (breaks, width) that the stages of counts add after the end class last, up to the
        right margin and over their own least, or None where none of them can come last. counts holds
        two numbers for each group, of the stages before the first of the chain and of those after it."""
        key = (counts, last)
        if key in self.values:
            return self.values[key]
        left = sum(counts)
        least = None
        if not left:
            least = (0, self.finishes[last])
        elif any(counts[1::2]):
            for slot, count in enumerate(counts):
                # the last stage must come after the first
                if not count or (left == 1 and not slot & 1):
                    continue
                rest = counts[:slot] + (count - 1,) + counts[slot + 1:]
                for left_end, right_end, breaks, span in self.profiles[slot >> 1]:
                    self.context.counter.step()
                    tail = self.value(rest, right_end)
                    if tail is None:
                        continue
                    joined, space = self.meets[last][left_end]
                    cost = (joined + breaks + tail[0], space + span + tail[1])
                    if least is None or cost < least:
                        least = cost
        self.values[key] = least
        return least

    def slot(self, stage, first):
        return 2 * self.group[stage] + (stage > first)

    def run(self):
        count, found, best = len(self.kept), [], None
        floor = tuple(map(sum, zip(*self.least)))
        queue = self.extend([], (), (1 << count) - 1, (0, self.context.margin, None, None, None, floor))
        while queue:
            breaks, width, sequence, mask, state = heapq.heappop(queue)
            key = (breaks, self.context.template.sites(width))
            if best is not None and key > best:
                break
            if mask:
                self.extend(queue, sequence, mask, state)
                continue
            found.append([self.kept[stage][position] for _, _, stage, position in sequence])
            best = best or key
            if len(found) == self.keep:
                break
        return found

    def extend(self, queue, sequence, mask, state):
        """Queue every chain one stage longer, each under the least cost of a whole chain that starts with it.
        floor is the least that the stages of mask cost on their own."""
        breaks, edge, first, counts, last, floor = state
        single = len(self.kept) == 1
        for stage, orders in enumerate(self.kept):
            if not mask >> stage & 1:
                continue
            if first is None:
                counted = [0] * (2 * len(self.profiles))
                for other in range(len(self.kept)):
                    if other != stage:
                        counted[self.slot(other, stage)] += 1
                rest = tuple(counted)
            else:
                slot = self.slot(stage, first)
                rest = counts[:slot] + (counts[slot] - 1,) + counts[slot + 1:]
            own = self.least[stage]
            rest_floor = (floor[0] - own[0], floor[1] - own[1])
            for position, order in enumerate(orders):
                self.context.counter.step()
                # one stage alone: the order with supplies on the left stands for its reversal
                if single and order.left < order.right:
                    continue
                left_end, right_end = self.ends[stage][position]
                tail = self.value(rest, right_end)
                if tail is None:
                    continue
                joined, space = self.starts[left_end] if last is None else self.meets[last][left_end]
                total, right = breaks + joined + order.breaks, edge + space + order.span
                heapq.heappush(queue, (total + rest_floor[0] + tail[0], right + rest_floor[1] + tail[1],
                                       sequence + ((joined, space, stage, position),), mask & ~(1 << stage),
                                       (total, right, stage if first is None else first, rest, right_end,
                                        rest_floor)))
        return queue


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

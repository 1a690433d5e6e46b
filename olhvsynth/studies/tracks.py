"""Metal1 track demand of a gate order against the free track rows of the row."""

import dataclasses
import tomllib
from pathlib import Path

from ..kit import SUPPLIES

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "template" / "track_study.toml"
GROUPS = ("n", "gap", "p")
CONTACT_GROUPS = ("n_supply", "n_signal", "p_supply", "p_signal")

# Positions count eighths of a column step: node i sits at 8 i and column i at 8 i + 4. At a break
# the two contacts sit at 8 i - 2 and 8 i + 2, so the nets either side never share a cut.
NODE, COLUMN, SIDE = 8, 4, 2


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    pitch: int
    tracks: int
    rail_width: int
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    metal_width: int            # M1_a
    metal_space: int            # M1_b
    contact: int                # Cnt_a
    contact_space: int          # Cnt_b
    active_enclosure: int       # Cnt_c
    metal_end: int              # M1_c1
    poly_contact_space: int     # Cnt_e

    @property
    def height(self):
        return self.pitch * self.tracks

    @classmethod
    def from_template(cls, template, tracks=None, nmos_row=None):
        # other heights keep the template's end caps and gap, and PMOS takes the rest as in template.build
        rules = template.rules
        tracks = tracks or template.tracks
        nmos_row = nmos_row or template.n_top - template.n_bottom
        end = template.height - template.p_top
        n_top = template.n_bottom + nmos_row
        return cls(
            pitch=template.track_pitch, tracks=tracks, rail_width=template.rail_width,
            n_bottom=template.n_bottom, n_top=n_top, p_bottom=n_top + template.gap,
            p_top=tracks * template.track_pitch - end,
            metal_width=rules["M1_a"], metal_space=rules["M1_b"], contact=rules["Cnt_a"],
            contact_space=rules["Cnt_b"], active_enclosure=rules["Cnt_c"], metal_end=rules["M1_c1"],
            poly_contact_space=rules["Cnt_e"],
        )


def contact_counts(contacts):
    if isinstance(contacts, int):
        counts = dict.fromkeys(CONTACT_GROUPS, contacts)
    else:
        counts = dict(contacts)
        if set(counts) != set(CONTACT_GROUPS):
            raise ValueError(f"contact counts need exactly {', '.join(CONTACT_GROUPS)}")
    for group, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{group}: {count!r} contacts, need a whole number of at least 1")
    return counts


def contact_blocks(row, counts):
    def stack(count):
        return count * row.contact + (count - 1) * row.contact_space

    for kind, bottom, top in (("n", row.n_bottom, row.n_top), ("p", row.p_bottom, row.p_top)):
        for side in ("supply", "signal"):
            need = stack(counts[f"{kind}_{side}"]) + 2 * row.active_enclosure
            if need > top - bottom:
                raise ValueError(f"{counts[f'{kind}_{side}']} contacts need {need} nm, the {kind.upper()} row is {top - bottom} nm")

    # Metal1 over each contact group, (bottom, top); supply groups run into their rail
    enclosure, end, rail = row.active_enclosure, row.metal_end, row.rail_width // 2
    return [
        (-rail, row.n_bottom + enclosure + stack(counts["n_supply"]) + end),
        (row.n_top - enclosure - stack(counts["n_signal"]) - end, row.n_top - enclosure + end),
        (row.p_bottom + enclosure - end, row.p_bottom + enclosure + stack(counts["p_signal"]) + end),
        (row.p_top - enclosure - stack(counts["p_supply"]) - end, row.height + rail),
    ]


def free_rows(row, contacts=1):
    """Track rows open to a horizontal Metal1 wire, as {"n": [...], "gap": [...], "p": [...]}.

    Supply contacts sit at the rail side of their diffusion and all others at the gap side, with
    `contacts` rows of contacts in every group (or a count per group name). A gap row counts only if
    a gate contact centred on it also keeps Cnt_e to both diffusions.
    """
    if not isinstance(row, Row):
        row = Row.from_template(row)
    blocks = contact_blocks(row, contact_counts(contacts))
    rows = {group: [] for group in GROUPS}
    for track in range(row.tracks + 1):
        y = track * row.pitch
        low = y - row.metal_width // 2
        high = low + row.metal_width
        if any(low < top + row.metal_space and high > bottom - row.metal_space for bottom, top in blocks):
            continue
        if row.n_bottom < y < row.n_top:
            rows["n"].append(track)
        elif row.p_bottom < y < row.p_top:
            rows["p"].append(track)
        elif row.n_top <= y <= row.p_bottom:
            contact_low = y - row.contact // 2
            if contact_low >= row.n_top + row.poly_contact_space and contact_low + row.contact <= row.p_bottom - row.poly_contact_space:
                rows["gap"].append(track)
    return rows


@dataclasses.dataclass(frozen=True)
class Order:
    """Gates are (NMOS net, PMOS net) per column. A node holds one net, or (left, right) at a break."""

    name: str
    gates: tuple
    n: tuple
    p: tuple
    ports: frozenset = frozenset()

    def __post_init__(self):
        if not self.gates:
            raise ValueError(f"{self.name}: no columns")
        for kind in "np":
            nodes = getattr(self, kind)
            if len(nodes) != len(self.gates) + 1:
                raise ValueError(f"{self.name}: {len(self.gates)} columns need {len(self.gates) + 1} {kind.upper()} nodes, not {len(nodes)}")
            for index, entry in enumerate(nodes):
                if len(entry) not in (1, 2) or not all(entry):
                    raise ValueError(f"{self.name}: {kind.upper()} node {index} is {entry!r}")
                if len(entry) == 2 and index in (0, len(self.gates)):
                    raise ValueError(f"{self.name}: {kind.upper()} node {index} is an end and cannot break")

    def devices(self, kind):
        nodes = getattr(self, kind)
        found = []
        for index, pair in enumerate(self.gates):
            gate = pair[0] if kind == "n" else pair[1]
            found.append((gate, tuple(sorted((nodes[index][-1], nodes[index + 1][0])))))
        return found


def parse_order(name, gates, n, p, ports=()):
    # "CLKB/CLK" is a split column with the NMOS gate first, "P1|P3" a break
    def column(text):
        parts = text.split("/")
        if len(parts) == 1:
            parts = parts * 2
        if len(parts) != 2 or not all(part.strip() for part in parts):
            raise ValueError(f"{name}: gate '{text}' is not NET or NMOS/PMOS")
        return tuple(part.strip() for part in parts)

    def node(text):
        return tuple(part.strip() for part in text.split("|"))

    return Order(name, tuple(column(text) for text in gates), tuple(node(text) for text in n),
                 tuple(node(text) for text in p), frozenset(ports))


def where(position):
    index, rest = divmod(position + SIDE, NODE)
    return {0: f"node {index} left", 2: f"node {index}", 4: f"node {index} right", 6: f"column {index}"}[rest]


def terminals(order):
    """Metal1 terminals per signal net as (position, kind): n or p for a source or drain contact, g for
    the gate contact of a shared column, gn and gp for the two of a split column.

    An internal series net (on one node and nowhere else) has no contact. Supply nets are left out,
    because their rail is their wire.
    """
    seen = {}
    for kind in "np":
        for entry in getattr(order, kind):
            for net in entry:
                seen[net] = seen.get(net, 0) + 1
    gated = {net for pair in order.gates for net in pair}
    last = len(order.gates)

    found = {}
    for kind in "np":
        for index, entry in enumerate(getattr(order, kind)):
            if len(entry) == 1:
                net = entry[0]
                series = 0 < index < last and seen[net] == 1 and net not in gated and net not in order.ports
                if net not in SUPPLIES and not series:
                    found.setdefault(net, []).append((NODE * index, kind))
            else:
                for net, position in zip(entry, (NODE * index - SIDE, NODE * index + SIDE)):
                    if net not in SUPPLIES:
                        found.setdefault(net, []).append((position, kind))
    for index, (n_gate, p_gate) in enumerate(order.gates):
        position = NODE * index + COLUMN
        places = [(n_gate, "g")] if n_gate == p_gate else [(n_gate, "gn"), (p_gate, "gp")]
        for net, kind in places:
            if net not in SUPPLIES:
                found.setdefault(net, []).append((position, kind))
    return found


@dataclasses.dataclass
class Demand:
    total: int              # most wires and lone gate contacts at one cut
    total_cut: int
    groups: dict            # most rows per group under the assignment, None if no assignment exists
    group_cuts: dict
    assignment: dict        # net to "n", "gap", "p", or "n+p at POSITION" for a net split over both sides
    wires: dict             # net to (left, right) position

    def fits(self, free):
        if self.groups is None:
            return False
        counts = counts_of(free)
        return all(self.groups[group] <= counts[group] for group in GROUPS)


def counts_of(free):
    return {group: len(rows) if isinstance(rows, (list, tuple)) else rows for group, rows in free.items()}


def demand(order, free=None):
    """Largest number of horizontal Metal1 wires across any vertical cut of the order.

    Every signal net runs from its leftmost to its rightmost terminal. The total counts these wires and
    the gate contacts of nets without one, since a lone gate contact still holds a gap row. The groups
    come from giving every wire a side (see `options`). Given `free`, the least overflow wins, then the
    fewest rows in all. Rows inside a group and the jogs between them are left to the router.
    """
    places = terminals(order)
    cuts = sorted({NODE * index for index in range(len(order.gates) + 1)}
                  | {NODE * index + COLUMN for index in range(len(order.gates))}
                  | {position for spots in places.values() for position, _ in spots})
    slot = {position: index for index, position in enumerate(cuts)}

    wires = {}
    for net, spots in places.items():
        positions = [position for position, _ in spots]
        if min(positions) < max(positions):
            wires[net] = (min(positions), max(positions))

    base = {group: [0] * len(cuts) for group in GROUPS}
    owners = {}
    for net, spots in places.items():
        if net in wires:
            continue
        for position, kind in spots:
            if kind.startswith("g"):
                base["gap"][slot[position]] += 1
        if {"n", "p"} <= {kind for _, kind in spots}:
            owners[spots[0][0]] = net

    total, total_cut = -1, 0
    for index, position in enumerate(cuts):
        count = base["gap"][index] + sum(left <= position <= right for left, right in wires.values())
        if count > total:
            total, total_cut = count, position

    choices = {net: options(net, places, slot) for net in wires}
    limits = counts_of(free) if free is not None else None
    cover = {net: [slot[position] for position in cuts if left <= position <= right] for net, (left, right) in wires.items()}
    best = search(wires, cover, choices, base, owners, order_pairs(order), limits)
    if best is None:
        return Demand(total, total_cut, None, None, {}, wires)
    loads, assignment = best
    groups = {group: max(loads[group]) for group in GROUPS}
    group_cuts = {group: cuts[loads[group].index(groups[group])] for group in GROUPS}
    return Demand(total, total_cut, groups, group_cuts, assignment, wires)


def order_pairs(order):
    # lower and upper gate net of each split column; two gap wires cannot swap rows on one layer
    return {(n_gate, p_gate) for n_gate, p_gate in order.gates if n_gate != p_gate}


def options(net, places, slot):
    """The sides a net may take, as (label, rows loaded per group, fixed gap crossings, gap span or None,
    crossings to choose one from or None).

    Over NMOS: the wire reaches its gate contacts by jogging up and each PMOS contact by a strip through
    the gap. Over PMOS likewise. In the gap: the wire reaches both diffusions by jogs. Split: one wire
    over each diffusion, joined by one strip through the gap at a cut where no other net has a contact.
    Every strip through the gap takes the whole gap at its cut and must not pass another net's contact.
    The NMOS gate net of a split column has the lower contact, so it never comes from the PMOS side,
    and the PMOS gate net never from the NMOS side.
    """
    spots = places[net]
    kinds = {kind for _, kind in spots}
    at = {kind: {position for position, found in spots if found == kind} for kind in ("n", "p", "g", "gn", "gp")}
    gates = sorted(at["g"] | at["gn"] | at["gp"])
    taken = {position for name, found in places.items() if name != net for position, _ in found}
    others = {kind: {position for name, found in places.items() if name != net
                     for position, side in found if side == kind} for kind in "np"}

    def rows(left, right):
        return [index for position, index in slot.items() if left <= position <= right]

    def hull(positions):
        return min(positions), max(positions)

    everything = {position for position, _ in spots}
    found = []
    if "gp" not in kinds and not at["p"] & others["n"]:
        found.append(("n", {"n": rows(*hull(everything)), "gap": [slot[position] for position in gates]}, at["p"], None, None))
    if "gn" not in kinds and not at["n"] & others["p"]:
        found.append(("p", {"p": rows(*hull(everything)), "gap": [slot[position] for position in gates]}, at["n"], None, None))
    found.append(("gap", {"gap": rows(*hull(everything))}, at["n"] & at["p"], hull(everything), None))

    # The strip of a split net goes where its two wires overlap, or between them if they do not.
    # Crossings that give the same rows are kept together and the search picks one at the end.
    lower, upper = at["n"] | at["gn"], at["p"] | at["gp"]
    if lower and upper:
        split = {}
        for shared_side in "np":
            n_side = lower | (at["g"] if shared_side == "n" else set())
            p_side = upper | (at["g"] if shared_side == "p" else set())
            (n_left, n_right), (p_left, p_right) = hull(n_side), hull(p_side)
            left, right = sorted((max(n_left, p_left), min(n_right, p_right)))
            for crossing in sorted(position for position in set(slot) - taken if left <= position <= right):
                key = (tuple(rows(*hull(n_side | {crossing}))), tuple(rows(*hull(p_side | {crossing}))))
                split.setdefault(key, set()).add(crossing)
        for (n_rows, p_rows), crossings in split.items():
            load = {"n": list(n_rows), "p": list(p_rows), "gap": [slot[position] for position in gates]}
            found.append(("n+p", load, set(), None, frozenset(crossings)))

    # cheapest first, so that the search meets a good assignment early
    return sorted(found, key=lambda option: sum(len(indices) for indices in option[1].values()))


def search(spans, cover, choices, base, owners, pairs, limits):
    """(loads, assignment), or None if the gap crossings leave no way at all.

    The least overflow is found by trying the free rows plus k extra rows spread over the groups as
    hard caps, for k = 0, 1 and so on. A branch and bound then lowers the rows in all. Every net still
    to place adds a row at each cut of its span, which bounds both from below.
    """
    nets = sorted(spans, key=lambda net: (spans[net], net))
    loads = {group: list(values) for group, values in base.items()}
    size = len(loads["gap"])
    totals = [sum(loads[group][index] for group in GROUPS) for index in range(size)]
    peaks = {group: max(values, default=0) for group, values in loads.items()}

    # wires not yet placed, per cut, before each net in turn
    ahead = [[0] * size for _ in range(len(nets) + 1)]
    for index in range(len(nets) - 1, -1, -1):
        ahead[index] = list(ahead[index + 1])
        for item in cover[nets[index]]:
            ahead[index][item] += 1

    owners = dict(owners)
    in_gap = {}
    flexible = {}
    assignment = {}

    def overflow():
        return 0 if limits is None else sum(max(0, peaks[group] - limits[group]) for group in GROUPS)

    def crowded(index):
        return max((total + extra for total, extra in zip(totals, ahead[index])), default=0)

    def open_for(net, position):
        if owners.get(position, net) != net:
            return False
        return not any(other != net and left <= position <= right for other, (left, right) in in_gap.items())

    def allowed(net, crossings, span, choice):
        if not all(open_for(net, position) for position in crossings):
            return False
        if choice is not None and not any(open_for(net, position) for position in choice):
            return False
        if span:
            if any(owner != net and span[0] <= position <= span[1] for position, owner in owners.items()):
                return False
            for other, (left, right) in in_gap.items():
                overlap = left <= span[1] and span[0] <= right
                if overlap and (net, other) in pairs and (other, net) in pairs:
                    return False
        for other, candidates in flexible.items():
            left_over = candidates - set(crossings)
            if span:
                left_over = {position for position in left_over if not span[0] <= position <= span[1]}
            if not left_over:
                return False
        return True

    # a crossing of its own for every split net
    def matching():
        taken = {}

        def place(net, seen):
            for position in sorted(flexible[net]):
                if position in seen or not open_for(net, position):
                    continue
                seen.add(position)
                if position not in taken or place(taken[position], seen):
                    taken[position] = net
                    return True
            return False

        for net in flexible:
            if not place(net, set()):
                return None
        return {net: position for position, net in taken.items()}

    def walk(index, caps, best):
        if any(peaks[group] > caps[group] for group in GROUPS) or crowded(index) > sum(caps.values()):
            return False
        if best["score"] is not None and (overflow(), max(sum(peaks.values()), crowded(index))) >= best["score"]:
            return False
        if index == len(nets):
            chosen = matching()
            if chosen is None:
                return False
            best["score"] = (overflow(), sum(peaks.values()))
            labels = dict(assignment)
            for net, position in chosen.items():
                labels[net] = f"n+p at {where(position)}"
            best["found"] = ({group: list(values) for group, values in loads.items()}, labels)
            return best["first"]
        net = nets[index]
        for label, load, crossings, span, choice in choices[net]:
            if not allowed(net, crossings, span, choice):
                continue
            kept = dict(peaks)
            added = [position for position in crossings if position not in owners]
            for position in added:
                owners[position] = net
            for group, indices in load.items():
                for item in indices:
                    loads[group][item] += 1
                    totals[item] += 1
                    peaks[group] = max(peaks[group], loads[group][item])
            if span:
                in_gap[net] = span
            if choice is not None:
                flexible[net] = choice
            assignment[net] = label

            done = walk(index + 1, caps, best)

            del assignment[net]
            flexible.pop(net, None)
            in_gap.pop(net, None)
            for group, indices in load.items():
                for item in indices:
                    loads[group][item] -= 1
                    totals[item] -= 1
            for position in added:
                del owners[position]
            peaks.update(kept)
            if done:
                return True
        return False

    unlimited = dict.fromkeys(GROUPS, float("inf"))
    best = {"score": None, "found": None, "first": True}
    walk(0, unlimited, best)
    if best["found"] is None:
        return None

    if limits is not None:
        for extra in range(best["score"][0]):
            trial = {"score": None, "found": None, "first": True}
            for n_extra in range(extra + 1):
                for gap_extra in range(extra + 1 - n_extra):
                    spread = (n_extra, gap_extra, extra - n_extra - gap_extra)
                    caps = {group: limits[group] + more for group, more in zip(GROUPS, spread)}
                    if walk(0, caps, trial):
                        break
                if trial["found"] is not None:
                    break
            if trial["found"] is not None:
                best = trial
                break

    best["first"] = False
    walk(0, unlimited, best)
    return best["found"]


@dataclasses.dataclass
class Result:
    cell: str
    tracks: int
    nmos_row: int
    free: dict
    demand: Demand
    fits: bool


def kit_rows(variants):
    # the kit's rule table and technology LEF, read by olhvsynth.template
    from .. import template

    base = template.load()
    return {variant: Row.from_template(base, *variant) for variant in variants}


def read_study(path=STUDY):
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"{path}: cannot read the track study ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not valid TOML ({error})") from None

    try:
        contacts = contact_counts(settings.get("contacts", 1))
        variants = []
        for entry in settings["rows"]:
            nmos_row = entry.get("nmos_row")
            variants.append((int(entry["tracks"]), None if nmos_row is None else round(nmos_row * 1000)))
        cells = settings["cell"]
        if not isinstance(cells, dict) or not cells:
            raise ValueError("no [cell.NAME] tables")
        orders = []
        for name, cell in cells.items():
            order = parse_order(name, cell["gates"], cell["n"], cell["p"], cell.get("ports", ()))
            check_devices(order, cell)
            orders.append(order)
    except KeyError as error:
        raise StudyError(f"{path}: setting {error.args[0]} is missing") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise StudyError(f"{path}: {error}") from None
    return orders, contacts, variants


def check_devices(order, cell):
    for kind, key in (("n", "nmos"), ("p", "pmos")):
        listed = []
        for text in cell[key]:
            parts = text.split()
            if len(parts) != 3:
                raise ValueError(f"{order.name}: {key} device '{text}' is not 'gate source drain'")
            listed.append((parts[0], tuple(sorted(parts[1:]))))
        placed = order.devices(kind)
        if sorted(listed) != sorted(placed):
            missing = sorted(set(listed) - set(placed))
            extra = sorted(set(placed) - set(listed))
            raise ValueError(f"{order.name}: the {key} order does not match its devices (missing {missing}, extra {extra})")


def study(path=STUDY, rows=None):
    """Demand, free rows and fit per cell and row. `rows` maps (tracks, nmos_row in nm or None) to a Row,
    and without it the rows come from the kit."""
    orders, contacts, variants = read_study(path)
    if rows is None:
        rows = kit_rows(variants)
    results = []
    for order in orders:
        for variant in variants:
            row = rows[variant]
            free = free_rows(row, contacts)
            need = demand(order, free)
            results.append(Result(order.name, row.tracks, row.n_top - row.n_bottom, free, need, need.fits(free)))
    return results


def report(results):
    lines = ["| Cell | Tracks | NMOS row (um) | Demand N / gap / P | Total | Free N / gap / P | Fits |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        free = " / ".join(str(len(result.free[group])) for group in GROUPS)
        groups = result.demand.groups
        need = " / ".join(str(groups[group]) for group in GROUPS) if groups else "no assignment"
        lines.append(f"| {result.cell} | {result.tracks} | {result.nmos_row / 1000:.2f} | {need} | "
                     f"{result.demand.total} | {free} | {'yes' if result.fits else 'no'} |")
    return "\n".join(lines)

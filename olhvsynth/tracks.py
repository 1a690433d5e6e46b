"""Metal1 track demand of a gate order against the free track rows of the row."""

import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "template" / "track_study.toml"
SUPPLIES = ("VDD", "VSS")
GROUPS = ("n", "gap", "p")
CONTACT_GROUPS = ("n_supply", "n_signal", "p_supply", "p_signal")

# Positions along the cell, in quarter half-pitches: node i sits at 8 i and column i at 8 i + 4.
# At a break the two contacts sit at 8 i - 2 and 8 i + 2, so the strips' nets never share a cut.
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
        """The template's row, or the same row at another track count or NMOS row height.

        The diffusion ends and the gap are the template's own, and the PMOS row takes the rest,
        as in olhvsynth.template.build.
        """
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
    """Metal1 over the source and drain contacts, (bottom, top) in y. Supply groups run on into their rail."""
    def stack(count):
        return count * row.contact + (count - 1) * row.contact_space

    for kind, bottom, top in (("n", row.n_bottom, row.n_top), ("p", row.p_bottom, row.p_top)):
        for side in ("supply", "signal"):
            need = stack(counts[f"{kind}_{side}"]) + 2 * row.active_enclosure
            if need > top - bottom:
                raise ValueError(f"{counts[f'{kind}_{side}']} contacts need {need} nm, the {kind.upper()} row is {top - bottom} nm")

    enclosure, end, rail = row.active_enclosure, row.metal_end, row.rail_width // 2
    return [
        (-rail, row.n_bottom + enclosure + stack(counts["n_supply"]) + end),
        (row.n_top - enclosure - stack(counts["n_signal"]) - end, row.n_top - enclosure + end),
        (row.p_bottom + enclosure - end, row.p_bottom + enclosure + stack(counts["p_signal"]) + end),
        (row.p_top - enclosure - stack(counts["p_supply"]) - end, row.height + rail),
    ]


def free_rows(row, contacts=1):
    """Track rows that a horizontal Metal1 wire can use, as {"n": [...], "gap": [...], "p": [...]}.

    Supply contacts sit at the rail side of their diffusion and all others at the gap side.
    `contacts` is the number of contact rows in every group, or a count per group (n_supply, n_signal,
    p_supply, p_signal). A gap row counts only if a gate contact centred on it keeps Cnt_e to both rows.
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
    """A shared gate order. Gates are (NMOS net, PMOS net) per column, and every diffusion node holds
    one net, or (left, right) where the strip breaks."""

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
        """Transistors as (gate, sorted source and drain), in column order."""
        nodes = getattr(self, kind)
        found = []
        for index, pair in enumerate(self.gates):
            gate = pair[0] if kind == "n" else pair[1]
            found.append((gate, tuple(sorted((nodes[index][-1], nodes[index + 1][0])))))
        return found


def parse_order(name, gates, n, p, ports=()):
    """Order from the study's strings: "CLKB/CLK" is a split column (NMOS gate first), "P1|P3" a break."""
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
    return {0: f"node {index} left", SIDE: f"node {index}", COLUMN: f"node {index} right", 6: f"column {index}"}[rest]


def terminals(order):
    """Metal1 terminals of every signal net, as (position, kind).

    Kind n or p is a source or drain contact, g a gate contact of a shared column, and gn or gp the NMOS
    or PMOS gate contact of a split column. A node held by a net that appears nowhere else (an internal
    series net) stays uncontacted, and supply nets are left out because their rail is their wire.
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
    come from giving each wire a side (see `options`) so that the rows fit best: given `free` (rows or
    counts per group), the least overflow wins, then the fewest rows in all, then the first found.
    Which row a wire takes inside its group, and the jogs between rows, are left to the router.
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
    best = search(wires, choices, base, owners, order_pairs(order), limits)
    if best is None:
        return Demand(total, total_cut, None, None, {}, wires)
    loads, assignment = best
    groups = {group: max(loads[group]) for group in GROUPS}
    group_cuts = {group: cuts[loads[group].index(groups[group])] for group in GROUPS}
    return Demand(total, total_cut, groups, group_cuts, assignment, wires)


def order_pairs(order):
    """(lower, upper) gate nets of every split column: their gap wires cannot swap rows."""
    return {(n_gate, p_gate) for n_gate, p_gate in order.gates if n_gate != p_gate}


def options(net, places, slot):
    """The sides a net may take, as (label, rows it loads per group, gap crossings, gap span or None).

    Over NMOS: the wire reaches its gate contacts by jogging up and each PMOS contact by a strip through
    the gap. Over PMOS likewise. In the gap: the wire reaches both diffusions by jogs. Split: one wire
    over each diffusion, joined by a single strip through the gap at any cut where no other net has a
    contact.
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
        found.append(("n", {"n": rows(*hull(everything)), "gap": [slot[position] for position in gates]}, at["p"], None))
    if "gn" not in kinds and not at["n"] & others["p"]:
        found.append(("p", {"p": rows(*hull(everything)), "gap": [slot[position] for position in gates]}, at["n"], None))
    found.append(("gap", {"gap": rows(*hull(everything))}, at["n"] & at["p"], hull(everything)))

    lower, upper = at["n"] | at["gn"], at["p"] | at["gp"]
    if lower and upper:
        seen = set()
        for shared_side in "np":
            n_side = lower | (at["g"] if shared_side == "n" else set())
            p_side = upper | (at["g"] if shared_side == "p" else set())
            for crossing in sorted(set(slot) - taken):
                n_rows = rows(*hull(n_side | {crossing}))
                p_rows = rows(*hull(p_side | {crossing}))
                key = (tuple(n_rows), tuple(p_rows), crossing)
                if key in seen:
                    continue
                seen.add(key)
                load = {"n": n_rows, "p": p_rows, "gap": [slot[position] for position in gates]}
                found.append((f"n+p at {where(crossing)}", load, {crossing}, None))
    return found


def search(spans, choices, base, owners, pairs, limits):
    """Branch and bound over the nets' sides. Returns (loads, assignment) or None."""
    nets = sorted(spans, key=lambda net: (spans[net], net))
    loads = {group: list(values) for group, values in base.items()}
    peaks = {group: max(values, default=0) for group, values in loads.items()}
    owners = dict(owners)
    in_gap = {}
    assignment = {}
    best = [None, None]

    def score():
        over = 0 if limits is None else sum(max(0, peaks[group] - limits[group]) for group in GROUPS)
        return over, sum(peaks.values())

    def allowed(net, crossings, span):
        for position in crossings:
            if owners.get(position, net) != net:
                return False
            if any(left <= position <= right for left, right in in_gap.values()):
                return False
        if span:
            if any(owner != net and span[0] <= position <= span[1] for position, owner in owners.items()):
                return False
            for other, (left, right) in in_gap.items():
                overlap = left <= span[1] and span[0] <= right
                if overlap and (net, other) in pairs and (other, net) in pairs:
                    return False
        return True

    def step(index):
        if best[0] is not None and score() >= best[0]:
            return
        if index == len(nets):
            best[0] = score()
            best[1] = ({group: list(values) for group, values in loads.items()}, dict(assignment))
            return
        net = nets[index]
        for label, load, crossings, span in choices[net]:
            if not allowed(net, crossings, span):
                continue
            kept = dict(peaks)
            added = [position for position in crossings if position not in owners]
            for position in added:
                owners[position] = net
            for group, indices in load.items():
                for item in indices:
                    loads[group][item] += 1
                    peaks[group] = max(peaks[group], loads[group][item])
            if span:
                in_gap[net] = span
            assignment[net] = label

            step(index + 1)

            del assignment[net]
            in_gap.pop(net, None)
            for group, indices in load.items():
                for item in indices:
                    loads[group][item] -= 1
            for position in added:
                del owners[position]
            peaks.update(kept)

    step(0)
    return best[1]


@dataclasses.dataclass
class Result:
    cell: str
    tracks: int
    nmos_row: int
    free: dict
    demand: Demand
    fits: bool


def kit_rows(variants):
    """Rows for (tracks, nmos_row or None) from the kit's template. Reads the PDK through olhvsynth.template."""
    from . import template as kit

    base = kit.load()
    return {variant: Row.from_template(base, *variant) for variant in variants}


def read_study(path=STUDY):
    """Orders, contact counts and row variants of the study file."""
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
    """The order must realise the cell's transistor list exactly, each given as "gate source drain"."""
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
    """Demand, free rows and fit for every cell of the study at every row variant.

    `rows` maps (tracks, nmos_row in nm or None) to a Row. Without it the rows come from the kit.
    """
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
    """The study as a Markdown table."""
    lines = ["| Cell | Tracks | NMOS row (um) | Demand N / gap / P | Total | Free N / gap / P | Fits |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        free = " / ".join(str(len(result.free[group])) for group in GROUPS)
        groups = result.demand.groups
        need = " / ".join(str(groups[group]) for group in GROUPS) if groups else "no assignment"
        lines.append(f"| {result.cell} | {result.tracks} | {result.nmos_row / 1000:.2f} | {need} | "
                     f"{result.demand.total} | {free} | {'yes' if result.fits else 'no'} |")
    return "\n".join(lines)

"""Width lower bound: the narrowest that any order of a cell's columns can be laid out."""

import dataclasses

from .geometry import LayoutError
from .place import margin, net_degrees, series


class BoundError(LayoutError):
    pass


@dataclasses.dataclass(frozen=True)
class Bound:
    nm: int
    sites: int
    breaks: int         # counted per type, as count_breaks does
    break_gaps: int     # gaps that hold a break of either type
    uncontacted: int    # gaps priced at Gat_b1
    columns: int
    strips: tuple       # least NMOS and PMOS strips


def check(fingers, cell):
    if not fingers:
        raise BoundError(f"{cell.name}: no devices, so no width to bound")
    for finger in fingers:
        if finger.kind not in ("n", "p"):
            raise BoundError(f"{cell.name}: {finger.device} is of kind '{finger.kind}', not n or p")
        if not all((finger.drain, finger.gate, finger.source)):
            raise BoundError(f"{cell.name}: {finger.device} lacks a drain, gate or source net")


def least_strips(fingers):
    """Each connected diffusion graph needs a strip for every two of its odd nets, and at least one."""
    owner, degree = {}, {}

    def root(net):
        while owner[net] != net:
            net = owner[net]
        return net

    for finger in fingers:
        for net in (finger.source, finger.drain):
            degree[net] = degree.get(net, 0) + 1
            owner.setdefault(net, net)
        owner[root(finger.source)] = root(finger.drain)
    odd = {}
    for net, count in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values())


def columns(fingers, template):
    """Column count, lone columns of each type and the least sum of column lengths, with the fingers of
    each gate paired as fully as they can be over the whole cell. The placer pairs no more than that, and
    pairing the longest fingers together gives the least sum."""
    by_gate = {}
    for finger in fingers:
        by_gate.setdefault(finger.gate, {"n": [], "p": []})[finger.kind].append(finger.length)
    count, lone, lengths = 0, {"n": 0, "p": 0}, 0
    for gate in sorted(by_gate):
        n, p = (sorted(by_gate[gate][kind], reverse=True) for kind in "np")
        for index in range(max(len(n), len(p))):
            lengths += template.column_length(n[index:index + 1] + p[index:index + 1])
        count += max(len(n), len(p))
        lone["n"] += max(0, len(n) - len(p))
        lone["p"] += max(0, len(p) - len(n))
    return count, lone, lengths


def series_nets(fingers, kind, degree):
    """Nets that join exactly two fingers of one type and nothing else: where they are shared the gap
    needs no contact."""
    terminals = {}
    for index, finger in enumerate(fingers):
        for net in (finger.source, finger.drain):
            terminals.setdefault(net, []).append((finger.kind, index))
    return sum(1 for net, ends in terminals.items()
               if series(net, degree) and [end[0] for end in ends] == [kind, kind] and ends[0][1] != ends[1][1])


def bound(fingers, cell, template):
    check(fingers, cell)
    rules = template.rules
    degree = net_degrees(fingers, cell)
    count, lone, lengths = columns(fingers, template)

    # breaks: a lone column of the other type can end a strip without one
    strips = {kind: least_strips([finger for finger in fingers if finger.kind == kind]) for kind in "np"}
    forced = {kind: max(0, strips[kind] - 1 - lone["p" if kind == "n" else "n"]) for kind in "np"}
    break_gaps = max(forced.values())

    # gaps: uncontacted where both types share a series net, or beside a lone column
    gaps = count - 1
    pairs = min(series_nets(fingers, kind, degree) for kind in "np")
    uncontacted = min(gaps - break_gaps, pairs + 2 * (lone["n"] + lone["p"]))
    contacted = gaps - break_gaps - uncontacted

    reach = rules["Cnt_f"] + rules["Cnt_a"] + rules["Cnt_c"]
    contacted_gap = 2 * rules["Cnt_f"] + rules["Cnt_a"]
    nm = (lengths + break_gaps * (2 * reach + rules["Act_b"]) + uncontacted * min(rules["Gat_b1"], contacted_gap)
          + contacted * contacted_gap + 2 * (margin(rules) + reach))
    return Bound(nm, template.sites(nm), sum(forced.values()), break_gaps, uncontacted, count,
                 (strips["n"], strips["p"]))

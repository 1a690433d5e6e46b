"""Cell wiring on GatPoly and Metal1, and the pins.

This first router serves single-stage cells: each net's diffusion contacts that sit in one column
position are joined by a straight Metal1 strip, gates get a contact in the N to P gap, and supply
strips run to the rails. A net that needs more stops the build with the cell and net named.
"""

import dataclasses

import klayout.db as db

from .place import SUPPLIES


class RouteError(Exception):
    pass


@dataclasses.dataclass
class Shapes:
    """Drawn rectangles by layer name, each with its net where it has one."""

    boxes: dict = dataclasses.field(default_factory=dict)

    def add(self, layer, box, net=None):
        self.boxes.setdefault(layer, []).append((db.Box(*box), net))

    def region(self, layer, net=None, other_than=None):
        region = db.Region()
        for box, owner in self.boxes.get(layer, []):
            if (net is None or owner == net) and (other_than is None or owner != other_than):
                region.insert(box)
        return region.merged()

    def nets(self, layer):
        return sorted({net for _, net in self.boxes.get(layer, []) if net})


def finger_span(side, template):
    """The y range of a finger's diffusion: narrow fingers sit at the rail side of their row."""
    width = side.finger.width
    if side.finger.kind == "n":
        return template.n_bottom, template.n_bottom + width
    return template.p_top - width, template.p_top


def contact_rows(bottom, top, rules):
    """Contact y ranges that fill a diffusion span at the least pitch, centred."""
    size, space, inset = rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_c"]
    span = top - bottom - 2 * inset
    count = (span - size) // (size + space) + 1
    if count < 1:
        raise RouteError(f"a {top - bottom} nm diffusion cannot hold a contact")
    used = count * size + (count - 1) * space
    start = rules.snap_down(bottom + inset + (span - used) // 2)
    return [(start + index * (size + space), start + index * (size + space) + size) for index in range(count)]


def gate_row(template):
    """The Metal1 track in the gap for gate contacts: the lowest that keeps Cnt_e from both diffusions."""
    rules = template.rules
    half = rules["Cnt_a"] // 2
    for y in template.metal1_tracks():
        if y - half >= template.n_top + rules["Cnt_e"] and y + half <= template.p_bottom - rules["Cnt_e"]:
            return y
    raise RouteError("the N to P gap holds no gate contact on a Metal1 track")


def rails(shapes, template, width):
    """VSS and VDD on Metal1, centred on the cell's bottom and top edges."""
    half = template.rail_width // 2
    shapes.add("Metal1", (0, -half, width, half), "VSS")
    shapes.add("Metal1", (0, template.height - half, width, template.height + half), "VDD")


def route(cell, placement, template, width):
    rules = template.rules
    shapes = Shapes()
    half_contact = rules["Cnt_a"] // 2
    cap = rules["M1_c1"]

    rails(shapes, template, width)

    # diffusion, contacts and their Metal1
    terminals = {}
    for strip in placement.strips:
        spans = [finger_span(side, template) for side in strip.sides]
        for index, node in enumerate(strip.nodes):
            around = spans[max(0, index - 1):index + 1]
            bottom, top = max(span[0] for span in around), min(span[1] for span in around)
            if index < len(spans):
                after = strip.nodes[index + 1].x
                reach = half_contact + rules["Cnt_c"]
                shapes.add("Activ", (node.x - reach, spans[index][0], after + reach, spans[index][1]))
            if not node.contacted:
                continue
            rows = contact_rows(bottom, top, rules)
            for low, high in rows:
                shapes.add("Cont", (node.x - half_contact, low, node.x + half_contact, high), node.net)
            low, high = rows[0][0] - cap, rows[-1][1] + cap
            if node.net == "VSS" and strip.kind == "n":
                low = 0
            elif node.net == "VDD" and strip.kind == "p":
                high = template.height
            elif node.net in SUPPLIES:
                raise RouteError(f"{cell.name}: {node.net} on {strip.kind.upper()} diffusion needs the general router")
            shapes.add("Metal1", (node.x - half_contact, low, node.x + half_contact, high), node.net)
            terminals.setdefault(node.net, []).append((node.x, low, high))

    # gates: GatPoly narrows in the gap, at least Gat_d from the PMOS diffusion
    row = gate_row(template)
    for column in placement.columns:
        n_half = column.n.finger.length // 2 if column.n else None
        p_half = column.p.finger.length // 2 if column.p else None
        step = template.p_bottom - rules["Gat_d"]
        bottom = template.n_bottom - rules["Gat_c"] if column.n else row - half_contact - rules["Cnt_d"]
        top = template.p_top + rules["Gat_c"] if column.p else row + half_contact + rules["Cnt_d"]
        wide = max(half for half in (n_half, p_half) if half)
        if column.n:
            shapes.add("GatPoly", (column.x - n_half, bottom, column.x + column.n.finger.length - n_half, step if column.p else top))
        if column.p:
            shapes.add("GatPoly", (column.x - p_half, step if column.n else bottom, column.x + column.p.finger.length - p_half, top))
        if min(n_half or wide, p_half or wide) * 2 < rules["Cnt_a"] + 2 * rules["Cnt_d"]:
            raise RouteError(f"{cell.name}: gate {column.gate} is too short for a contact without a pad")
        shapes.add("Cont", (column.x - half_contact, row - half_contact, column.x + half_contact, row + half_contact), column.gate)
        low, high = row - half_contact - cap, row + half_contact + cap
        shapes.add("Metal1", (column.x - half_contact, low, column.x + half_contact, high), column.gate)
        terminals.setdefault(column.gate, []).append((column.x, low, high))

    # nets whose terminals share one x become one strip
    for net, places in terminals.items():
        if net in SUPPLIES:
            continue
        xs = {x for x, _, _ in places}
        if len(xs) > 1:
            raise RouteError(f"{cell.name}: net {net} has terminals at {len(xs)} positions; this router joins one")
        x = xs.pop()
        low, high = min(low for _, low, _ in places), max(high for _, _, high in places)
        shapes.add("Metal1", (x - half_contact, low, x + half_contact, high), net)

    add_pins(cell, shapes, template, width)
    return shapes


def add_pins(cell, shapes, template, width):
    """Every signal port gets one Metal1 pin under a Metal2 track, crossing template.pin_rows track rows."""
    rules = template.rules
    space, edge = rules["M1_b"], rules.snap_up(rules["M1_b"] // 2)
    landing_x = rules["V1_a"] // 2 + rules["V1_c1"]
    landing_y = rules["V1_a"] // 2 + rules["V1_c"]
    rows = template.metal1_tracks()
    usable = db.Box(edge, template.rail_width // 2 + space, width - edge, template.height - template.rail_width // 2 - space)
    for port in cell.signals:
        own = shapes.region("Metal1", net=port)
        others = shapes.region("Metal1", other_than=port)
        centre = own.bbox().center()
        candidates = sorted(((abs(x - centre.x) + abs(y - centre.y), x, y)
                             for x in template.metal2_tracks(width) for y in rows[:-template.pin_rows]))
        for _, x, y in candidates:
            top = y + (template.pin_rows - 1) * template.track_pitch
            pad = db.Box(x - landing_x, y - landing_y, x + landing_x, top + landing_y)
            if not usable.contains(pad.p1) or not usable.contains(pad.p2):
                continue
            if not (own & db.Region(pad)).is_empty() and (others.sized(space - 1) & db.Region(pad)).is_empty():
                shapes.add("Metal1", (pad.left, pad.bottom, pad.right, pad.top), port)
                shapes.add("pin", (pad.left, pad.bottom, pad.right, pad.top), port)
                break
        else:
            raise RouteError(f"{cell.name}: no Metal2 track reaches a pin for {port}")

"""Cell wiring on GatPoly and Metal1, and the pins.

This first router serves single-stage cells: each net's diffusion contacts that sit in one column
position are joined by a straight Metal1 strip, gates get a contact in the N to P gap, and supply
strips run to the rails. A net that needs more stops the build with the cell and net named.
"""

import klayout.db as db

from ..kit import GROUND, POWER, SUPPLIES
from .geometry import LayoutError, Shapes, contact_rows, halves, landing, rails


class RouteError(LayoutError):
    pass


def finger_span(side, template):
    """The y range of a finger's diffusion: narrow fingers sit at the rail side of their row."""
    width = side.finger.width
    if side.finger.kind == "n":
        return template.n_bottom, template.n_bottom + width
    return template.p_top - width, template.p_top


def node_span(kind, around, template):
    """The y range that holds a node's contacts: where its fingers overlap, grown from the rail side to a landing."""
    bottom, top = max(span[0] for span in around), min(span[1] for span in around)
    least = landing(template.rules)
    if top - bottom < least:
        if kind == "n":
            top = bottom + least
        else:
            bottom = top - least
    return bottom, top


def meeting(span, neighbour, node_x, clear_x):
    """Where a finger's diffusion ends towards a neighbour on the same strip.

    A finger no wider than its neighbour meets it at the node, and the neighbour covers the rest. A
    wider one runs on to Gat_d short of the neighbour's gate, which keeps Act_c past its own gate
    because placement leaves Act_c + Gat_d between the two.
    """
    if neighbour[0] <= span[0] and span[1] <= neighbour[1]:
        return node_x
    return clear_x


def signal_column(rows, kind, template, what):
    """The contacts and Metal1 y range of a signal node, clear of the rail by M1_b.

    A rail-side contact too close for the usual end cap takes its end caps sideways instead, which
    the contact enclosure rules allow, and one closer still is left out. Returns the rows, the
    Metal1 range and the rail-side row that needs the sideways cap (or None).
    """
    rules = template.rules
    cap = rules["M1_c1"]
    clear = template.rail_width // 2 + rules["M1_b"]
    if kind == "n":
        kept = [row for row in rows if row[0] >= clear]
        sideways = kept and kept[0][0] - cap < clear
    else:
        limit = template.height - clear
        kept = [row for row in rows if row[1] <= limit]
        sideways = kept and kept[-1][1] + cap > limit
    if not kept:
        raise RouteError(f"{what}: no contact keeps M1_b from the rail")
    low, high = kept[0][0] - cap, kept[-1][1] + cap
    side_row = None
    if sideways:
        side_row = kept[0] if kind == "n" else kept[-1]
        low, high = (side_row[0], high) if kind == "n" else (low, side_row[1])
    return kept, low, high, side_row


def gate_row(template, what=None):
    """The Metal1 track in the gap for gate contacts: the lowest that keeps Cnt_e from both diffusions."""
    rules = template.rules
    half = rules["Cnt_a"] // 2
    for y in template.metal1_tracks():
        if y - half >= template.n_top + rules["Cnt_e"] and y + half <= template.p_bottom - rules["Cnt_e"]:
            return y
    raise RouteError(f"{what or template.site}: the N to P gap holds no gate contact on a Metal1 track")


def route(cell, placement, template, width):
    rules = template.rules
    shapes = Shapes()
    half_contact = rules["Cnt_a"] // 2
    cap = rules["M1_c1"]

    rails(shapes, template, width)

    # diffusion: each finger towards its neighbours, and a landing around every contact
    terminals = {}
    reach = half_contact + rules["Cnt_c"]
    for strip in placement.strips:
        spans = [finger_span(side, template) for side in strip.sides]
        last = len(spans) - 1
        for index, span in enumerate(spans):
            if index == 0:
                left = strip.nodes[0].x - reach
            else:
                left = meeting(span, spans[index - 1], strip.nodes[index].x, strip.gates[index - 1][1] + rules["Gat_d"])
            if index == last:
                right = strip.nodes[-1].x + reach
            else:
                right = meeting(span, spans[index + 1], strip.nodes[index + 1].x, strip.gates[index + 1][0] - rules["Gat_d"])
            shapes.add("Activ", (left, span[0], right, span[1]))
        for index, node in enumerate(strip.nodes):
            if not node.contacted:
                continue
            what = f"{cell.name}: net {node.net} on {strip.kind.upper()} diffusion at x = {node.x / 1000:g} um"
            bottom, top = node_span(strip.kind, spans[max(0, index - 1):index + 1], template)
            rows = contact_rows(bottom, top, rules, what)
            shapes.add("Activ", (node.x - reach, rows[0][0] - rules["Cnt_c"], node.x + reach, rows[-1][1] + rules["Cnt_c"]))
            if node.net == GROUND and strip.kind == "n":
                low, high = 0, rows[-1][1] + cap
            elif node.net == POWER and strip.kind == "p":
                low, high = rows[0][0] - cap, template.height
            elif node.net in SUPPLIES:
                raise RouteError(f"{what}: a supply on this diffusion needs the general router")
            else:
                rows, low, high, side_row = signal_column(rows, strip.kind, template, what)
                if side_row:
                    shapes.add("Metal1", (node.x - half_contact - cap, side_row[0], node.x + half_contact + cap, side_row[1]), node.net)
            for row_low, row_high in rows:
                shapes.add("Cont", (node.x - half_contact, row_low, node.x + half_contact, row_high), node.net)
            shapes.add("Metal1", (node.x - half_contact, low, node.x + half_contact, high), node.net)
            terminals.setdefault(node.net, []).append((node.x, low, high))

    # gates: GatPoly narrows in the gap to the shorter gate, Gat_d from that gate's diffusion
    row = gate_row(template, cell.name)
    for column in placement.columns:
        lengths = {kind: side.finger.length for kind, side in (("n", column.n), ("p", column.p)) if side}
        if min(lengths.values()) < rules["Cnt_a"] + 2 * rules["Cnt_d"]:
            raise RouteError(f"{cell.name}: gate {column.gate} is too short for a contact without a pad")
        if lengths.get("n", 0) >= lengths.get("p", 0):
            step = template.p_bottom - rules["Gat_d"]
        else:
            step = template.n_top + rules["Gat_d"]
        bottom = template.n_bottom - rules["Gat_c"] if column.n else row - half_contact - rules["Cnt_d"]
        top = template.p_top + rules["Gat_c"] if column.p else row + half_contact + rules["Cnt_d"]
        for kind, length in lengths.items():
            left, right = halves(length, rules.grid)
            low = bottom if kind == "n" or not column.n else step
            high = top if kind == "p" or not column.p else step
            shapes.add("GatPoly", (column.x - left, low, column.x + right, high))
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
    """Every signal port gets one Metal1 pin under a Metal2 track, crossing template.pin_rows track rows.

    A pad that overlaps the net's Metal1 is taken first. Where none does, the nearest clear pad is
    joined to the net by a Metal1 jog.
    """
    rules = template.rules
    space, edge = rules["M1_b"], rules.snap_up(rules["M1_b"] // 2)
    landing_x = rules["V1_a"] // 2 + rules["V1_c1"]
    landing_y = rules["V1_a"] // 2 + rules["V1_c"]
    rows = template.metal1_tracks()
    usable = db.Box(edge, template.rail_width // 2 + space, width - edge, template.height - template.rail_width // 2 - space)
    for port in cell.signals:
        own = shapes.region("Metal1", net=port)
        if own.is_empty():
            raise RouteError(f"{cell.name}: port {port} has no Metal1 to put a pin on")
        keep_out = shapes.region("Metal1", other_than=port).sized(space - 1)
        centre = own.bbox().center()
        pads = []
        for _, x, y in sorted((abs(x - centre.x) + abs(y - centre.y), x, y)
                              for x in template.metal2_tracks(width) for y in rows[:-template.pin_rows]):
            top = y + (template.pin_rows - 1) * template.track_pitch
            pad = db.Box(x - landing_x, y - landing_y, x + landing_x, top + landing_y)
            if usable.contains(pad.p1) and usable.contains(pad.p2) and (keep_out & db.Region(pad)).is_empty():
                pads.append(pad)
        wires = next(([pad] for pad in pads if not (own & db.Region(pad)).is_empty() and joins_cleanly(own, [pad], rules)), None)
        if wires is None:
            wires = next((route + [pad] for pad in pads for route in jogs(own, pad, rules)
                          if all(usable.contains(box.p1) and usable.contains(box.p2)
                                 and (keep_out & db.Region(box)).is_empty() for box in route)
                          and joins_cleanly(own, route + [pad], rules)), None)
        if wires is None:
            raise RouteError(f"{cell.name}: no Metal2 track reaches a pin for {port}")
        for box in wires:
            shapes.add("Metal1", (box.left, box.bottom, box.right, box.top), port)
        pad = wires[-1]
        shapes.add("pin", (pad.left, pad.bottom, pad.right, pad.top), port)


def joins_cleanly(own, wires, rules):
    """Whether added Metal1 leaves the net without a new notch below M1_b or neck below M1_a.

    A pad that only just overlaps the end of a column leaves two inner corners closer than a wire.
    """
    joined = (own + db.Region(wires)).merged()
    return (joined.notch_check(rules["M1_b"]).count() <= own.notch_check(rules["M1_b"]).count()
            and joined.width_check(rules["M1_a"]).count() <= own.width_check(rules["M1_a"]).count())


def jogs(own, pad, rules):
    """Metal1 routes from the net to a pad, fewest added square nm first.

    Straight legs span the whole overlap where a piece of the net faces the pad. Otherwise each
    route bends once, with legs at M1_a anchored at either end or the middle of what they start
    and end in. The caller keeps the first one that is clear of other nets and joins cleanly.
    """
    half = rules["M1_a"] // 2
    pieces = sorted((box for polygon in own.each()
                     for box in (piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids))),
                    key=lambda box: (apart(box, pad), box.left, box.bottom))
    found = []
    for box in pieces:
        low, high = max(box.left, pad.left), min(box.right, pad.right)
        if high - low >= 2 * half:
            found.append([db.Box(low, min(box.top, pad.top), high, max(box.bottom, pad.bottom))])
        low, high = max(box.bottom, pad.bottom), min(box.top, pad.top)
        if high - low >= 2 * half:
            found.append([db.Box(min(box.right, pad.right), low, max(box.left, pad.left), high)])
        for start_x in anchors(box.left, box.right, half, rules):
            for start_y in anchors(box.bottom, box.top, half, rules):
                for end_x in anchors(pad.left, pad.right, half, rules):
                    for end_y in anchors(pad.bottom, pad.top, half, rules):
                        found.append(bend(start_x, start_y, end_x, start_y, end_x, end_y, half))
                        found.append(bend(start_x, start_y, start_x, end_y, end_x, end_y, half))
    unique = {tuple((box.left, box.bottom, box.right, box.top) for box in wires if not box.empty()): wires
              for wires in found}
    routes = [[box for box in wires if not box.empty()] for wires in unique.values()]
    return sorted((wires for wires in routes if wires),
                  key=lambda wires: (sum(box.area() for box in wires), [(box.left, box.bottom) for box in wires]))


def anchors(low, high, half, rules):
    """Centres of a leg of width 2 half inside [low, high]: both ends and the middle, on the grid."""
    if high - low < 2 * half:
        return []
    return sorted({low + half, high - half, rules.snap_down((low + high) // 2)})


def bend(x0, y0, x1, y1, x2, y2, half):
    """Two legs of width 2 half through three points, the middle one the corner."""
    legs = []
    for (ax, ay), (bx, by) in (((x0, y0), (x1, y1)), ((x1, y1), (x2, y2))):
        if (ax, ay) != (bx, by):
            legs.append(db.Box(min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half))
    return legs


def apart(one, other):
    """Manhattan distance between two boxes, zero where they touch."""
    dx = max(0, other.left - one.right, one.left - other.right)
    dy = max(0, other.bottom - one.top, one.bottom - other.top)
    return dx + dy

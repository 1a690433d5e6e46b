"""Cell wiring: diffusion, contacts, GatPoly and the nets routed on Metal1 and Metal2."""

import klayout.db as db

from ..kit import GROUND, POWER, SUPPLIES
from . import grid as routing
from . import pathfinder
from .geometry import RouteError, Shapes, Tie, halves, landing, rails
from .pathfinder import METAL1, METAL2

# tie-breaks between contact rows of one group, far below any wire length
ROW_STEP = 20


def finger_span(side, template):
    """The y range of a finger's diffusion: narrow fingers sit at the rail side of their row, unless a
    contact there would bring its Metal1 within M1_b of the rail, in which case the finger moves away
    from the rail just far enough."""
    rules = template.rules
    width = side.finger.width
    reach = rules["Cnt_a"] // 2 + rules["Cnt_c"]
    held = max(width, landing(rules))
    if side.finger.kind == "n":
        bottom = min(max(template.n_bottom, rules.snap_up(routing.rail_clearance(template) + reach - held)), template.n_top - width)
        return bottom, bottom + width
    top = max(min(template.p_top, rules.snap_down(template.height - routing.rail_clearance(template) - reach + held)),
              template.p_bottom + width)
    return top - width, top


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


def rows_between(low, high, template):
    """Metal1 rows whose contact centre may lie from low to high: the track rows there, or else the one
    point of that window nearest to a track row, so that no window depends on the rule values lining up
    with the track pitch. An empty list means that the window is empty or lies within a rail's spacing."""
    rules = template.rules
    tracks = routing.open_tracks(template)
    on_tracks = [y for y in tracks if low <= y <= high]
    if on_tracks:
        return on_tracks
    low, high = rules.snap_up(low), rules.snap_down(high)
    clear = routing.rail_clearance(template)
    low, high = max(low, clear), min(high, template.height - clear)
    if low > high or not tracks:
        return []
    return [min((min(max(y, low), high) for y in tracks), key=lambda y: (min(abs(y - track) for track in tracks), y))]


def gate_rows(template):
    """Metal1 rows in the N to P gap where a gate contact keeps Cnt_e from both diffusions."""
    rules = template.rules
    half = rules["Cnt_a"] // 2
    return rows_between(template.n_top + rules["Cnt_e"] + half, template.p_bottom - rules["Cnt_e"] - half, template)


def contact_rows(bottom, top, template):
    """Metal1 rows where a contact keeps Cnt_c inside the diffusion span."""
    rules = template.rules
    reach = rules["Cnt_a"] // 2 + rules["Cnt_c"]
    return rows_between(bottom + reach, top - reach, template)


def diffusion(shapes, placement, template):
    """Activ of every finger, and each contacted node with its span and kind."""
    rules = template.rules
    reach = rules["Cnt_a"] // 2 + rules["Cnt_c"]
    nodes = []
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
            if node.contacted:
                nodes.append((strip.kind, node, node_span(strip.kind, spans[max(0, index - 1):index + 1], template)))
    return nodes


def terminals(cell, placement, template, width, nodes):
    """Every net's terminal groups as lists of (x, y, extra cost), and what each group is."""
    rules = template.rules
    found = {}
    for kind, node, (bottom, top) in nodes:
        rows = contact_rows(bottom, top, template)
        where = f"{cell.name}: net {node.net} on {kind.upper()} diffusion at x = {node.x / 1000:g} um"
        if not rows:
            raise RouteError(f"{where}: no Metal1 row crosses a contact in its {top - bottom} nm span")
        # supply contacts sit at the rail side, all others at the gap side
        upward = (kind == "n") == (node.net in SUPPLIES)
        ranked = rows if upward else rows[::-1]
        group = [(node.x, y, ROW_STEP * rank) for rank, y in enumerate(ranked)]
        found.setdefault(node.net, []).append((("diffusion", kind), group))

    rows = gate_rows(template)
    if not rows:
        raise RouteError(f"{cell.name}: the N to P gap holds no gate contact on a Metal1 row")
    for column in placement.columns:
        lengths = [side.finger.length for side in (column.n, column.p) if side]
        if min(lengths) < rules["Cnt_a"] + 2 * rules["Cnt_d"]:
            raise RouteError(f"{cell.name}: gate {column.gate} is too short for a contact without a pad")
        group = [(column.x, y, ROW_STEP * rank) for rank, y in enumerate(rows)]
        found.setdefault(column.gate, []).append((("gate", column), group))

    spans = pin_spans(template, width)
    for port in cell.signals:
        if port not in found:
            raise RouteError(f"{cell.name}: port {port} is on no device")
        found[port].append((("pin", port), [(x, y, 0) for x, y in spans]))
    return found


def pin_spans(template, width):
    """Where a pin can stand: on a Metal2 track, from a row where a Via1 fits up over template.pin_rows rows."""
    rows = [y for y in template.metal1_tracks() if routing.via_fits(y, template)]
    return [(x, y) for x in template.metal2_tracks(width) for y in rows
            if all(y + step * template.track_pitch in rows for step in range(template.pin_rows))]


def nets_to_route(found, grid, cell, template):
    nets = []
    # supplies first, then the nets with most terminals, each by name
    for name in sorted(found, key=lambda net: (net not in SUPPLIES, -len(found[net]), net)):
        groups, pins, pin_group = [], {}, None
        for (what, _), group in found[name]:
            usable = group_nodes(group, grid)
            if what == "pin":
                # a pin covers whole track rows, whatever contact rows lie between them
                index_y = {y: j for j, y in enumerate(grid.ys)}

                def covered(node):
                    return [index_y.get(grid.ys[node[2]] + step * template.track_pitch) for step in range(template.pin_rows)]

                usable = [(node, extra) for node, extra in usable
                          if all(j is not None and (node[1], j) in grid.usable for j in covered(node))]
                for node, _ in usable:
                    pins[node] = tuple((METAL1, node[1], j) for j in covered(node)[1:])
                pin_group = len(groups)
            if not usable:
                raise RouteError(f"{cell.name}: net {name}: a terminal at x = {group[0][0] / 1000:g} um lies in the cell's side margin")
            groups.append(usable)
        rail = []
        if name in SUPPLIES:
            row = 0 if name == GROUND else len(grid.ys) - 1
            rail = [((METAL1, i, row), 0) for i in range(len(grid.xs)) if (i, row) in grid.usable]
        nets.append(pathfinder.Net(name, groups, rail, pins, pin_group))
    return nets


def route(cell, placement, template, width, ties=()):
    """The routed shapes of a placed cell. `ties` holds (Tie, bottom, top) for a tap cell's diffusion."""
    rules = template.rules
    shapes = Shapes()
    rails(shapes, template, width)

    nodes = diffusion(shapes, placement, template) + [(tie.kind, tie, (bottom, top)) for tie, bottom, top in ties]
    found = terminals(cell, placement, template, width, nodes)
    columns = {x for groups in found.values() for _, group in groups for x, _, _ in group}
    contacts = {(x, y) for groups in found.values() for (what, _), group in groups if what != "pin" for x, y, _ in group}
    rows = {y for _, y in contacts}
    grid = routing.build(template, width, columns, contacts, rows)
    nets = nets_to_route(found, grid, cell, template)
    try:
        trees = pathfinder.route(grid, nets)
    except pathfinder.Unroutable as error:
        where = ""
        if error.node:
            _, i, j = error.node
            where = f" at x = {grid.xs[i] / 1000:g} um, y = {grid.ys[j] / 1000:g} um"
        against = f", which stays too close to net {error.other}" if error.other else ""
        raise RouteError(f"{cell.name}: net {error.net} cannot be routed{against}{where}") from None

    for name in sorted(trees):
        draw_tree(shapes, trees[name], name, found[name], grid, template)
    close_gaps(shapes, rules)
    fill_supply_contacts(shapes, trees, found, grid, template)
    grow_small_pieces(shapes, template, width)
    check_areas(cell, shapes, rules)
    return shapes


def draw_tree(shapes, tree, net, groups, grid, template):
    rules = template.rules
    wire = rules["M1_a"] // 2
    via = rules["V1_a"] // 2
    landing_x, landing_y = via + rules["V1_c1"], via + rules["V1_c"]
    metal2 = routing.metal2_half(rules)
    end2 = via + metal2

    def place(node):
        _, i, j = node
        return grid.xs[i], grid.ys[j]

    for path in tree.paths:
        for one, other in zip(path, path[1:]):
            (x0, y0), (x1, y1) = place(one), place(other)
            left, right, bottom, top = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
            if one[0] != other[0]:
                shapes.add("Via1", (x0 - via, y0 - via, x0 + via, y0 + via), net)
                shapes.add("Metal1", (x0 - landing_x, y0 - landing_y, x0 + landing_x, y0 + landing_y), net)
                shapes.add("Metal2", (x0 - metal2, y0 - end2, x0 + metal2, y0 + end2), net)
            elif one[0] == METAL2:
                shapes.add("Metal2", (left - metal2, bottom - end2, right + metal2, top + end2), net)
            else:
                shapes.add("Metal1", (left - wire, bottom - wire, right + wire, top + wire), net)
        if len(path) == 1:
            x, y = place(path[0])
            shapes.add("Metal1", (x - wire, y - wire, x + wire, y + wire), net)

    for node in tree.straps:
        x, y = place(node)
        if net == GROUND:
            shapes.add("Metal1", (x - wire, 0, x + wire, y + wire), net)
        else:
            shapes.add("Metal1", (x - wire, y - wire, x + wire, template.height), net)

    for span in tree.pins:
        (x, bottom), (_, top) = place(span[0]), place(span[-1])
        box = (x - landing_x, bottom - landing_y, x + landing_x, top + landing_y)
        shapes.add("Metal1", box, net)
        shapes.add("pin", box, net)

    for index, (what, _) in enumerate(groups):
        if what[0] != "pin":
            contact(shapes, tree.contacts[index], what, grid, template, net)


def contact(shapes, node, what, grid, template, net):
    """A contact with its Metal1 pad, and its Activ landing or its column's GatPoly.

    `what` is ("diffusion", type) for a source, drain or tie, ("gate", column) for a gate.
    """
    rules = template.rules
    _, i, j = node
    x, y = grid.xs[i], grid.ys[j]
    wire = rules["M1_a"] // 2
    half_contact = rules["Cnt_a"] // 2
    cap = half_contact + rules["M1_c1"]
    shapes.add("Cont", (x - half_contact, y - half_contact, x + half_contact, y + half_contact), net)
    if routing.pad_is_upright(y, template):
        shapes.add("Metal1", (x - wire, y - cap, x + wire, y + cap), net)
    else:
        shapes.add("Metal1", (x - cap, y - wire, x + cap, y + wire), net)
    if what[0] == "diffusion":
        reach = half_contact + rules["Cnt_c"]
        shapes.add("Activ", (x - reach, y - reach, x + reach, y + reach))
    else:
        gate(shapes, what[1], y, template)


def fill_supply_contacts(shapes, trees, found, grid, template):
    """More contacts on supply diffusion, row by row away from the rail, while no other net comes near.

    The router gives every node one contact. A supply node whose contact sits at the rail side then
    takes further ones up its column, for a lower source resistance, and a tie fills its diffusion.
    This runs once every net is routed, so it only takes rows that nothing else needs.
    """
    rules = template.rules
    wire = rules["M1_a"] // 2
    cap = rules["Cnt_a"] // 2 + rules["M1_c1"]
    for name in SUPPLIES:
        if name not in trees:
            continue
        others = shapes.region("Metal1", other_than=name)
        for index, (what, group) in enumerate(found[name]):
            if what[0] != "diffusion":
                continue
            ranked = [node for node, _ in sorted(group_nodes(group, grid), key=lambda item: item[1])]
            if not ranked or trees[name].contacts[index] != ranked[0]:
                continue
            previous = ranked[0]
            for node in ranked[1:]:
                x, low, high = grid.xs[node[1]], grid.ys[previous[2]], grid.ys[node[2]]
                low, high = min(low, high), max(low, high)
                wire_box = db.Box(x - wire, low - cap, x + wire, high + cap)
                if not (others & db.Region(wire_box.enlarged(rules["M1_b"] - 1, rules["M1_b"] - 1))).is_empty():
                    break
                shapes.add("Metal1", (wire_box.left, wire_box.bottom, wire_box.right, wire_box.top), name)
                contact(shapes, node, what, grid, template, name)
                previous = node


def group_nodes(group, grid):
    """(node, extra cost) of a terminal group given as (x, y, extra cost), on the usable grid."""
    index_x = {x: i for i, x in enumerate(grid.xs)}
    index_y = {y: j for j, y in enumerate(grid.ys)}
    return [((METAL1, index_x[x], index_y[y]), extra) for x, y, extra in group
            if (index_x[x], index_y[y]) in grid.usable]


def gate(shapes, column, y, template):
    """GatPoly of a column, narrowed in the gap to the shorter gate, Gat_d from that gate's diffusion."""
    rules = template.rules
    reach = rules["Cnt_a"] // 2 + rules["Cnt_d"]
    lengths = {kind: side.finger.length for kind, side in (("n", column.n), ("p", column.p)) if side}
    if lengths.get("n", 0) >= lengths.get("p", 0):
        step = template.p_bottom - rules["Gat_d"]
    else:
        step = template.n_top + rules["Gat_d"]
    bottom = template.n_bottom - rules["Gat_c"] if column.n else y - reach
    top = template.p_top + rules["Gat_c"] if column.p else y + reach
    for kind, length in lengths.items():
        left, right = halves(length, rules.grid)
        low = bottom if kind == "n" or not column.n else step
        high = top if kind == "p" or not column.p else step
        shapes.add("GatPoly", (column.x - left, low, column.x + right, high))


def close_gaps(shapes, rules):
    """Metal1 of one net up to M1_b from itself is filled in, so no notch or gap below M1_b is left."""
    half = rules.snap_up(rules["M1_b"] // 2)
    for net in shapes.nets("Metal1"):
        own = shapes.region("Metal1", net=net)
        closed = own.sized(half).sized(-half)
        for polygon in (closed - own).each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                shapes.add("Metal1", (box.left, box.bottom, box.right, box.top), net)


def grow_small_pieces(shapes, template, width):
    """A Metal1 piece below M1_d (a contact joined only to a Via1) grows up, down, right or left, the
    first way that keeps M1_b from every other net and from the rails and the cell's sides."""
    rules = template.rules
    space = rules["M1_b"]
    clear = template.rail_width // 2 + space
    edge = rules.snap_up(space // 2)
    inside = db.Box(edge, clear, width - edge, template.height - clear)
    for net in shapes.nets("Metal1"):
        for polygon in shapes.region("Metal1", net=net).each():
            if polygon.area() >= rules["M1_d"]:
                continue
            others = shapes.region("Metal1", other_than=net)
            missing = rules["M1_d"] - polygon.area()
            for grown in growths(polygon, missing, rules):
                if inside.contains(grown.p1) and inside.contains(grown.p2) and \
                        (others & db.Region(grown.enlarged(space - 1, space - 1))).is_empty():
                    shapes.add("Metal1", (grown.left, grown.bottom, grown.right, grown.top), net)
                    break


def growths(polygon, missing, rules):
    """Boxes that add `missing` nm2 to a polygon, each standing on its longest edge on one side of its
    bounding box, so that nothing overhangs: up, down, right, left."""
    box = polygon.bbox()
    found = []
    for side in ("top", "bottom", "right", "left"):
        edges = []
        for edge in polygon.each_edge():
            if side in ("top", "bottom") and edge.p1.y == edge.p2.y == getattr(box, side):
                edges.append((abs(edge.p2.x - edge.p1.x), min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)))
            if side in ("right", "left") and edge.p1.x == edge.p2.x == getattr(box, side):
                edges.append((abs(edge.p2.y - edge.p1.y), min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)))
        length, low, high = max(edges)
        depth = rules.snap_up(-(-missing // length))
        found.append({"top": db.Box(low, box.top, high, box.top + depth),
                      "bottom": db.Box(low, box.bottom - depth, high, box.bottom),
                      "right": db.Box(box.right, low, box.right + depth, high),
                      "left": db.Box(box.left - depth, low, box.left, high)}[side])
    return found


def check_areas(cell, shapes, rules):
    for layer, rule in (("Metal1", "M1_d"), ("Metal2", "Mn_d")):
        for net in shapes.nets(layer):
            for polygon in shapes.region(layer, net=net).each():
                if polygon.area() < rules[rule]:
                    box = polygon.bbox()
                    raise RouteError(f"{cell.name}: net {net} has {layer} of {polygon.area() / 1e6:g} um2 at "
                                     f"x = {box.left / 1000:g} um, y = {box.bottom / 1000:g} um, below {rule}")


__all__ = ["route", "RouteError", "Tie", "finger_span", "node_span", "meeting", "gate_rows", "contact_rows"]

"""Cell drawing: the template's layers around the routed shapes, written as GDS through gdsfactory."""

import klayout.db as db

from ..kit import GROUND, POWER, layer_map
from .geometry import contact_rows, rails


def frame(shapes, template, width):
    """Wells, implant, thick oxide and outline: the same bands in every cell, so rows merge."""
    shapes.add("NWell", (0, template.nwell_bottom, width, template.nwell_top))
    shapes.add("ThickGateOx", (0, template.tgo_bottom, width, template.tgo_top))
    shapes.add("boundary", (0, 0, width, template.height))


def implant(shapes, template, width, holes=(), name="TAP"):
    """pSD over the PMOS band, with a window around each N+ tie (left, bottom, right, top) in the NWell.

    A window ends pSD_d1 past its tie, and the pSD left at the band's edges must be at least pSD_a.
    A window through the whole band would meet the window of a mirrored TAP in the next row and
    leave slivers where the two are offset, so a row that cannot close the window stops the build.
    """
    rules = template.rules
    band = db.Region(db.Box(0, template.psd_bottom, width, template.psd_top))
    spacing = rules["pSD_d1"]
    for left, bottom, right, top in holes:
        low, high = bottom - spacing, top + spacing
        edges = (low - template.psd_bottom, template.psd_top - high)
        if min(edges) < rules["pSD_a"]:
            raise ValueError(f"{name}: the pSD window round the N+ tie leaves {min(edges)} nm of pSD at the band's edge, "
                             f"below pSD_a ({rules['pSD_a']} nm)")
        band -= db.Region(db.Box(left - spacing, low, right + spacing, high))
    for polygon in band.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            shapes.add("pSD", (box.left, box.bottom, box.right, box.top))


def tap(shapes, template, name="TAP"):
    """An N+ tie in the NWell on the PMOS row and a P+ tie on the NMOS row, strapped to the rails."""
    rules = template.rules
    tie = rules["Cnt_a"] + 2 * rules["Cnt_c"]
    width = template.sites(2 * rules["NW_e1"] + tie) * template.site_width
    left = template.rules.snap_down((width - tie) // 2)
    right = left + tie
    centre = left + tie // 2
    half, cap = rules["Cnt_a"] // 2, rules["M1_c1"]

    rails(shapes, template, width)
    # the substrate tie's pSD keeps pSD_b from its mirror in the row below, and pSD_j1 from gates there
    patch = max(rules.snap_up(rules["pSD_b"] // 2), rules["pSD_j1"] - template.end)
    low_tie = max(patch + rules["pSD_c1"], template.tgo_bottom + rules["TGO_a"])
    for net, bottom, top in ((POWER, template.p_bottom, template.p_top), (GROUND, low_tie, template.n_top)):
        shapes.add("Activ", (left, bottom, right, top))
        rows = contact_rows(bottom, top, rules, f"{name}: {net} tie")
        for low, high in rows:
            shapes.add("Cont", (centre - half, low, centre + half, high), net)
        low, high = (0, rows[-1][1] + cap) if net == GROUND else (rows[0][0] - cap, template.height)
        shapes.add("Metal1", (centre - half, low, centre + half, high), net)
    enclosure = rules["pSD_c1"]
    shapes.add("pSD", (left - enclosure, patch, right + enclosure, template.n_top + enclosure))
    implant(shapes, template, width, holes=[(left, template.p_bottom, right, template.p_top)], name=name)
    return width


def component(name, shapes, labels):
    """A gdsfactory component with every layer merged, and a text on each port."""
    import gdsfactory as gf

    # gdsfactory wants an active PDK; the layers come from our own map, so an empty one serves
    gf.Pdk(name="olhv").activate()
    layers = layer_map()
    cell = gf.Component(name=name)
    for layer in sorted(shapes.boxes):
        region = shapes.region(layer)
        for polygon in region.each():
            # a hull alone would fill a hole (pSD round an N+ tie), so such a shape goes in pieces
            pieces = [polygon] if polygon.holes() == 0 else [db.Polygon(piece) for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
            for piece in pieces:
                points = [(point.x / 1000, point.y / 1000) for point in piece.each_point_hull()]
                cell.add_polygon(points, layer=layers[layer])
    for text, (x, y) in sorted(labels.items()):
        cell.add_label(text, position=(x / 1000, y / 1000), layer=layers["text"])
    return cell


def write_gds(name, shapes, labels, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    component(name, shapes, labels).write_gds(str(path), with_metadata=False)
    return path


def labels(shapes, ports):
    """Each port's text sits in its pin; a supply's on its rail."""
    found = {}
    for port in ports:
        boxes = [box for box, net in shapes.boxes.get("pin", []) if net == port]
        if not boxes:
            raise ValueError(f"port {port} has no pin")
        centre = boxes[0].center()
        found[port] = (centre.x, centre.y)
    return found


__all__ = ["frame", "implant", "tap", "component", "write_gds", "labels"]

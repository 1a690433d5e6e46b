"""Cell drawing: the template's layers around the routed shapes, written as GDS through gdsfactory."""

import klayout.db as db

from ..kit import GROUND, POWER, layer_map
from .geometry import Tie


def frame(shapes, template, width):
    """Wells, implant, thick oxide and outline: the same bands in every cell, so rows merge."""
    shapes.add("NWell", (0, template.nwell_bottom, width, template.nwell_top))
    shapes.add("ThickGateOx", (0, template.tgo_bottom, width, template.tgo_top))
    shapes.add("boundary", (0, 0, width, template.height))


def implant(shapes, template, width, holes=(), name="TAP"):
    """pSD over the PMOS band, with a window around each N+ tie (left, bottom, right, top) in the NWell.

    A window ends pSD_d1 past its tie, or wider where pSD_b needs it, and the pSD left at the band's edges
    must be at least pSD_a.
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
        # the pSD either side of the window keeps pSD_b across it
        side = max(spacing, rules.snap_up(-(-(rules["pSD_b"] - (right - left)) // 2)))
        band -= db.Region(db.Box(left - side, low, right + side, high))
    for polygon in band.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            shapes.add("pSD", (box.left, box.bottom, box.right, box.top))


def tap_ties(template, name="TAP"):
    """The TAP's width and its two ties as (Tie, bottom, top): N+ in the NWell on the PMOS row, P+ on the NMOS row."""
    rules = template.rules
    tie = rules["Cnt_a"] + 2 * rules["Cnt_c"]
    width = template.sites(2 * rules["NW_e1"] + tie) * template.site_width
    centre = template.rules.snap_down((width - tie) // 2) + tie // 2
    # the substrate tie's pSD keeps pSD_b from its mirror in the row below, and pSD_j1 from gates there
    low_tie = max(substrate_patch(template) + rules["pSD_c1"], template.tgo_bottom + rules["TGO_a"])
    return width, [(Tie("p", POWER, centre), template.p_bottom, template.p_top),
                   (Tie("n", GROUND, centre), low_tie, template.n_top)]


def substrate_patch(template):
    rules = template.rules
    return max(rules.snap_up(rules["pSD_b"] // 2), rules["pSD_j1"] - template.end)


def tap(shapes, template, width, ties, name="TAP"):
    """The ties' diffusion, pSD over the P+ tie and a window in the PMOS band's pSD round the N+ tie."""
    rules = template.rules
    half = (rules["Cnt_a"] + 2 * rules["Cnt_c"]) // 2
    holes = []
    for tie, bottom, top in ties:
        box = (tie.x - half, bottom, tie.x + half, top)
        shapes.add("Activ", box)
        if tie.net == POWER:
            holes.append(box)
        else:
            enclosure = rules["pSD_c1"]
            shapes.add("pSD", (box[0] - enclosure, substrate_patch(template), box[2] + enclosure, top + enclosure))
    implant(shapes, template, width, holes=holes, name=name)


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


__all__ = ["frame", "implant", "tap_ties", "tap", "component", "write_gds", "labels"]

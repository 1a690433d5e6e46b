"""The routing grid: Metal1 track rows crossed by the placement's columns and the Metal2 tracks."""

import dataclasses

METAL1, METAL2 = 1, 2


@dataclasses.dataclass
class Grid:
    xs: list            # column centres, nm
    ys: list            # track rows, nm
    tracks: set         # columns on a Metal2 track
    vias: set           # (column, row) where a Via1 fits
    usable: set         # (column, row) whose Metal1 stays inside the cell's side margins
    reach: dict         # (column, row): Metal1 half width and half height of the largest shape there
    conflicts: dict     # node: nodes whose largest shapes would come closer than the spacing rule
    shapes: dict = dataclasses.field(default_factory=dict)   # (column, row): half sizes by use
    space: int = 0      # Metal1 spacing

    def shape(self, column, row, use):
        """Half sizes of the Metal1 at a node used as "wire", "pad" or "via"."""
        return self.shapes.get((column, row), {}).get(use) or self.shapes.get((column, row), {})["wire"]

    def clash(self, one, one_shape, other, other_shape):
        """Whether Metal1 of two nets at these nodes, with these half sizes, breaks the spacing."""
        if one == other:
            return True
        _, i, j = one
        _, k, l = other
        gap_x = abs(self.xs[k] - self.xs[i]) - one_shape[0] - other_shape[0]
        gap_y = abs(self.ys[l] - self.ys[j]) - one_shape[1] - other_shape[1]
        return gap_x < self.space and gap_y < self.space


def half_sizes(rules):
    """Half sizes of what a Metal1 node can hold: a wire, a contact pad each way, a Via1 landing."""
    wire = rules["M1_a"] // 2
    cap = rules["Cnt_a"] // 2 + rules["M1_c1"]
    landing = (rules["V1_a"] // 2 + rules["V1_c1"], rules["V1_a"] // 2 + rules["V1_c"])
    return wire, cap, landing


def rail_clearance(template):
    """The least distance from a rail's centre to a Metal1 row, for a wire that keeps M1_b from the rail."""
    rules = template.rules
    return template.rail_width // 2 + rules["M1_b"] + rules["M1_a"] // 2


def open_tracks(template):
    """The Metal1 track rows between the rails where a wire keeps M1_b from both rails."""
    clear = rail_clearance(template)
    return [y for y in template.metal1_tracks()[1:-1] if clear <= y <= template.height - clear]


def metal2_half(rules):
    """Half the width of Metal2 on a track: Mn_a, or wider where Via1 needs Mn_c on its sides."""
    return max(rules["Mn_a"] // 2, rules["V1_a"] // 2 + rules["Mn_c"])


def pad_is_upright(y, template):
    """A contact pad stands upright unless its end caps would come within M1_b of a rail."""
    rules = template.rules
    cap = rules["Cnt_a"] // 2 + rules["M1_c1"]
    clear = template.rail_width // 2 + rules["M1_b"]
    return y - cap >= clear and y + cap <= template.height - clear


def via_fits(y, template):
    rules = template.rules
    half = rules["V1_a"] // 2 + rules["V1_c"]
    clear = template.rail_width // 2 + rules["M1_b"]
    return y - half >= clear and y + half <= template.height - clear


def build(template, width, columns, contacts, rows=()):
    """The grid over `columns` (x positions of gates and diffusion nodes) and the Metal2 tracks.

    `contacts` holds the (x, y) points where a contact may be drawn, whose pads set the reach there.
    The rows are the Metal1 tracks between the rails and any contact rows off them.
    """
    rules = template.rules
    wire, cap, landing = half_sizes(rules)
    tracks_x = set(template.metal2_tracks(width))
    xs = sorted(set(columns) | tracks_x)
    # a track row too close to a rail for a wire's M1_b is left out
    ys = sorted(set(open_tracks(template)) | set(rows))
    edge = rules.snap_up(rules["M1_b"] // 2)

    tracks, vias, usable, reach, shapes = set(), set(), set(), {}, {}
    for i, x in enumerate(xs):
        if x in tracks_x:
            tracks.add(i)
        for j, y in enumerate(ys):
            uses = {"wire": (wire, wire)}
            if (x, y) in contacts:
                uses["pad"] = (wire, cap) if pad_is_upright(y, template) else (cap, wire)
            if i in tracks and via_fits(y, template):
                vias.add((i, j))
                uses["via"] = landing
            shapes[i, j] = uses
            half_x, half_y = max(size[0] for size in uses.values()), max(size[1] for size in uses.values())
            reach[i, j] = (half_x, half_y)
            if x - half_x >= edge and x + half_x <= width - edge:
                usable.add((i, j))

    conflicts = {}
    space = rules["M1_b"]
    tallest = max(half_y for _, half_y in reach.values())
    for i, j in sorted(usable):
        near = []
        for k, l in sorted(usable):
            if (k, l) == (i, j) or abs(ys[l] - ys[j]) - 2 * tallest >= space:
                continue
            gap_x = abs(xs[k] - xs[i]) - reach[i, j][0] - reach[k, l][0]
            gap_y = abs(ys[l] - ys[j]) - reach[i, j][1] - reach[k, l][1]
            if gap_x < space and gap_y < space:
                near.append((METAL1, k, l))
        conflicts[METAL1, i, j] = tuple(near)

    # Metal2 runs only on its tracks, which keep Mn_b, so only rows of the same track can clash, unless
    # two Via1 on neighbouring tracks would come closer than V1_b; then a node holds its neighbours too
    reach2 = rules["V1_a"] // 2 + metal2_half(rules)
    columns = sorted(tracks)
    for i in columns:
        for j in range(len(ys)):
            near = []
            for l in range(len(ys)):
                if l != j and abs(ys[l] - ys[j]) - 2 * reach2 < rules["Mn_b"]:
                    near.append((METAL2, i, l))
            for k in columns:
                if k != i and abs(xs[k] - xs[i]) - rules["V1_a"] < rules["V1_b"]:
                    near += [(METAL2, k, l) for l in range(len(ys)) if abs(ys[l] - ys[j]) - rules["V1_a"] < rules["V1_b"]]
            conflicts[METAL2, i, j] = tuple(near)
    return Grid(xs, ys, tracks, vias, usable, reach, conflicts, shapes, space)

"""Shapes by layer and the geometry that every cell shares: gates, contact landings, ties and rails."""

import dataclasses

import klayout.db as db

from ..kit import GROUND, POWER


class LayoutError(Exception):
    pass


class RouteError(LayoutError):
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


@dataclasses.dataclass(frozen=True)
class Tie:
    """A well or substrate tie: diffusion of a supply net that the router joins to its rail."""

    kind: str
    net: str
    x: int
    contacted: bool = True


def halves(length, grid):
    """Gate centre to its left and right edge. The left half takes the odd grid step of a length
    such as 0.455 um, so that both edges and the centre stay on the grid."""
    left = -(-(length // 2) // grid) * grid
    return left, length - left


def landing(rules):
    """The least diffusion height that holds a contact."""
    return rules["Cnt_a"] + 2 * rules["Cnt_c"]


def rails(shapes, template, width):
    """VSS and VDD on Metal1, centred on the cell's bottom and top edges."""
    half = template.rail_width // 2
    shapes.add("Metal1", (0, -half, width, half), GROUND)
    shapes.add("Metal1", (0, template.height - half, width, template.height + half), POWER)

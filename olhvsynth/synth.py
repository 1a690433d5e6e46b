"""One cell from its netlist to GDS and LEF."""

import dataclasses
from pathlib import Path

from .kit import SUPPLIES
from .layout import draw
from .layout.fold import fold_all
from .layout.geometry import Shapes
from .layout.place import LIMIT, place
from .layout.route import route
from .netlist import read
from .views import lef


@dataclasses.dataclass
class Built:
    cell: object
    width: int
    shapes: object
    placement: object
    labels: dict
    lef: str

    def write(self, gds_folder, lef_folder):
        draw.write_gds(self.cell.name, self.shapes, self.labels, Path(gds_folder) / f"{self.cell.name}.gds")
        (Path(lef_folder) / f"{self.cell.name}.lef").write_text(self.lef)


def synthesise(netlist, template, limit=LIMIT):
    cell = read(netlist, template.rules)
    kind = cell.settings.get("kind", "logic")
    placement = None
    if kind == "tap":
        if cell.devices:
            raise ValueError(f"{cell.name}: a tap cell has no devices")
        shapes = Shapes()
        width = draw.tap(shapes, template, cell.name)
    elif kind == "logic":
        placement = place(fold_all(cell, template), cell, template, limit)
        width = template.sites(placement.width) * template.site_width
        shift = (width - placement.width) // 2 // template.rules.grid * template.rules.grid
        for column in placement.columns:
            column.x += shift
        placement = place_shifted(placement, shift)
        shapes = route(cell, placement, template, width)
        draw.implant(shapes, template, width)
    else:
        raise ValueError(f"{cell.name}: unknown kind '{kind}'")

    # the rails are the supply pins
    for supply in SUPPLIES:
        box = next(box for box, net in shapes.boxes["Metal1"] if net == supply and box.width() == width)
        shapes.add("pin", (box.left, box.bottom, box.right, box.top), supply)
    draw.frame(shapes, template, width)
    text = lef.macro(cell, shapes, template, width, f"cells/{cell.name}.cdl", kind)
    return Built(cell, width, shapes, placement, draw.labels(shapes, cell.ports), text)


def place_shifted(placement, shift):
    """The placement moved right by shift nm, so the cell's spare width is split between its sides."""
    strips = [dataclasses.replace(strip, left=strip.left + shift, right=strip.right + shift,
                                  nodes=tuple(dataclasses.replace(node, x=node.x + shift) for node in strip.nodes),
                                  gates=tuple((left + shift, right + shift) for left, right in strip.gates))
              for strip in placement.strips]
    return dataclasses.replace(placement, strips=strips)

"""Arrays of built cells that the abutment sampler may never draw, written as cells of their own."""

import re
import sys
from pathlib import Path

import klayout.db as db

from olhvsynth.kit import layer_map

PR_BOUNDARY = db.LayerInfo(*layer_map()["boundary"])


def site_width(site_lef, dbu):
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY", Path(site_lef).read_text())
    return round(float(size.group(1)) / dbu)


def label_layer(cell):
    """The layer that holds the cell's port labels (Metal1 text)."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        if any(shape.is_text() for shape in cell.shapes(index).each()):
            return index
    raise SystemExit(f"{cell.name} has no port labels")


def tap_stagger(folder, site_lef):
    """TAP and a TAP of the row above, mirrored about their shared VDD rail and one site to the right."""
    layout = db.Layout()
    layout.read(str(Path(folder) / "TAP.gds"))
    tap = layout.cell("TAP")
    boundary = tap.bbox_per_layer(layout.layer(PR_BOUNDARY))
    if boundary.empty():
        raise SystemExit("TAP has no prBoundary")
    height, width = boundary.height(), boundary.width()
    site = site_width(site_lef, layout.dbu)

    top = layout.create_cell("TAP_STAGGER")
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, False, 0, 0)))
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, True, site, 2 * height)))

    # the two VSS rails are separate pieces, joined only a level up
    labels = label_layer(tap)
    top.shapes(labels).insert(db.Text("VSS", width // 2, 0))
    top.shapes(labels).insert(db.Text("VDD", (width + site) // 2, height))
    top.shapes(labels).insert(db.Text("VSS", site + width // 2, 2 * height))

    # no timestamps, so that the same cells give the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(Path(folder) / "TAP_STAGGER.gds"), options)


if __name__ == "__main__":
    tap_stagger(sys.argv[1], sys.argv[2])

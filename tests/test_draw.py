import klayout.db as db
import pytest

from olhvsynth.layout import draw
from olhvsynth.layout.geometry import Shapes
from olhvsynth.synth import synthesise

from conftest import ROOT


def psd(template, holes):
    shapes = Shapes()
    draw.implant(shapes, template, 1920, holes)
    return shapes.region("pSD")


def test_the_tap_window_ends_past_its_tie(template):
    # the N+ tie fills the PMOS row; pSD_d1 (0.03 um) past it leaves 0.37 um of pSD at each end of the band
    region = psd(template, [(810, template.p_bottom, 1110, template.p_top)])
    hole = db.Region(db.Box(0, template.psd_bottom, 1920, template.psd_top)) - region
    assert hole.merged().bbox() == db.Box(780, 3040, 1140, 5640)
    above = db.Region(db.Box(0, 5640, 1920, template.psd_top))
    assert (above - region).is_empty()


def test_a_window_that_cannot_close_stops_the_build(template):
    # pSD_a is 0.31 um: a tie ending 0.34 um below the band's top leaves exactly 0.31 um of pSD above the
    # window, one ending 5 nm higher would leave 0.305 um; the same at the band's bottom
    top = template.psd_top - 310 - 30
    at = psd(template, [(810, template.p_bottom, 1110, top)])
    assert (db.Region(db.Box(900, top + 30, 1000, template.psd_top)) - at).is_empty()
    with pytest.raises(ValueError, match=r"TAP: .* leaves 305 nm of pSD .* below pSD_a \(310 nm\)"):
        psd(template, [(810, template.p_bottom, 1110, top + 5)])
    bottom = template.psd_bottom + 310 + 30
    psd(template, [(810, bottom, 1110, template.p_top)])
    with pytest.raises(ValueError, match="below pSD_a"):
        psd(template, [(810, bottom - 5, 1110, template.p_top)])


def test_tap_gds_keeps_the_window_open(template, tmp_path):
    # a merged pSD ring has a hole; writing only its hull would cover the N+ tie
    built = synthesise(ROOT / "cells/TAP.cdl", template)
    path = draw.write_gds("TAP", built.shapes, built.labels, tmp_path / "TAP.gds")
    layout = db.Layout()
    layout.read(str(path))
    layers = draw.layer_map()
    top = layout.top_cell()
    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged() for name in ("pSD", "Activ")}
    tie = drawn["Activ"] & db.Region(db.Box(0, template.p_bottom, 1920, template.p_top))
    assert not tie.is_empty()
    assert (tie & drawn["pSD"]).is_empty()

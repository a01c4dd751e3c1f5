"""The rppd completion of Magic's GDS: GatPoly under the body, pSD and EXTBlock over it all."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import extblock  # noqa: E402


def layout_with(body=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    poly = layout.layer(*extblock.GATPOLY)
    # heads of a 10 um resistor, 0.5 um wide, and an unrelated gate
    top.shapes(poly).insert(db.Box(0, 0, 430, 500))
    top.shapes(poly).insert(db.Box(10430, 0, 10860, 500))
    top.shapes(poly).insert(db.Box(20000, 0, 20130, 2000))
    if body:
        top.shapes(layout.layer(*extblock.POLYRES)).insert(db.Box(430, 0, 10430, 500))
    return layout, top


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def test_marks_the_whole_resistor_grown_by_the_rule():
    layout, top = layout_with()
    assert extblock.mark_resistors(layout) == 1
    for spec in (extblock.PSD, extblock.EXTBLOCK):
        marks = region(layout, top, spec)
        assert marks.count() == 1
        assert marks.bbox() == db.Box(-180, -180, 11040, 680)
    # the body now has GatPoly, joining the heads into one piece; the gate is untouched
    poly = region(layout, top, extblock.GATPOLY)
    assert poly.count() == 2
    assert db.Box(0, 0, 10860, 500) in [p.bbox() for p in poly.each()]


def test_marks_nothing_without_a_resistor():
    layout, top = layout_with(body=False)
    assert extblock.mark_resistors(layout) == 0
    assert region(layout, top, extblock.EXTBLOCK).is_empty()

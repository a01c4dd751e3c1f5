"""Complete each rppd resistor in a GDS written by Magic: GatPoly (5/0) under its body, and pSD
(14/0) and EXTBlock (111/0) over it.

Magic writes an rppd's body as the PolyRes marker (128/0) alone, with GatPoly at its two heads,
and leaves out the pSD and EXTBlock that its own output rules grow from the resistor's poly
('bloat-all pres,xres poly', 'grow 180'); without them the kit's DRC finds the heads too narrow
and its extraction sees no resistor. This draws GatPoly over each PolyRes body, and over each
whole resistor (body and heads) pSD and EXTBlock grown 0.18 um beyond the poly, in the top cell.

    python layout/extblock.py build/layout/vco.gds
"""

import sys

import klayout.db as db

GATPOLY, PSD, POLYRES, EXTBLOCK = (5, 0), (14, 0), (128, 0), (111, 0)
GROW_UM = 0.18


def mark_resistors(layout):
    """Insert pSD and EXTBlock over every rppd; returns the number of resistors marked."""
    top = layout.top_cell()

    def flat(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

    bodies = flat(POLYRES)
    top.shapes(layout.layer(*GATPOLY)).insert(bodies)
    resistors = (flat(GATPOLY) + bodies).merged().interacting(bodies)
    marks = resistors.sized(int(round(GROW_UM / layout.dbu)))
    for spec in (PSD, EXTBLOCK):
        top.shapes(layout.layer(*spec)).insert(marks)
    return resistors.count()


def main(path):
    layout = db.Layout()
    layout.read(path)
    marked = mark_resistors(layout)
    if marked == 0:
        raise SystemExit(f"{path}: no rppd resistor found")
    layout.write(path)
    print(f"{path}: pSD and EXTBlock over {marked} rppd resistors")


if __name__ == "__main__":
    main(sys.argv[1])

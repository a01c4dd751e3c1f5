"""Picture of a drawn cell, from its GDS, with the kit's layer colours.

    python layout/png.py build/layout/vco.gds doc/vco_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH_PX = 1600


def main(gds, png):
    if not Path(gds).is_file():
        raise SystemExit(f"{gds}: no such layout")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"{LAYER_PROPERTIES}: no layer properties")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, int(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(png), WIDTH_PX, height)
    print(f"{png}: {WIDTH_PX} x {height} px of {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])

"""Generated the layout pictures in doc/ (pelreadout_trimdac_layout.png) from the GDS files
that `make layout` writes under build/layout. Run with a Python that has the klayout module."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "layout"
CELLS = ["pelreadout_trimdac"]
WIDTH = 1400


def picture(cell, layer_properties):
    view = lay.LayoutView()
    view.load_layout(str(BUILT / f"{cell}.gds"))
    view.load_layer_props(str(layer_properties))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / f"{cell}_layout.png"), WIDTH, height)


def main():
    layer_properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for cell in CELLS:
        if not (BUILT / f"{cell}.gds").exists():
            sys.exit(f"{cell}.gds is not built: run make layout")
        picture(cell, layer_properties)


if __name__ == "__main__":
    main()

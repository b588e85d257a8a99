"""This script generated the layout PNGs in doc/ from the GDS files that `make layout` writes.

Run it with a Python that has the klayout module ($PYTHON_EXE here): $PYTHON_EXE doc/layout.py
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# cell and image width in pixels
CELLS = {"pelreadout_preamp": 500, "pelreadout_trimdac": 1400}


def render(cell, width):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"layout.py: no {gds}; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / f"{cell}_layout.png"), width, height)


for name, pixels in CELLS.items():
    render(name, pixels)

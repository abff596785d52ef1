#!/usr/bin/env python3
# ==============================================================================
# plot.py  --  detector layout figure from the built GDS
# ==============================================================================
"""plot.py IN.gds OUT.png"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 2400
HIDDEN   = {(235, 4), (68, 16), (68, 5)}


def main(source, out):
    if not Path(source).is_file():
        raise SystemExit(f"layout plot: no file {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
    height = int(WIDTH_PX * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(out), WIDTH_PX, height, 0, 0, 0, box, True)
    print(f"layout plot: {out}, {WIDTH_PX} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])

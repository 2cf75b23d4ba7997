#!/usr/bin/env python3
# ============================================================================
# plot_layout.py : picture of the drawn dq_rx
# ============================================================================
# usage: $PYTHON_EXE tools/plots/plot_layout.py [GDS [PNG]]
# Draws the GDS that `make layout` writes with the kit's layer colours.
import sys
from pathlib import Path

import klayout.lay as lay

top = Path(__file__).resolve().parents[2]
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else top / "build/layout/dq_rx.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else top / "doc/plots/dq_rx_layout.png"
colours = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.max_hier()
if colours.is_file():
    view.load_layer_props(str(colours))
cell = view.active_cellview().cell
box = cell.dbbox().enlarged(1, 1)
view.zoom_box(box)
height = 900
view.save_image(str(png), int(height * box.width() / box.height()), height)

#!/usr/bin/env python3
# ============================================================================
# plot_flow.py : picture of the routed byte logic
# ============================================================================
# usage: python3 tools/plots/plot_flow.py [GDS [PNG]]
# Generator of doc/plots/abidqs_byte_routed.png. Its input is the GDS that
# flow/run.sh leaves in build/flow, drawn with the platform's layer colours.
import os
import sys
from pathlib import Path

import klayout.lay as lay

top = Path(__file__).resolve().parents[2]
results = top / "build/flow/results/sky130hd/abidqs_byte/base"
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else results / "6_final.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else top / "doc/plots/abidqs_byte_routed.png"
colours = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/sky130hd.lyp"

if not gds.is_file():
    sys.exit(f"plot_flow.py: missing {gds}; run flow/run.sh first")

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.max_hier()
if colours.is_file():
    view.load_layer_props(str(colours))
cell = view.active_cellview().cell
box = cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
size = 800
view.save_image(str(png), size, int(size * box.height() / box.width()))
print(f"plot_flow.py: {png} from {gds}")

"""Writes doc/CELL_layout.png, a generated file: a drawn block's layout from build/gds/CELL.gds (CELL
pudgem_core unless given).

Run from the project's root after `make layout`:  klayout -zz [-rd cell=CELL] -r layout/plot_layout.py
(make layout-png draws every drawn block)
KLayout's LayoutView in batch mode, with the kit's layer colours; labels and the marker layers that
hide the devices (thick oxide, heat markers, pins) are left out.
"""
import os
import sys

import pya

pdk = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set: the kit is found under it")
cell = globals().get("cell", "pudgem_core")       # klayout -rd cell=... sets it
gds, png = f"build/gds/{cell}.gds", f"doc/{cell}_layout.png"
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pdk + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (128, 0)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in shown
    it.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
# 900 px wide, the height after the block's shape (the core's picture stays 900 x 1100)
bb = view.cellview(0).cell.dbbox()
view.save_image(png, 900, 1100 if cell == "pudgem_core" else round(900 * bb.height() / bb.width()) + 40)
print(f"wrote {png} (generated from {gds})")

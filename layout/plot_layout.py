"""Writes doc/pudgem_core_layout.png, a generated file: the core's layout from build/gds/pudgem_core.gds.

Run from the project's root after `make layout`:  klayout -zz -r layout/plot_layout.py  (make layout-png)
KLayout's LayoutView in batch mode, with the kit's layer colours; labels and the marker layers that
hide the devices (thick oxide, heat markers, pins) are left out.
"""
import os
import sys

import pya

pdk = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set: the kit is found under it")
view = pya.LayoutView()
view.load_layout("build/gds/pudgem_core.gds", True)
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
view.save_image("doc/pudgem_core_layout.png", 900, 1100)
print("wrote doc/pudgem_core_layout.png (generated from build/gds/pudgem_core.gds)")

"""Writes doc/CELL_layout.png, a generated file: a drawn block's layout from build/gds/CELL.gds (CELL is
pudgem_core unless `-rd cell=NAME` names another).

Run from the project's root after `make layout`:  klayout -zz [-rd cell=NAME] -r layout/plot_layout.py
(make layout-png draws every drawn block). KLayout's LayoutView in batch mode, with the kit's layer colours;
labels and the marker layers that hide the devices (thick oxide, heat markers, pins) are left out. The
cmim capacitors' plates would hide the devices under them too: their MIM layer is drawn as an outline.
"""
import os
import sys

import pya

pdk = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set: the kit is found under it")
name = globals().get("cell") or "pudgem_core"
gds, png = f"build/gds/{name}.gds", f"doc/{name}_layout.png"
os.path.exists(gds) or sys.exit(f"{gds} is missing: run make layout first")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pdk + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (128, 0)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    ld = (lp.source_layer, lp.source_datatype)
    lp.visible = ld in shown or ld == (36, 0)
    if ld == (36, 0):                                   # MIM: outline only
        lp.dither_pattern = 1
        lp.width = 2
    it.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
box = view.box()
view.save_image(png, 900, max(300, round(900 * box.height() / box.width())))
print(f"wrote {png} (generated from {gds})")

"""The 1.2 V variant's drawn blocks carry no ThickGateOx (design review R25): the kit extracts a device under it as
sg13_hv, and the row library draws lv rows without it. Each lv block script runs here into the build tree (as
`make layout` runs it) and its GDS, with the kit's PCell subcells, is read for layer 44/0; the 3.3 V core is read
beside them, where every MOS row lies under ThickGateOx, so that a reading of nothing can't pass for a check."""
import os
import subprocess
import tempfile

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TGO, GATPOLY, ACTIV = (44, 0), (5, 0), (1, 0)


def drawn(cell):
    """Run layout/CELL.py in its own temporary folder (the kit's PCell library writes fixed names there) and
    return the top cell of the GDS it writes."""
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout"))
    with tempfile.TemporaryDirectory() as tmp:
        env["TMPDIR"] = tmp
        subprocess.run(["klayout", "-zz", "-r", f"layout/{cell}.py"], cwd=ROOT, env=env, check=True,
                       capture_output=True, text=True, timeout=600)
    ly = db.Layout()
    ly.read(os.path.join(ROOT, "build", "gds", cell + ".gds"))
    return ly, ly.cell(cell)


def area(ly, top, layer):
    idx = ly.find_layer(*layer)
    return 0.0 if idx is None else db.Region(top.begin_shapes_rec(idx)).area() * ly.dbu ** 2


def gates(ly, top):
    """Gate area: poly over active, um2."""
    r = db.Region(top.begin_shapes_rec(ly.find_layer(*GATPOLY))) & db.Region(top.begin_shapes_rec(ly.find_layer(*ACTIV)))
    return r.area() * ly.dbu ** 2


@pytest.mark.parametrize("cell", ["pudgem_lv_core", "pudgem_lv_casbias", "pudgem_lv_outbank"])
def test_lv_block_has_no_thick_oxide(cell):
    ly, top = drawn(cell)
    assert gates(ly, top) > 10.0                     # the block holds its transistors
    assert area(ly, top, TGO) == 0.0


def test_hv_core_under_thick_oxide():
    ly, top = drawn("pudgem_core")
    assert area(ly, top, TGO) > gates(ly, top) > 10.0

"""benches/gmr.py takes MN1 as every finger on (VNG, VNG, VSS) (design review R27): an extracted cell writes one
line a gate finger, and the 1.2 V core's MN1 has four. Known answers on a hand-written four-finger core
(tests/cases/gmr_core_4finger.spice) and on the schematics, where MN1 is one line."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gmr  # noqa: E402

LV = {"core": "pudgem_lv_core", "nmos": "sg13_lv_nmos"}
HV = {"core": "pudgem_core", "nmos": "sg13_hv_nmos"}


def read(path):
    with open(os.path.join(ROOT, path)) as f:
        return f.read()


def test_four_finger_core():
    mn1, rs = gmr.core_devices(read("tests/cases/gmr_core_4finger.spice"), LV)
    assert sorted(name for _, _, name in mn1) == ["x0", "x1", "x2", "x3"]   # not the dummy X4, not XMDN's X10
    assert all(params["w"] == "10u" and params["l"] == "4u" for _, params, _ in mn1)
    assert len(rs) == 4                                                   # the dummies X11, X16 left out
    rep, gm = gmr.replica_lines(mn1, "sg13_lv_nmos")
    lines = rep.splitlines()
    assert len(lines) == 4 and all(" g g 0 0 sg13_lv_nmos w=10u l=4u " in line for line in lines)
    assert gm == " + ".join(f"@n.xrep{j}.nsg13_lv_nmos[gm]" for j in range(4))
    deck = gmr.circuit_deck("h.spice", "n.spice", [m[2] for m in mn1], [7], "sg13_lv_nmos")
    for name in ("x0", "x1", "x2", "x3"):
        assert f"@n.xdut.xg.xcore.{name}.nsg13_lv_nmos[ids]" in deck


def test_finger_currents_summed():
    # fingers drawn source-first read a negative drain current: each is taken by its size
    res = {"imn1_0_0": 5.0e-6, "imn1_0_1": -5.0e-6, "imn1_0_2": 5.0e-6, "imn1_0_3": -5.0e-6}
    assert gmr.mn1_current(res, 0, 4) == pytest.approx(20.0e-6)
    assert gmr.mn1_current({"imn1_0_0": 5e-6}, 0, 4) is None             # a missing finger gives no current


@pytest.mark.parametrize("path,names", [("spice/pudgem_lv_core.spice", LV), ("spice/pudgem_core.spice", HV)])
def test_schematic_one_line(path, names):
    mn1, rs = gmr.core_devices(read(path), names)
    assert len(mn1) == 1 and len(rs) == 4


def test_no_mn1():
    text = read("tests/cases/gmr_core_4finger.spice").replace("X0 VNG VNG VSS", "X0 VNG VNG VX")
    text = "\n".join(l for l in text.splitlines() if not l.startswith(("X1 ", "X2 ", "X3 ")))
    with pytest.raises(gmr.BenchError):
        gmr.core_devices(text, LV)

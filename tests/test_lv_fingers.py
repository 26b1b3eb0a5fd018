"""tests/lv_fingers.py, the finger check of the 1.2 V variant's extracted blocks (design review R26): known answers
on a hand-written extraction of the cascode bias (tests/cases/lv_fingers_casbias.spice) and on slips made from it
that LVS passes (parallel fingers add up) but the check must refuse."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import lv_fingers  # noqa: E402

CELL = "pudgem_lv_casbias"


def read(path):
    with open(os.path.join(ROOT, path)) as f:
        return f.read()


SCH = read("spice/pudgem_lv_casbias.spice")
EXT = read("tests/cases/lv_fingers_casbias.spice")


def test_schematic_against_itself():
    found, nfing, ngroups = lv_fingers.compare(SCH, SCH, CELL)
    assert found == [] and ngroups >= 8 and nfing >= 12


def test_extraction_as_drawn():
    assert lv_fingers.compare(SCH, EXT, CELL)[0] == []


def test_wide_fingers_refused():
    # XMNDB's 40u in two 20u fingers, not four of 10u: LVS adds the widths and passes it
    lines = [l for l in EXT.splitlines() if not l.startswith(("X7 ", "X8 "))]
    slip = "\n".join(l.replace("w=10u l=0.5u", "w=20u l=0.5u") for l in lines)
    found = lv_fingers.compare(SCH, slip, CELL)[0]
    assert len(found) == 1 and "2 finger(s) drawn, the schematic has 4" in found[0]


def test_split_width_refused():
    # the same finger count at another width (a 10.5u finger) is refused too
    slip = EXT.replace("X11 nca VPG VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u",
                       "X11 nca VPG VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10.5u")
    found = lv_fingers.compare(SCH, slip, CELL)[0]
    assert len(found) == 1 and "10.5u/2u" in found[0]


def test_unlabelled_net_refused():
    # a net without its label comes out of extraction under Magic's name: its devices match nothing
    slip = EXT.replace(" ndm ", " a_120_34# ")
    assert len(lv_fingers.compare(SCH, slip, CELL)[0]) >= 2

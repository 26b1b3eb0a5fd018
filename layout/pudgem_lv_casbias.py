"""pudgem_lv_casbias layout: the 1.2 V variant's wide-swing cascode bias (VPC and VNC), drawn with the kit's
sg13_lv PCells (layout/rows.py, family "lv": no ThickGateOx).

Run from the project's root:  klayout -zz -r layout/pudgem_lv_casbias.py   (writes build/gds/pudgem_lv_casbias.gds)

Plan (bottom to top): two rows with routing channels between them.
  row 1  nmos: XMNV between two dummies of its size, a substrate tie strip over each of the three, then the
         enable switch, VNC's stacked diodes (XMNDA under
         XMNDB) and VNC's park switch
  row 2  pmos: XMPCP and XMPCC, each between two dummies of its size, then VPC's diode and its park switch
XMNV copies the core's MN1, XMPCP and XMPCC the core's mirror unit and cascode: each is drawn between dummies
of its own size, so its poly and active surroundings are those of a device inside a row. Dummies have every
terminal on their well's rail; LVS drops them as shorted devices. Fingers as the netlist gives them.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import NMLV as NM, PMLV as PM, build, mos, new_block  # noqa: E402

new_block("pudgem_lv_casbias", "lv")


def dummied(kind, w, l, ng, strips, gate, tap=None):
    """A matched device with a dummy of its size on each side, every dummy terminal on the well's rail; tap
    draws the same tap strip over all three."""
    rail = "VSS" if kind == NM else "VDD"
    return [mos(kind, w, l, ng, [rail] * (ng + 1), rail, tap), mos(kind, w, l, ng, strips, gate, tap),
            mos(kind, w, l, ng, [rail] * (ng + 1), rail, tap)]


# ---- rows, bottom to top --------------------------------------------------------------------------------
ROWS = [
    ("p", [  # row 1: VPC's NMOS copy of VNG and its enable switch, VNC's diodes and park switch
        # XMNV between dummies, each 16 um long with a substrate tie strip over it: XMNV's middle lies ~25 um
        # from the tap columns at the row's end and after the right dummy (LU.b: every part within 20 um)
        *dummied(NM, 10, 16, 1, ["nv", "VSS"], "VNG", tap="ptap1"),
        "tap",
        mos(NM, 2, 0.13, 1, ["VPC", "nv"], "EN"),                   # XMNVE
        mos(NM, 2, 4, 1, ["ndm", "VSS"], "ndm"),                    # XMNDA
        mos(NM, 40, 0.5, 4, ["ndm", "VNC", "ndm", "VNC", "ndm"], "VNC"),   # XMNDB, 10u fingers
        mos(NM, 1, 0.13, 1, ["VNC", "VSS"], "ENB"),                 # XMNEN
    ]),
    ("n", [  # row 2: VNC's PMOS copy and its cascode, VPC's diode and park switch
        *dummied(PM, 10, 2, 1, ["nca", "VDD"], "VPG"),              # XMPCP between dummies
        "tap",
        *dummied(PM, 5, 1, 1, ["VNC", "nca"], "VPC"),               # XMPCC between dummies
        "tap",
        mos(PM, 1.3, 4, 1, ["VPC", "VDD"], "VPC"),                  # XMPVA
        mos(PM, 1, 0.13, 1, ["VPC", "VDD"], "EN"),                  # XMPEN
    ]),
]

# ---- labels: every port, and the inner nets (kept by name once extracted); then the tracks and the file ---
PORTS = ["VDD", "VSS", "EN", "ENB", "VPG", "VPC", "VNG", "VNC"]
INNER = ["nv", "nca", "ndm"]
build(ROWS, PORTS + INNER, "build/gds/pudgem_lv_casbias.gds")

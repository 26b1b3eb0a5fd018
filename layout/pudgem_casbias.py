"""pudgem_casbias layout: the wide-swing cascode bias (VPC and VNC), drawn with the kit's PCells.

Run from the project's root:  klayout -zz -r layout/pudgem_casbias.py   (writes build/gds/pudgem_casbias.gds)

Plan (bottom to top): two rows with routing channels between them (layout/rows.py draws the rows,
channels, tracks and spines).
  row 1  nmos: XMNV between two dummies of its size, then the enable switch, the VNC diode and its park switch
  row 2  pmos: XMPCP and XMPCC, each between two dummies of its size, then the VPC diode and its park switch
XMNV is a copy of the core's MN1 (same L, same current density), XMPCP and XMPCC copies of the core's mirror
unit and cascode: each is drawn alone, with fingers vertical like the core's, and a dummy of its own size
on each side, so its poly and active surroundings are those of a device inside a row, not at a row's end.
Dummies have every terminal on their rail (VSS or VDD); LVS drops them as shorted devices.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import NM, PM, build, mos, new_block  # noqa: E402

new_block("pudgem_casbias")


def dummied(kind, w, l, strips, gate):
    """A matched device with a dummy of its size on each side, every dummy terminal on the well's rail."""
    rail = "VSS" if kind == NM else "VDD"
    return [mos(kind, w, l, 1, [rail, rail], rail), mos(kind, w, l, 1, strips, gate),
            mos(kind, w, l, 1, [rail, rail], rail)]


# ---- rows, bottom to top --------------------------------------------------------------------------------
ROWS = [
    ("p", [  # row 1: VPC's NMOS copy of VNG and its enable switch, VNC's diode and park switch
        *dummied(NM, 3.75, 8, ["nv", "VSS"], "VNG"),                # XMNV between dummies
        "tap",
        mos(NM, 2, 0.5, 1, ["VPC", "nv"], "EN"),                    # XMNVE
        mos(NM, 1, 4.5, 1, ["VNC", "VSS"], "VNC"),                  # XMND
        mos(NM, 1, 0.5, 1, ["VNC", "VSS"], "ENB"),                  # XMNEN
    ]),
    ("n", [  # row 2: VNC's PMOS copy and its cascode, VPC's diode and park switch
        *dummied(PM, 6, 4, ["nca", "VDD"], "VPG"),                  # XMPCP between dummies
        "tap",
        *dummied(PM, 5, 1, ["VNC", "nca"], "VPC"),                  # XMPCC between dummies
        "tap",
        mos(PM, 1.2, 4, 1, ["VPC", "VDD"], "VPC"),                  # XMPV
        mos(PM, 1, 0.5, 1, ["VPC", "VDD"], "EN"),                   # XMPEN
    ]),
]

# ---- labels: every port, and the inner nets (kept by name once extracted); then the tracks and the file ---
PORTS = ["VDD", "VSS", "EN", "ENB", "VPG", "VPC", "VNG", "VNC"]
INNER = ["nv", "nca"]
build(ROWS, PORTS + INNER, "build/gds/pudgem_casbias.gds")

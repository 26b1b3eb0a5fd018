"""pudgem_core layout: the beta-multiplier core and its start-up, drawn with the kit's PCells.

Run from the project's root:  klayout -zz -r layout/pudgem_core.py   (writes build/gds/pudgem_core.gds)

Plan (bottom to top): five rows of devices with routing channels between them (layout/rows.py draws the
rows, channels, tracks and spines).
  row 1  start-up and enable nmos          row 4  pmos mirror MP1/MP2 (a b b a), cascodes beside
  row 2  hold caps, detector nmos, RS       row 5  start-up, enable and park pmos
  row 3  MN1/MN2 common-centroid row d b b a b b d
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import NM, PM, Part, box, build, mos, new_block, pcell, put, tapped  # noqa: E402

new_block("pudgem_core")


def rs_block():
    """RS: four rppd strips in series from ns to VSS, a dummy strip each side (both ends on VSS)."""
    cell = pcell("rppd", w=2.0, l=13.6)
    pitch = 2.3                                  # poly 0.3 apart: pSD, SalBlock and EXTBlock merge
    # per strip: (net at the top head, net at the bottom head); jumpers join equal nets of neighbours
    heads = [("VSS", "VSS"), ("ns", "r1"), ("r2", "r1"), ("r2", "r3"), ("VSS", "r3"), ("VSS", "VSS")]
    pins = []
    for i, (t, b) in enumerate(heads):
        cx = i * pitch + 1.0
        if t in ("VSS", "ns"):
            pins.append((t, cx, 13.88, True))
        if i in (0, 5):
            pins.append((b, cx, -0.28, False))

    def draw(x, y):
        for i, (t, b) in enumerate(heads):
            put(cell, x + i * pitch, y)
            if i and heads[i - 1][0] == t and t not in ("VSS",):       # top jumper
                box("m1", x + i * pitch - 0.4, y + 13.73, x + i * pitch + 0.1, y + 14.03)
            if i and heads[i - 1][1] == b and b not in ("VSS",):       # bottom jumper
                box("m1", x + i * pitch - 0.4, y - 0.43, x + i * pitch + 0.1, y - 0.13)
    return Part(6 * pitch - 0.3, 14.1, draw, pins, mos=False)



# ---- rows, bottom to top --------------------------------------------------------------------------------
ROWS = [
    ("p", [  # row 1: start-up sense diode and sinks, pull-down switch, enable inverter, park switches
        mos(NM, 0.45, 35, 1, ["vx", "VSS"], "vx", tap="ptap1"),     # XMSN
        mos(NM, 0.45, 5, 1, ["vx", "VSS"], "kd"),                   # XMKS
        "tap",
        mos(NM, 1, 0.5, 1, ["vx", "VSS"], "dead"),                  # XMXR
        mos(NM, 1, 0.5, 1, ["vx", "VSS"], "ENB"),                   # XMKVX
        mos(NM, 2, 0.5, 1, ["pd", "kd"], "ENI"),                    # XMSW
        mos(NM, 4, 1, 1, ["kd", "SUD"], "kd"),                      # XMKD
        "tap",
        mos(NM, 1, 0.5, 1, ["ENB", "VSS"], "EN"),                   # XMIN
        mos(NM, 1, 0.5, 1, ["ENI", "VSS"], "ENB"),                  # XMBN
        mos(NM, 2, 0.5, 1, ["VNG", "VSS"], "ENB"),                  # XMKNG
    ]),
    ("p", [  # row 2: vx hold cap, dead-core detector, RS
        mos(NM, 16, 16, 1, ["VSS", "VSS"], "vx"),                   # XMCX
        "tap",
        mos(NM, 6, 8, 1, ["dead", "VSS"], "VNG"),                   # XMDN
        "tap",
        mos(NM, 4, 4, 1, ["VSS", "VSS"], "dead"),                   # XMCD
        "tap",
        rs_block(),                                                 # XRS1-4 and dummies
    ]),
    ("p", tapped(  # row 3: d b b a b b d, a = MN1, b = MN2 units, d = dummy; a tap column between units
        mos(NM, 30, 8, 1, ["VSS", "VSS"], "VSS"),
        mos(NM, 30, 8, 1, ["ns", "VPG"], "VNG"),                    # XMN2A
        mos(NM, 30, 8, 1, ["ns", "VPG"], "VNG"),                    # XMN2B
        mos(NM, 30, 8, 1, ["VSS", "VNG"], "VNG"),                   # XMN1
        mos(NM, 30, 8, 1, ["VPG", "ns"], "VNG"),                    # XMN2C
        mos(NM, 30, 8, 1, ["VPG", "ns"], "VNG"),                    # XMN2D
        mos(NM, 30, 8, 1, ["VSS", "VSS"], "VSS"),
    )),
    ("n", tapped(  # row 4: cascode MP1C, mirror a b b a (halves of MP1, MP2), cascode MP2C
        mos(PM, 40, 1, 4, ["p1", "VNG", "p1", "VNG", "p1"], "VPC"),  # XMP1C
        mos(PM, 24, 4, 2, ["VDD", "p1", "VDD"], "VPG"),             # XMP1, half
        mos(PM, 24, 4, 2, ["VDD", "p2", "VDD"], "VPG"),             # XMP2, half
        mos(PM, 24, 4, 2, ["VDD", "p2", "VDD"], "VPG"),             # XMP2, half
        mos(PM, 24, 4, 2, ["VDD", "p1", "VDD"], "VPG"),             # XMP1, half
        mos(PM, 40, 1, 4, ["p2", "VPG", "p2", "VPG", "p2"], "VPC"),  # XMP2C
    )),
    ("n", [  # row 5: start-up copy, detector pull-up, pull-downs, enable inverter and park switches
        mos(PM, 0.45, 40, 1, ["dead", "VDD"], "VSS", tap="ntap1"),  # XMDP
        mos(PM, 4.8, 4, 1, ["sx", "VDD"], "VPG"),                   # XMSP
        mos(PM, 4, 1, 1, ["vx", "sx"], "VPC"),                      # XMSPC
        "tap",
        mos(PM, 2, 2, 1, ["pd", "VPG"], "vx"),                      # XMPD
        mos(PM, 1, 2, 1, ["pd", "VPC"], "vx"),                      # XMPDC
        mos(PM, 2, 0.5, 1, ["ENB", "VDD"], "EN"),                   # XMIP
        mos(PM, 2, 0.5, 1, ["ENI", "VDD"], "ENB"),                  # XMBP
        "tap",
        mos(PM, 2, 0.5, 1, ["VPG", "VDD"], "ENI"),                  # XMKPG
        mos(PM, 2, 0.5, 1, ["VPC", "VDD"], "ENI"),                  # XMKPC
    ]),
]

# ---- labels: every port, and every inner net a bench probes; then the tracks and the file -------------
PORTS = ["VDD", "VSS", "EN", "ENB", "ENI", "VPG", "VPC", "VNG", "SUD"]
INNER = ["vx", "ns", "dead", "sx", "pd", "kd", "p1", "p2"]
build(ROWS, PORTS + INNER, "build/gds/pudgem_core.gds")

"""pudgem_core layout: the beta-multiplier core and its start-up, drawn with the kit's PCells.

Run from the project's root:  klayout -zz -r layout/pudgem_core.py   (writes build/gds/pudgem_core.gds)

Plan (bottom to top): five rows of devices with routing channels between them (layout/rows.py draws the
rows, channels, tracks and spines).
  row 1  start-up and enable nmos          row 4  pmos mirror MP1/MP2 (a b b a), cascodes beside
  row 2  hold caps, detector nmos, RS       row 5  start-up, enable and park pmos
  row 3  MN1/MN2 common-centroid row d b b a b b d

RS and the wires in series with it (design review R29: RS is 7.2 kohm and extraction is capacitance only):
  - RS's four strips (2u x 13.6u) end row 2, under MN1's right half, the tap column beside it and most of unit
    C, a dummy strip each side; their heads face the matched row. RS's table of head nets draws them: the foot's
    top head (XRS4, VSS) and ns's (XRS1) rise into pads with via1 and via2 arrays, the foot's over the left
    dummy (looped onto it), ns's over the right one (looped, on VSS from below); r2's plate joins two heads
    on top, r1's and r3's plates two below.
  - ns: the MN2 units' source strips are widened to 0.8 um and carry via1 and via2 columns into band A, a
    metal3 strap across the row's middle from unit A's source to D's (metal2 under it on each side of band
    B); a metal3 strap drops from band A between MN1's gate drop and unit C's onto ns's pad.
  - VSS point: MN1's source strip (widened, a via1 column) under band B, a metal2 plate over MN1; the foot's
    metal3 strap rises from the foot's pad onto band B's foot with a via2 array, and one drop from MN1's
    source strip to VSS's track is the only other way out: RS's foot and MN1's source meet there.
The resistance of each of these wires is listed in the design note on RS's series wires.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import NM, PM, Part, box, build, column, grid, ly, mos, new_block, pcell, put, repin, shapes, \
    strips_x, tapped  # noqa: E402
import klayout.db as db  # noqa: E402

GDS = "build/gds/pudgem_core.gds"
cell = new_block("pudgem_core")


# ---- RS: four rppd strips in series, a dummy strip each side ---------------------------------------------
RS_W, RS_L = 2.0, 13.6      # XRS1-4: w=2u l=13.6u each (PCell heads: metal1 0.13-0.43 um beyond l, and below 0)
RP, RX0 = RS_W + 0.3, 0.6   # strip pitch (poly 0.3 apart: pSD, SalBlock and EXTBlock merge); first strip's x
T0, T1 = RS_L + 0.13, RS_L + 0.43   # the top heads' metal1 (the bottom heads': -0.43..-0.13)
RPAD = RS_L + 0.7           # bottom of the pads' via arrays, 0.27 um over the top heads
RTOP = 16.0                 # top of the pads and of r2's plate: the row's height (XMCX's 16 um)
RBOT = -2.4                 # bottom of r1's and r3's plates
RW = RX0 + 5 * RP + RS_W + 0.6  # the right loop's bar ends here
# RS's table of head nets: strips 1-4 left to right (0 and 5 are the dummies), each (net at its top head,
# net at its bottom head). A top head of ns or of the foot (VSS) rises into that net's pad, which runs from
# the net's first strip to its last and over the dummy beside it; other neighbours of one net share a plate.
RS_HEADS = [("VSS", "r3"), ("r2", "r3"), ("r2", "r1"), ("ns", "r1")]     # XRS4, XRS3, XRS2, XRS1
PADS = ("VSS", "ns")


def head(i):
    """x span of strip i's metal1 head."""
    return RX0 + i * RP + 0.02, RX0 + i * RP + RS_W - 0.02


def pad_x(net):
    """x span of net's pad over the top heads, in RS's own x."""
    s = [i + 1 for i, (t, _b) in enumerate(RS_HEADS) if t == net]
    return (0.0 if min(s) == 1 else head(min(s))[0]), (RW if max(s) == 4 else head(max(s))[1])


def rs_block():
    """RS (XRS1-4 as the table of head nets gives them) between dummy strips 0 and 5. Returns the part; its
    pads' metal2, metal3 and via arrays are drawn by rs_pads() once its place is known."""
    cell_r = pcell("rppd", w=RS_W, l=RS_L)

    def draw(x, y):
        for i in range(6):
            put(cell_r, x + RX0 + i * RP, y)
        h = [(x + a, x + b) for a, b in (head(i) for i in range(6))]
        # dummy 0: both heads joined by a bar on its left, which rises into the foot's pad
        box("m1", x, y - 0.43, x + 0.3, y + RTOP)
        box("m1", x, y - 0.43, h[0][0] + 0.1, y - 0.13)
        box("m1", x, y + T0, h[0][0] + 0.1, y + T1)
        # dummy 5: both heads joined by a bar on its right; its bottom head takes VSS (the pin below)
        box("m1", x + RW - 0.3, y - 0.43, x + RW, y + T1)
        box("m1", h[5][1] - 0.1, y - 0.43, x + RW, y - 0.13)
        box("m1", h[5][1] - 0.1, y + T0, x + RW, y + T1)
        for s in range(1, 5):
            t, b = RS_HEADS[s - 1]
            if t in PADS:                                   # the head rises into its net's pad
                box("m1", h[s][0], y + T0, h[s][1], y + RTOP)
            elif s < 4 and RS_HEADS[s][0] == t:             # a plate over two top heads of one net
                box("m1", h[s][0], y + T0, h[s + 1][1], y + RTOP)
            if s < 4 and RS_HEADS[s][1] == b:               # a plate under two bottom heads of one net
                box("m1", h[s][0], y + RBOT, h[s + 1][1], y - 0.13)
        for net in PADS:
            x0, x1 = pad_x(net)
            box("m1", x + x0, y + RPAD, x + x1, y + RTOP)
    return Part(RW, RTOP, draw, [("VSS", RX0 + 5 * RP + 1.0, -0.28, False)], mos=False)


def rs_pads(x, y):
    """The pads on metal2 and metal3 with stacked via1/via2 arrays: {net: (box, vias of each layer)}."""
    pads = {}
    for net in PADS:
        x0, x1 = pad_x(net)
        b = (x + x0, y + RPAD, x + x1, y + RTOP)
        box("m2", *b)
        box("m3", *b)
        pads[net] = (b, grid(("via1", "via2"), *b))
    return pads


# ---- rows, bottom to top --------------------------------------------------------------------------------
# row 3, the matched row: its ns strips get no pins (band A joins them), MN1's source none up (band B)
MN = (30, 8, 1)             # XMN1 and each XMN2 unit: w=30u l=8u, one finger; the dummies alike
_src_left = mos(NM, *MN, ["ns", "VPG"], "VNG")
_src_right = mos(NM, *MN, ["VPG", "ns"], "VNG")
MN2A = repin(mos(NM, *MN, ["ns", "VPG"], "VNG"), drop=["ns"])                 # XMN2A
MN2B = repin(mos(NM, *MN, ["ns", "VPG"], "VNG"), drop=["ns"])                 # XMN2B
MN2C = repin(mos(NM, *MN, ["VPG", "ns"], "VNG"), drop=["ns"])                 # XMN2C
MN2D = repin(mos(NM, *MN, ["VPG", "ns"], "VNG"), drop=["ns"])                 # XMN2D
_mn1 = mos(NM, *MN, ["VSS", "VNG"], "VNG")
_gate_end = shapes(pcell(NM, w=MN[0], l=MN[1], ng=MN[2]), (5, 0))[-1].right  # the gate bar's right end
FINGER = MN[0]              # the row's height
EXIT_Y = 0.75               # band B's way out to VSS: a drop from MN1's source strip
MN1 = repin(_mn1, drop=["VSS"], gate_x=_gate_end - 0.4,                       # XMN1, its gate pin at the right
            extra=[("VSS", strips_x(_mn1)[0], EXIT_Y, False)])
RS = rs_block()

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
    ("p", [  # row 2: vx hold cap, dead-core detector, RS last (out of the row's ThickGateOx), under MN1
        mos(NM, 16, 16, 1, ["VSS", "VSS"], "vx"),                   # XMCX
        "tap",
        mos(NM, 6, 8, 1, ["dead", "VSS"], "VNG"),                   # XMDN
        "tap",
        mos(NM, 4, 4, 1, ["VSS", "VSS"], "dead"),                   # XMCD
        RS,                                                         # XRS1-4 and dummies
    ]),
    ("p", tapped(  # row 3: d b b a b b d, a = MN1, b = MN2 units, d = dummy; a tap column between units
        mos(NM, *MN, ["VSS", "VSS"], "VSS"),
        MN2A, MN2B, MN1, MN2C, MN2D,
        mos(NM, *MN, ["VSS", "VSS"], "VSS"),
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

# ---- labels: every port, and every inner net a bench probes (ns: on band A, below) ----------------------
PORTS = ["VDD", "VSS", "EN", "ENB", "ENI", "VPG", "VPC", "VNG", "SUD"]
INNER = ["vx", "dead", "sx", "pd", "kd", "p1", "p2"]
place = build(ROWS, PORTS + INNER, GDS)
base_p, base_m = place["row_base"][1], place["row_base"][2]
mn_x = {id(p): x for p, x in place["rows"][2][2]}
rs_x = {id(p): x for p, x in place["rows"][1][2]}[id(RS)]

# ---- the straps in series with RS (R29) -----------------------------------------------------------------
A0, A1 = 3.0, FINGER - 1.1  # band A (ns), in the matched row's own y: metal3, metal2 beside band B
B0, B1 = 0.35, 2.35         # band B's foot, where the foot's strap lands (band B is metal2 from B0 to A1)
ns_strips = [mn_x[id(MN2A)] + strips_x(_src_left)[0], mn_x[id(MN2B)] + strips_x(_src_left)[0],
             mn_x[id(MN2C)] + strips_x(_src_right)[1], mn_x[id(MN2D)] + strips_x(_src_right)[1]]
mn1_src = mn_x[id(MN1)] + strips_x(_mn1)[0]
mn1_gate = mn_x[id(MN1)] + _gate_end - 0.4              # MN1's gate drop
c_gate = mn_x[id(MN2C)] + MN2C.pins[-1][1]              # unit C's gate drop
foot_l, foot_r = mn_x[id(MN1)] + 1.0, mn1_gate - 0.15 - 0.5
ns_l, ns_r = mn1_gate + 0.15 + 0.5, c_gate - 0.15 - 0.5
for s in ns_strips + [mn1_src]:                  # 0.8 um source strips
    box("m1", s - 0.4, base_m, s + 0.4, base_m + FINGER)
n_v_ns = sum(column(("via1", "via2"), s, base_m + A0, base_m + A1) for s in ns_strips)
band_a = (ns_strips[0] - 0.4, base_m + A0, ns_strips[-1] + 0.4, base_m + A1)
band_b = (mn1_src - 0.4, base_m + B0, foot_r, base_m + A1)
box("m3", *band_a)
box("m2", band_a[0], band_a[1], band_b[0] - 0.65, band_a[3])     # 0.65 um clear of band B (M2.f)
box("m2", band_b[2] + 0.65, band_a[1], band_a[2], band_a[3])
box("m2", *band_b)
n_v_mn1 = column(("via1",), mn1_src, base_m + EXIT_Y + 0.55, base_m + A1)

pads = rs_pads(rs_x, base_p)


def strap(l, r, top, pad):
    """A metal3 strap from x l to r, from 0.3 um over the pads up to `top`, and its landing on `pad` (where
    the two overlap in x): no other net's pad comes under it, whatever the table of head nets."""
    box("m3", l, base_p + RTOP + 0.3, r, top)
    box("m3", max(l, pad[0]), base_p + RTOP - 0.5, min(r, pad[2]), base_p + RTOP + 0.5)
    return max(l, pad[0]), min(r, pad[2])


foot_land = strap(foot_l, foot_r, base_m + B1, pads["VSS"][0])
ns_land = strap(ns_l, ns_r, base_m + A1, pads["ns"][0])
n_v_b = grid(("via2",), foot_l, base_m + B0, foot_r, base_m + B1)
cell.shapes(ly.layer(10, 25)).insert(db.DText("ns", db.DTrans((ns_l + ns_r) / 2, base_m + (A0 + A1) / 2)))

ly.write(GDS)
bb = cell.dbbox()
print(f"{cell.name} with RS's straps: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2")
print(f"rows 2, 3 at y {base_p:.2f}, {base_m:.2f}; RS at x {rs_x:.2f}; ns strips at "
      + ", ".join(f"{s:.2f}" for s in ns_strips) + f"; MN1's source at {mn1_src:.2f}, gate drop {mn1_gate:.2f}; "
      f"band A {band_a[0]:.2f}..{band_a[2]:.2f}; band B {band_b[0]:.2f}..{band_b[2]:.2f}; "
      f"foot strap {foot_l:.2f}..{foot_r:.2f}, landing {foot_land[0]:.2f}..{foot_land[1]:.2f}; "
      f"ns strap {ns_l:.2f}..{ns_r:.2f}, landing {ns_land[0]:.2f}..{ns_land[1]:.2f}; "
      + "; ".join(f"{n} pad {b[0]:.2f}..{b[2]:.2f} x {b[1]:.2f}..{b[3]:.2f}, {v} vias a layer"
                  for n, (b, v) in pads.items())
      + f"; vias: ns strips {n_v_ns} (each of via1, via2), MN1's source {n_v_mn1}, band B landing {n_v_b}")

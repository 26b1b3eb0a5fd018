"""pudgem_lv_core layout: the 1.2 V variant's beta-multiplier core, its start-up, enable buffer and park
switches, drawn with the kit's sg13_lv PCells (layout/rows.py, family "lv": no ThickGateOx).

Run from the project's root:  klayout -zz -r layout/pudgem_lv_core.py   (writes build/gds/pudgem_lv_core.gds)

Plan (bottom to top): three rows with routing channels between them (layout/rows.py draws the rows,
channels, tracks and spines).
  row 1  nmos: MN1C and MN2K beside the matched row (never in it), the VX hold cap, then RS right under
         MN1, then the dead-core detector, the start-up diodes and sinks, the pull-down return and the
         enable inverters' nmos
  row 2  MN1 and the four MN2 units (40u/4u, four 10u fingers each), common centroid d B A MN1 C D d with a
         tap column between units (B, A, C, D: XMN2B, XMN2A, XMN2C, XMN2D; d: dummy)
  row 3  pmos: MP1C, then the mirror d a b b a d (a: a 4-finger half of MP1, b: of MP2; d: dummy) with a tap
         column between halves, MSP beside the mirror, then the start-up, detector, pull-down and park pmos
Fingers as the netlist gives them (ng, 10 um at most); MP1 and MP2 are two 4-finger halves each.

RS and the wires in series with it (design review R29: RS is 3.6 kohm and extraction is capacitance only):
  - RS's four strips (2u x 6.4u) sit in row 1 right under MN1, a dummy strip each side; their heads face
    the matched row. On top: ns's pad (strips 0-1), r2's plate (strips 2-3), the foot's pad (strips 4-5);
    below, r1's and r3's plates. The dummies are looped (both heads joined), the right one on the foot.
  - ns: the MN2 units' source strips are widened to 0.8 um and carry via1 and via2 columns into band A, a
    6 um metal2 and metal3 strap across the row's middle from B to D; a metal3 strap 8 um wide drops from
    band A over unit A's right end and the tap beside it to ns's pad (via1 and via2 arrays on RS's head).
  - VSS point: MN1's source strips (widened, via1 columns) join band B, a metal2 strap over MN1 below band
    A; the foot's metal3 strap (15 um wide) rises from the foot's pad onto band B with a via2 array, and one
    drop from band B to VSS's track is the only other way out: RS's foot and MN1's source meet there.
The resistance of each of these wires is listed in the design note on RS's series wires.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import GAP, NMLV as NM, PMLV as PM, Part, box, build, column, grid, ly, mos, new_block, pcell, put, \
    repin, shapes, strips_x, tapped  # noqa: E402
import klayout.db as db  # noqa: E402

GDS = "build/gds/pudgem_lv_core.gds"
cell = new_block("pudgem_lv_core", "lv")


def raised(part, dy):
    """part with its up pins dy higher, each strip under a metal1 pad from the strip's foot to 0.1 um above the
    via's: on a 0.15 um wide device the strip's pad would otherwise come within M1.b of the gate bar's corner,
    and the raised pad alone is under M1.d's area."""
    pins = [(n, x, y + dy if up else y, up) for n, x, y, up in part.pins]

    def draw(x, y):
        part.draw(x, y)
        for _n, px, py, up in pins:
            if up:
                box("m1", x + px - 0.145, y + 0.02, x + px + 0.145, y + py + 0.245)
    return Part(part.width, part.height, draw, pins)


def spacer(width):
    return Part(width, 1.0, lambda x, y: None, [], mos=False)


def row_end(parts):
    """x of the right edge of the last of `parts`, as build() places a row (a tap column first)."""
    seq, x = ["tap"] + list(parts), 0.0
    for i, p in enumerate(seq):
        w = 1.0 if p == "tap" else p.width
        mos_p = p == "tap" or p.mos
        if i == len(seq) - 1:
            return x + w
        nxt = seq[i + 1]
        x += w + (GAP if mos_p and (nxt == "tap" or nxt.mos) else 2.0)


# ---- RS: four rppd strips in series, a dummy strip each side ---------------------------------------------
RS_W, RS_L = 2.0, 6.4       # XRS1-4: w=2u l=6.4u each (the PCell's heads: metal1 0.13-0.43 um beyond l, and below 0)
RP, RX0 = RS_W + 0.3, 0.6   # strip pitch (poly 0.3 apart: pSD, SalBlock and EXTBlock merge); first strip's x
RPAD = RS_L + 0.7           # bottom of the pads' via arrays, 0.27 um over the top heads
RTOP = max(10.5, RPAD + 3.4)    # top of the heads' pads and r2's plate
RBOT = -2.4                 # bottom of r1's and r3's plates
RW = RX0 + 5 * RP + RS_W + 0.6  # the right loop's bar ends here


def head(i):
    """x span of strip i's metal1 head."""
    return RX0 + i * RP + 0.02, RX0 + i * RP + RS_W - 0.02


def rs_block():
    """RS (XRS1-4: strips 1-4, ns at strip 1's top, the foot at strip 4's top) between dummy strips 0 and 5.
    Returns the part; its pads are drawn by rs_pads() once its place is known."""
    cell_r = pcell("rppd", w=RS_W, l=RS_L)
    t0, t1 = RS_L + 0.13, RS_L + 0.43         # the top heads' metal1 (the bottom heads': -0.43..-0.13)

    def draw(x, y):
        for i in range(6):
            put(cell_r, x + RX0 + i * RP, y)
        h = [(x + a, x + b) for a, b in (head(i) for i in range(6))]
        # dummy 0: both heads joined by a bar on its left; its bottom head takes VSS (the pin below)
        box("m1", x, y - 0.43, x + 0.3, y + t1)
        box("m1", x, y - 0.43, h[0][0] + 0.1, y - 0.13)
        box("m1", x, y + t0, h[0][0] + 0.1, y + t1)
        # r1 (strips 1-2) and r3 (strips 3-4): plates below the bottom heads
        box("m1", h[1][0], y + RBOT, h[2][1], y - 0.13)
        box("m1", h[3][0], y + RBOT, h[4][1], y - 0.13)
        # r2 (strips 2-3): a plate over the top heads
        box("m1", h[2][0], y + t0, h[3][1], y + RTOP)
        # ns: strip 1's head and a pad over strips 0-1 (clear of dummy 0's top head)
        box("m1", h[1][0], y + t0, h[1][1], y + RTOP)
        box("m1", h[0][0], y + RPAD, h[1][1], y + RTOP)
        # the foot: strips 4-5's heads and a pad over them; dummy 5's loop on its right joins the pad
        box("m1", h[4][0], y + t0, x + RW, y + RTOP)
        box("m1", x + RW - 0.3, y - 0.43, x + RW, y + RTOP)
        box("m1", h[5][0], y - 0.43, x + RW, y - 0.13)
    return Part(RW, RTOP, draw, [("VSS", RX0 + 1.0, -0.28, False)], mos=False)


def rs_pads(x, y):
    """ns's and the foot's pads on metal2 and metal3 with stacked via1/via2 arrays; returns their boxes."""
    ns = (x + head(0)[0], y + RPAD, x + head(1)[1], y + RTOP)
    foot = (x + head(4)[0], y + RPAD, x + RW, y + RTOP)
    n = {}
    for name, b in (("ns", ns), ("foot", foot)):
        box("m2", *b)
        box("m3", *b)
        n[name] = grid(("via1", "via2"), *b)
    return ns, foot, n


# ---- rows, bottom to top --------------------------------------------------------------------------------
# row 2: the matched row; its ns strips get no pins (band A joins them), MN1's sources none either (band B)
MN = (40, 4, 4)             # XMN1 and each XMN2 unit: w=40u l=4u ng=4 (10u fingers); the dummies alike
UNIT = (NM, *MN, ["ns", "n2", "ns", "n2", "ns"], "VNG")
_unit = mos(*UNIT)
MN2B, MN2A, MN2C, MN2D = (repin(mos(*UNIT), drop=["ns"]) for _ in range(4))   # XMN2B, XMN2A, XMN2C, XMN2D
_mn1 = mos(NM, *MN, ["VSS", "VNG", "VSS", "VNG", "VSS"], "VNG")               # XMN1, plain diode on VNG
_gate_end = shapes(pcell(NM, w=MN[0], l=MN[1], ng=MN[2]), (5, 0))[-1].right  # the gate bar's right end
FINGER = MN[0] / MN[2]      # the row's height
EXIT_Y = 0.75               # band B's way out to VSS: a drop from MN1's left source strip
MN1 = repin(_mn1, drop=["VSS"], gate_x=_gate_end - 0.4, extra=[("VSS", strips_x(_mn1)[0], EXIT_Y, False)])
NDUM = [mos(NM, *MN, ["VSS"] * (MN[2] + 1), "VSS") for _ in range(2)]
MN_ROW = tapped(NDUM[0], MN2B, MN2A, MN1, MN2C, MN2D, NDUM[1])
mn_x = {}
x = 0.0
for p in ["tap"] + MN_ROW:                      # x of the matched row's parts, as build() places them
    if isinstance(p, Part):
        mn_x[id(p)] = x
    x += (1.0 if p == "tap" else p.width) + GAP

# row 1: RS starts so that ns's pad ends left of MN1's exit drop and the foot's pad lies under MN1
RS = rs_block()
rs_x = mn_x[id(MN1)] + strips_x(_mn1)[0] - 0.15 - 0.38 - head(1)[1]
LEFT = [
    mos(NM, 160, 0.5, 16, ["VNG", "y1"] * 8 + ["VNG"], "VNC"),    # XMN1C, 16 x 10u: 2x MN2K's W/L, triode
    "tap",
    mos(NM, 120, 1, 12, ["n2", "VPG"] * 6 + ["n2"], "VNC"),       # XMN2K, 12 x 10u: holds MN2's drain
    "tap",
    mos(NM, 10, 10, 1, ["VSS", "VSS"], "vx"),                     # XMCX, ~1 pF on VX
]
RIGHT = [
    "tap",
    mos(NM, 5, 4, 1, ["dead", "VSS"], "VNG"),                     # XMDN
    mos(NM, 2, 2, 1, ["VSS", "VSS"], "dead"),                     # XMCD
    mos(NM, 1, 0.13, 1, ["vx", "VSS"], "dead"),                   # XMXR
    raised(mos(NM, 0.15, 2.3, 1, ["vx", "vxm"], "vx"), 0.15),     # XMSN, upper diode
    mos(NM, 1, 1, 1, ["vxm", "VSS"], "vxm"),                      # XMSNB, lower diode
    mos(NM, 1, 1, 1, ["vx", "VSS"], "kd"),                        # XMKS
    mos(NM, 1, 0.13, 1, ["vx", "VSS"], "ENB"),                    # XMKVX
    "tap",
    mos(NM, 4, 0.13, 1, ["pd", "kd"], "ENI"),                     # XMSW
    mos(NM, 20, 1, 2, ["SUD", "kd", "SUD"], "kd"),                # XMKD, 2 x 10u
    mos(NM, 0.5, 0.13, 1, ["ENB", "VSS"], "EN"),                  # XMIN
    mos(NM, 1, 0.13, 1, ["ENI", "VSS"], "ENB"),                   # XMBN
    mos(NM, 2, 0.13, 1, ["VNG", "VSS"], "ENB"),                   # XMKNG
]
# the left part ends 0.9 um left of ns's strap; the right part starts right of the foot's strap and of MN1's
# gate drop
ns_left = mn_x[id(MN2A)] + MN2A.pins[-1][1] + 0.15 + 0.5          # right of unit A's gate drop
foot_l, foot_r = mn_x[id(MN1)] + 1.0, mn_x[id(MN1)] + _gate_end - 0.4 - 0.15 - 0.5
left_end = row_end(LEFT)
gaps = (rs_x - left_end - 4.0, foot_r + 1.5 - (rs_x + RW) - 4.0)
assert left_end < ns_left - 0.9 and min(gaps) >= 0, (left_end, ns_left, gaps)
ROW1 = LEFT + [spacer(gaps[0]), RS, spacer(gaps[1])] + RIGHT

ROWS = [
    ("p", ROW1),
    ("p", MN_ROW),
    ("n", [
        mos(PM, 40, 0.5, 4, ["p1", "y1", "p1", "y1", "p1"], "VPC"),   # XMP1C, 4 x 10u, beside the mirror
        "tap",
        *tapped(
            mos(PM, 40, 2, 4, ["VDD"] * 5, "VDD"),                     # dummy
            mos(PM, 40, 2, 4, ["VDD", "p1", "VDD", "p1", "VDD"], "VPG"),     # XMP1, half (4 x 10u)
            mos(PM, 40, 2, 4, ["VDD", "VPG", "VDD", "VPG", "VDD"], "VPG"),   # XMP2, half
            mos(PM, 40, 2, 4, ["VDD", "VPG", "VDD", "VPG", "VDD"], "VPG"),   # XMP2, half
            mos(PM, 40, 2, 4, ["VDD", "p1", "VDD", "p1", "VDD"], "VPG"),     # XMP1, half
            mos(PM, 40, 2, 4, ["VDD"] * 5, "VDD")),                    # dummy
        "tap",
        mos(PM, 8, 2, 1, ["sx", "VDD"], "VPG"),                        # XMSP, 1:10 copy beside the mirror
        mos(PM, 1, 2, 1, ["vx", "sx"], "VPC"),                         # XMSPC
        mos(PM, 2, 1, 1, ["pd", "VPG"], "vx"),                         # XMPD
        mos(PM, 1, 1, 1, ["pd", "VPC"], "vx"),                         # XMPDC
        "tap",
        raised(mos(PM, 0.15, 10, 1, ["dead", "VDD"], "VSS"), 0.15),    # XMDP, weak pull-up
        "tap",
        mos(PM, 1, 0.13, 1, ["ENB", "VDD"], "EN"),                     # XMIP
        mos(PM, 2, 0.13, 1, ["ENI", "VDD"], "ENB"),                    # XMBP
        mos(PM, 2, 0.13, 1, ["VPG", "VDD"], "ENI"),                    # XMKPG
        mos(PM, 2, 0.13, 1, ["VPC", "VDD"], "ENI"),                    # XMKPC
    ]),
]

# ---- labels: every port, and every inner net a bench may probe (ns: on band A, below) --------------------
PORTS = ["VDD", "VSS", "EN", "ENB", "ENI", "VPG", "VPC", "VNG", "VNC", "SUD"]
INNER = ["vx", "vxm", "dead", "sx", "pd", "kd", "y1", "n2", "p1"]
place = build(ROWS, PORTS + INNER, GDS)
base_p, base_m = place["row_base"][0], place["row_base"][1]
placed = {id(p): x for p, x in place["rows"][1][2]}
assert all(abs(placed[k] - v) < 1e-6 for k, v in mn_x.items()), "the matched row moved"
assert abs(dict((id(p), x) for p, x in place["rows"][0][2])[id(RS)] - rs_x) < 1e-6, "RS moved"

# ---- the straps in series with RS (R29) -----------------------------------------------------------------
A0, A1 = 3.0, FINGER - 1.0  # band A (ns), in the matched row's own y: metal2 and metal3
B0, B1 = 0.35, 2.35         # band B (MN1's sources, the VSS point): metal2
units = [MN2B, MN2A, MN2C, MN2D]
ns_strips = [mn_x[id(u)] + s for u in units for s in strips_x(_unit)[::2]]
vss_strips = [mn_x[id(MN1)] + s for s in strips_x(_mn1)[::2]]
for s in ns_strips + vss_strips:                  # 0.8 um source strips
    box("m1", s - 0.4, base_m, s + 0.4, base_m + FINGER)
n_v1_ns = sum(column(("via1", "via2"), s, base_m + A0, base_m + A1) for s in ns_strips)
band_a = (ns_strips[0] - 0.4, base_m + A0, ns_strips[-1] + 0.4, base_m + A1)
box("m2", *band_a)
box("m3", *band_a)
band_b = (vss_strips[0] - 0.4, base_m + B0, vss_strips[-1] + 0.4, base_m + B1)
box("m2", *band_b)
n_v1_mn1 = sum(column(("via1",), s, base_m + (EXIT_Y + 0.55 if s == vss_strips[0] else B0), base_m + B1)
               for s in vss_strips)

ns_pad, foot_pad, n_pad = rs_pads(rs_x, base_p)
ns_strap = (ns_left, base_p + RTOP - 0.5, ns_pad[2], base_m + A1)
box("m3", *ns_strap)
foot_strap = (foot_l, base_p + RTOP - 0.5, foot_r, base_m + B1)
box("m3", *foot_strap)
assert foot_l <= foot_pad[0] and foot_pad[2] <= foot_r, "the foot's pad leaves its strap"
n_v2_b = grid(("via2",), foot_l, base_m + B0, foot_r, base_m + B1)
top_cell_label = db.DText("ns", db.DTrans((ns_strap[0] + ns_strap[2]) / 2, base_m + (A0 + A1) / 2))
cell.shapes(ly.layer(10, 25)).insert(top_cell_label)

ly.write(GDS)
bb = cell.dbbox()
print(f"{cell.name} with RS's straps: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2")
print(f"RS at x {rs_x:.2f}; ns strap {ns_strap[0]:.2f}..{ns_strap[2]:.2f} x {ns_strap[1]:.2f}..{ns_strap[3]:.2f}; "
      f"foot strap {foot_strap[0]:.2f}..{foot_strap[2]:.2f} x {foot_strap[1]:.2f}..{foot_strap[3]:.2f}; "
      f"band A {band_a[0]:.2f}..{band_a[2]:.2f}; band B {band_b[0]:.2f}..{band_b[2]:.2f}; "
      f"vias: ns strips {n_v1_ns} (each of via1, via2), MN1 sources {n_v1_mn1}, pads {n_pad}, "
      f"band B landing {n_v2_b}; rows at y {base_p:.2f}, {base_m:.2f}")

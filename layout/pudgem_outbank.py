"""pudgem_outbank layout: the PMOS copy, the NMOS reference and the four cascoded sinks, with the rails'
cmim decoupling, drawn with the kit's PCells.

Run from the project's root:  klayout -zz -r layout/pudgem_outbank.py   (writes build/gds/pudgem_outbank.gds)

Plan (bottom to top): four rows of devices with routing channels between them (layout/rows.py draws the
rows, channels, tracks and spines); the capacitors lie over them on Metal5 and TopMetal1.
  rows 1, 2  MNR and MO1..MO4, each as two 30u/12u halves in a 2-D common centroid, dummies at both ends:
               row 1  d 1 2 R 3 4 d        row 2  d 4 3 R 2 1 d
             every device has one half in each row, and both halves' centre is the array's centre
  row 3      cascodes MNRC and MOC1..MOC4 as 10u/1u halves, mirrored about the row's middle
             (d 1 2 R 3 4 4 3 R 2 1 d), then the park switch XMEN
  row 4      the PMOS copy XMPO (two 12u/4u fingers, as the core's mirror) beside its cascode XMPOC
  caps       XCNB (VNB) over the sink array, XCPG (VPG) over the PMOS copy and the cascode row, XCNC (VNC)
             and XCPC (VPC) beside them; each plate drops to its net's metal2 track by a via stack
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import NM, PM, build, ly, mos, new_block, pcell, put, tapped  # noqa: E402
import klayout.db as db  # noqa: E402

GDS = "build/gds/pudgem_outbank.gds"
cell = new_block("pudgem_outbank")


def sink(drain):
    """One half of MNR or of a sink MO_k (60u/12u): source on VSS, gate on VNB."""
    return mos(NM, 30, 12, 1, ["VSS", drain], "VNB")


def cascode(source, drain):
    """One half of MNRC or of a cascode MOC_k (20u/1u), gate on VNC."""
    return mos(NM, 10, 1, 1, [source, drain], "VNC")


def dummy(w, l):
    return mos(NM, w, l, 1, ["VSS", "VSS"], "VSS")


# ---- rows, bottom to top --------------------------------------------------------------------------------
CASC = [("NO1", "OUT1"), ("NO2", "OUT2"), ("NR", "VNB"), ("NO3", "OUT3"), ("NO4", "OUT4")]
ROWS = [
    ("p", tapped(  # row 1: d 1 2 R 3 4 d, a tap column between units (as the core's MN1/MN2 row)
        dummy(30, 12),
        sink("NO1"), sink("NO2"), sink("NR"), sink("NO3"), sink("NO4"),   # XMO1, XMO2, XMNR, XMO3, XMO4
        dummy(30, 12),
    )),
    ("p", tapped(  # row 2: d 4 3 R 2 1 d, the other halves
        dummy(30, 12),
        sink("NO4"), sink("NO3"), sink("NR"), sink("NO2"), sink("NO1"),
        dummy(30, 12),
    )),
    ("p", [dummy(10, 1)]  # row 3: cascode halves mirrored about the middle, then the park switch
        + [cascode(s, d) for s, d in CASC] + [cascode(s, d) for s, d in reversed(CASC)]
        + [dummy(10, 1), "tap",
           mos(NM, 2, 0.5, 1, ["VNB", "VSS"], "ENB")]),                       # XMEN
    ("n", [
        mos(PM, 20, 1, 2, ["NPC", "VNB", "NPC"], "VPC"),                      # XMPOC
        mos(PM, 24, 4, 2, ["VDD", "NPC", "VDD"], "VPG"),                      # XMPO
    ]),
]

# ---- labels: every port, and every inner net (headroom finds the sinks by their gate net VNB) ----------
PORTS = ["VDD", "VSS", "ENB", "VPG", "VPC", "VNC", "OUT1", "OUT2", "OUT3", "OUT4"]
INNER = ["VNB", "NPC", "NR", "NO1", "NO2", "NO3", "NO4"]
place = build(ROWS, PORTS + INNER, GDS)
track_y, ends = place["track_y"], place["ends"]

# ---- decoupling capacitors ------------------------------------------------------------------------------
# Each cmim's bottom plate (Metal5) goes to its supply and its top plate (TopMetal1) to the rail, as the
# netlist has them (top plate first). A plate reaches its net's metal2 track by a via stack: via2, metal3
# and metal4 pads, via4 onto a Metal5 tab of the bottom plate, or onto a Metal5 island under a TopVia1 and
# a TopMetal1 tab of the top plate. A track is lengthened along its own height to the stack where needed.
L = {name: ly.layer(*ln) for name, ln in {
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}.items()}
RIM, TM1_MIN, TM1_SPACE, M5_SPACE = 0.6, 1.64, 1.64, 1.0   # cmim's Metal5 rim; TM1.a, TM1.b; wide Metal5
caps = {}                          # name -> (x0, y0, side, bottom-plate box, top-plate box)


def rect(layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def metal3_nearby(x, y, net, reach):
    """Other nets' metal3 (pin drops and spines) within `reach` of (x, y): the stack's pad must stay clear."""
    near = []
    for pnet, px, py, up, r in place["pins"]:
        ty = track_y[(r + 1, "lo", pnet) if up else (r, "hi", pnet)]
        lo, hi = (py - 0.15, ty + 0.15) if up else (ty - 0.15, py + 0.15)
        if pnet != net and abs(px - x) < reach + 0.15 and lo - reach < y < hi + reach:
            near.append((pnet, px))
    for snet, sx in place["spine_x"].items():
        ys = [track_y[k] for k in track_y if k[2] == snet]
        if snet != net and abs(sx - x) < reach + 0.15 and min(ys) - 0.15 - reach < y < max(ys) + 0.15 + reach:
            near.append((snet, sx))
    return near


def stack(key, x):
    """From the metal2 track `key` at x up to a Metal5 pad: returns (x, y)."""
    y = track_y[key]
    near = metal3_nearby(x, y, key[2], 0.45)
    assert not near, f"stack of {key} at x={x:.2f} meets metal3 of {near}"
    x0, x1 = ends[key]
    if not x0 - 0.2 <= x <= x1 + 0.2:            # lengthen the track along its height
        rect("m2", min(x, x0) - 0.2, y - 0.15, max(x, x1) + 0.2, y + 0.15)
    square("via2", x, y, 0.095)
    square("m3", x, y, 0.2)
    square("via3", x, y, 0.095)
    square("m4", x, y, 0.2)
    square("via4", x, y, 0.095)
    return x, y


def cmim(name, side, x0, y0):
    """A cmim of `side` um with its MIM's lower left corner at (x0, y0); returns its plates' boxes."""
    c = pcell("cmim", w=side, l=side)
    put(c, x0, y0)
    m5 = db.Region(c.begin_shapes_rec(ly.layer(67, 0))).bbox().to_dtype(ly.dbu).moved(x0, y0)
    tm1 = db.Region(c.begin_shapes_rec(ly.layer(126, 0))).bbox().to_dtype(ly.dbu).moved(x0, y0)
    caps[name] = (x0, y0, side, m5, tm1)
    return m5, tm1


def bottom_tab(m5, key, x):
    """The bottom plate's Metal5 tab from the plate to the net's stack at (x, track)."""
    sx, sy = stack(key, x)
    rect("m5", sx - 0.5, sy - 0.5, sx + 0.5, sy + 0.5)
    if sy < m5.bottom:
        rect("m5", sx - 0.5, sy, sx + 0.5, m5.bottom + 0.5)
    elif sy > m5.top:
        rect("m5", sx - 0.5, m5.top - 0.5, sx + 0.5, sy)
    elif sx < m5.left:
        rect("m5", sx, sy - 0.5, m5.left + 0.5, sy + 0.5)
    elif sx > m5.right:
        rect("m5", m5.right - 0.5, sy - 0.5, sx, sy + 0.5)


def top_tab(m5, tm1, key, x):
    """The top plate's TopMetal1 tab from the plate to a TopVia1 over a Metal5 island on the net's stack."""
    sx, sy = stack(key, x)
    gap = max(m5.left - sx, sx - m5.right, m5.bottom - sy, sy - m5.top)
    assert gap >= 0.5 + M5_SPACE, f"island of {key} at ({sx:.2f}, {sy:.2f}) is {gap:.2f} um from its plate"
    square("m5", sx, sy, 0.5)
    square("tv1", sx, sy, 0.21)
    h = TM1_MIN / 2
    square("tm1", sx, sy, h)
    if sx < tm1.left:
        rect("tm1", sx, sy - h, tm1.left + 1, sy + h)
    elif sx > tm1.right:
        rect("tm1", tm1.right - 1, sy - h, sx, sy + h)
    elif sy < tm1.bottom:
        rect("tm1", sx - h, sy, sx + h, tm1.bottom + 1)
    else:
        rect("tm1", sx - h, tm1.top - 1, sx + h, sy)


sink_w = place["rows"][0][3]                            # the sink rows' width
top_y = track_y[(4, "lo", "VNB")] + 0.8                 # the top channel's upper edge

# XCNB (VNB-VSS, 2 pF) over the middle of the sink array, its plates reaching channel 1 on either side
side = 36.5
m5, tm1 = cmim("XCNB", side, sink_w / 2 - side / 2, track_y[(1, "hi", "VNB")] - side / 2)
top_tab(m5, tm1, (1, "hi", "VNB"), m5.left - 0.5 - M5_SPACE)
bottom_tab(m5, (1, "lo", "VSS"), m5.right + 1.5)

# XCPG (VPG-VDD, 2 pF) over the PMOS copy and the cascode row, its top edge at the block's
m5, tm1 = cmim("XCPG", side, RIM, top_y - RIM - side)
pg_island = m5.right + 0.5 + M5_SPACE
top_tab(m5, tm1, (3, "hi", "VPG"), pg_island)
bottom_tab(m5, (4, "lo", "VDD"), pg_island)

# XCNC (VNC-VSS, 0.39 pF) beside the cascode row, right of XCPG, above channel 2's VNC track
side = 16.0
x0 = pg_island + TM1_MIN / 2 + TM1_SPACE + 0.5
m5, tm1 = cmim("XCNC", side, x0 + RIM, track_y[(2, "hi", "VNC")] + 0.5 + M5_SPACE + RIM)
top_tab(m5, tm1, (2, "hi", "VNC"), (m5.left + m5.right) / 2)
bottom_tab(m5, (2, "lo", "VSS"), m5.left + 1.0)

# XCPC (VPC-VDD, 0.39 pF) right of XCNC, level with channel 3's VPC track, its island to its left
pc_island = tm1.right + TM1_SPACE + TM1_MIN / 2
m5, tm1 = cmim("XCPC", side, pc_island + 0.5 + M5_SPACE + RIM, track_y[(3, "hi", "VPC")] - side / 2)
top_tab(m5, tm1, (3, "hi", "VPC"), pc_island)
bottom_tab(m5, (4, "lo", "VDD"), (m5.left + m5.right) / 2)

ly.write(GDS)
bb = cell.dbbox()
print(f"{cell.name} with its capacitors: {bb.width():.2f} x {bb.height():.2f} um = "
      f"{bb.width() * bb.height():.0f} um2; " + ", ".join(
          f"{n} {s:g} um at ({x:.1f}, {y:.1f})" for n, (x, y, s, *_r) in caps.items()))

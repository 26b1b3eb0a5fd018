"""pudgem_core layout: the beta-multiplier core and its start-up, drawn with the kit's PCells.

Run from the project's root:  klayout -zz -r layout/pudgem_core.py   (writes build/gds/pudgem_core.gds)

Plan (bottom to top): five rows of devices with routing channels between them.
  row 1  start-up and enable nmos          row 4  pmos mirror MP1/MP2 (a b b a), cascodes beside
  row 2  hold caps, detector nmos, RS       row 5  start-up, enable and park pmos
  row 3  MN1/MN2 common-centroid row d b b a b b d
Every device has its fingers vertical, its gates joined by a poly bar below it and its source/drain
strips on metal1. Source/drain pins drop up on metal3 to a metal2 track of their net in the channel
above; gate pins drop down to a track in the channel below. A net met in more than one track is joined
by a metal3 spine at the left edge. Tap columns between devices keep every N+ area within LU.b's 20 um.
"""
import os
import sys

pdk = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set: the kit is found under it")
sys.path += [pdk + "/ihp-sg13g2/libs.tech/klayout/python",
             pdk + "/ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pudgem_core")
LAY = {name: ly.layer(*ln) for name, ln in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m2.label": (10, 25), "m3.label": (30, 25)}.items()}

GAP = 0.8      # activ to activ between neighbours in a row
TRACK = 0.3    # metal2 track and metal3 drop width
PITCH = 0.7    # track and spine pitch


def box(layer, x0, y0, x1, y1):
    top.shapes(LAY[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def shapes(cell, layer):
    """Merged boxes of one layer of a pcell variant, left to right."""
    reg = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    return sorted((b.to_dtype(ly.dbu) for b in (p.bbox() for p in reg.each())), key=lambda b: b.left)


class Part:
    """One placed element of a row: pcell instances and extra shapes, with pins (net, x, y, up)."""

    def __init__(self, width, height, draw, pins, mos=True):
        self.width, self.height, self.draw, self.pins, self.mos = width, height, draw, pins, mos

    def place(self, x, y):
        self.draw(x, y)
        return [(net, x + px, y + py, up) for net, px, py, up in self.pins]


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: (v if k in ("ng",) else f"{v}u") for k, v in params.items()})


def put(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def mos(kind, w, l, ng, strips, gate, tap=None):
    """A transistor: strips = the nets of its source/drain strips left to right, gate = its gate net.
    tap = 'ptap1' or 'ntap1' draws a tap strip over a long, narrow device (its middle is far from a column)."""
    cell = pcell(kind, w=w, l=l, ng=ng)
    act = shapes(cell, (1, 0))[0]
    m1 = shapes(cell, (8, 0))
    fingers = shapes(cell, (5, 0))
    assert len(m1) == len(strips), (kind, w, l, ng)
    gb = fingers[0].bottom                      # gate ends below the activ
    gx = (fingers[len(fingers) // 2].left + fingers[len(fingers) // 2].right) / 2
    pins = [(net, (s.left + s.right) / 2, s.top - 0.25, True) for net, s in zip(strips, m1)]
    pins.append((gate, gx, gb - 0.30, False))
    height = act.height()
    tapcell = None
    if tap:                                     # tap strip over the device, clear of its end strips
        tapcell = pcell(tap, w=act.width() - 4.0, l=1.0)
        pins.append(("VSS" if tap == "ptap1" else "VDD", act.width() / 2, height + 1.0 + 0.6, True))
        height += 2.2

    def draw(x, y):
        put(cell, x, y)
        # gate bar: poly joining the fingers, contacts and metal1 under it
        box("poly", x + fingers[0].left, y + gb - 0.52, x + fingers[-1].right, y + gb)
        for f in fingers:
            n = max(1, min(4, int((f.width() - 0.14 + 0.18) / 0.34)))
            c0 = (f.left + f.right) / 2 - (n - 1) * 0.17
            for i in range(n):
                cx = x + c0 + i * 0.34
                box("cont", cx - 0.08, y + gb - 0.38, cx + 0.08, y + gb - 0.22)
        box("m1", x + fingers[0].left, y + gb - 0.445, x + fingers[-1].right, y + gb - 0.155)
        if tapcell:
            put(tapcell, x + 2.0, y + act.height() + 1.0)
    return Part(act.width(), height, draw, pins)


def tapcol(kind, height):
    """A tap column between devices: ptap1 in a p row, ntap1 in the nwell."""
    cell = pcell(kind, w=1.0, l=height)
    net = "VSS" if kind == "ptap1" else "VDD"
    return Part(1.0, height, lambda x, y: put(cell, x, y), [(net, 0.5, height - 0.45, True)])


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


def tapped(*parts):
    """parts with a tap column between each two."""
    return [q for p in parts for q in ("tap", p)][1:]


# ---- rows, bottom to top --------------------------------------------------------------------------------
NM, PM = "nmosHV", "pmosHV"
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

# ---- placement: tap columns at both ends of each row and where marked; tracks sized per channel ---------
BELOW, ABOVE = 0.9, 0.5        # room a row needs below its activ (gate bars) and above its tallest part
layout_rows = []               # (height, well, [(part, x)], width)
for well, parts in ROWS:
    height = max(p.height for p in parts if p != "tap")
    seq = ["tap"] + list(parts) + (["tap"] if parts[-1] == "tap" or parts[-1].mos else [])
    placed, x = [], 0.0
    for i, p in enumerate(seq):
        part = tapcol("ptap1" if well == "p" else "ntap1", height) if p == "tap" else p
        placed.append((part, x))
        nxt = seq[i + 1] if i + 1 < len(seq) else "tap"
        x += part.width + (GAP if part.mos and (nxt == "tap" or nxt.mos) else 2.0)
    layout_rows.append((height, well, placed, x - GAP))

# channel c lies below row c (c == number of rows: above the top row); lo tracks take drops up from the
# row below, hi tracks drops down from the row above
bands = []
for c in range(len(layout_rows) + 1):
    lo = {n for p, _ in layout_rows[c - 1][2] for n, *_r, up in p.pins if up} if c > 0 else set()
    hi = {n for p, _ in layout_rows[c][2] for n, *_r, up in p.pins if not up} if c < len(layout_rows) else set()
    bands.append((sorted(lo), sorted(hi)))

track_y, row_base, y = {}, [], 0.0
for c, (lo, hi) in enumerate(bands):
    y += 0.8
    for band, nets in (("lo", lo), ("hi", hi)):
        for net in nets:
            track_y[(c, band, net)] = y
            y += PITCH
    y += 0.8 + BELOW
    if c < len(layout_rows):
        row_base.append(y)
        y += layout_rows[c][0] + ABOVE

# ---- draw the rows ------------------------------------------------------------------------------------
all_pins = []                  # (net, x, y, up, row)
for r, ((height, well, placed, width), base) in enumerate(zip(layout_rows, row_base)):
    for part, x in placed:
        all_pins += [(*pin, r) for pin in part.place(x, base)]
    # thick gate oxide: one box over the row's transistors and taps (RS stays outside)
    mos_x = [x for part, x in placed if part.mos] + [x + part.width for part, x in placed if part.mos]
    box("tgo", min(mos_x) - 0.8, base - BELOW - 0.2, max(mos_x) + 0.8, base + height + 0.6)

# nwell: rows 4 and 5 and the channel between
nrows = [(b, l[0], l[3]) for l, b in zip(layout_rows, row_base) if l[1] == "n"]
box("nwell", -1.2, nrows[0][0] - BELOW - 0.6, max(w for *_, w in nrows) + 1.2, nrows[-1][0] + nrows[-1][1] + 1.2)


def via_stack(x, y):
    """metal1 -> metal3 at one point."""
    box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# pins: a metal3 drop from each pin to its net's track in the channel above (up) or below (down)
ends = {}                       # track -> [xmin, xmax]
for net, px, py, up, r in all_pins:
    key = (r + 1, "lo", net) if up else (r, "hi", net)
    ty = track_y[key]
    via_stack(px, py)
    box("m3", px - TRACK / 2, py - 0.15 if up else py + 0.15, px + TRACK / 2, ty + (0.15 if up else -0.15))
    via2(px, ty)
    e = ends.setdefault(key, [px, px])
    e[0], e[1] = min(e[0], px), max(e[1], px)

# spines: nets met in more than one track get a metal3 spine at the left edge
by_net = {}
for key in track_y:
    by_net.setdefault(key[2], []).append(key)
spines = sorted(n for n, keys in by_net.items() if len(keys) > 1)
spine_x = {n: -2.0 - i * PITCH for i, n in enumerate(spines)}
for net in spines:
    ys = [track_y[k] for k in by_net[net]]
    sx = spine_x[net]
    box("m3", sx - TRACK / 2, min(ys) - 0.15, sx + TRACK / 2, max(ys) + 0.15)
    for k in by_net[net]:
        ends[k][0] = min(ends[k][0], sx)
        via2(sx, track_y[k])
for key, (x0, x1) in ends.items():
    ty = track_y[key]
    box("m2", x0 - 0.2, ty - TRACK / 2, max(x1 + 0.2, x0 + 0.6), ty + TRACK / 2)   # >= M2.d's area

# ---- labels: every port, and every inner net a bench probes -----------------------------------------------
PORTS = ["VDD", "VSS", "EN", "ENB", "ENI", "VPG", "VPC", "VNG", "SUD"]
INNER = ["vx", "ns", "dead", "sx", "pd", "kd", "p1", "p2"]
for net in PORTS + INNER:      # on the spine where there is one, else at the track's left end
    k = by_net[net][0]
    if net in spine_x:
        top.shapes(LAY["m3.label"]).insert(db.DText(net, db.DTrans(spine_x[net], track_y[k])))
    else:
        top.shapes(LAY["m2.label"]).insert(db.DText(net, db.DTrans(ends[k][0], track_y[k])))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/pudgem_core.gds")
bb = top.dbbox()
print(f"pudgem_core: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2, "
      f"{len(all_pins)} pins, {len(track_y)} tracks, {len(spines)} spines")

"""Pudgem's way of drawing a block: rows of the kit's PCells (library SG13_dev) with metal2 track channels
between them, shared by the block scripts layout/pudgem_core.py, pudgem_casbias.py and pudgem_outbank.py.

A block script lists its rows bottom to top, each a well ("p" or "n") and its parts left to right (a
transistor from mos(), a tap column "tap", or a part of the script's own), then calls build(). Every
device has its fingers vertical, its gates joined by a poly bar below it and its source/drain strips on
metal1. Source/drain pins drop up on metal3 to a metal2 track of their net in the channel above; gate pins
drop down to a track in the channel below. A net met in more than one track is joined by a metal3 spine at
the left edge. Tap columns at both ends of a row and where marked keep every N+ area within LU.b's 20 um.

A block is of one device family, given to new_block(): "hv" (pudgem: the nmosHV/pmosHV PCells under a
ThickGateOx box over every MOS row) or "lv" (pudgem_lv: the nmos/pmos PCells and no ThickGateOx, since the kit
extracts a device under it as sg13_hv). A gate shorter than a contact's poly (0.30 um) gets a head of 0.32 um
where its bar takes the contact, and the lv family's via pads are 0.29 um wide and 0.50 um tall (M2.d's area),
so that the pads on the strips of a 0.13 um gate, 0.51 um apart, keep M2.b's 0.21 um.
"""
import os
import sys

pdk = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set: the kit is found under it")
sys.path += [pdk + "/ihp-sg13g2/libs.tech/klayout/python",
             pdk + "/ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

GAP = 0.8      # activ to activ between neighbours in a row
TRACK = 0.3    # metal2 track and metal3 drop width
PITCH = 0.7    # track and spine pitch
BELOW, ABOVE = 0.9, 0.5        # room a row needs below its activ (gate bars) and above its tallest part
NM, PM = "nmosHV", "pmosHV"           # the hv family's PCells
NMLV, PMLV = "nmos", "pmos"           # the lv family's
FAMILIES = {"hv": ((NM, PM), True), "lv": ((NMLV, PMLV), False)}    # (MOS PCells, under ThickGateOx)
HEAD = 0.32                            # poly around a contact (0.16 um and 0.07 each side), metal1 >= M1.d's area
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0), "m2.label": (10, 25),
          "m3.label": (30, 25)}

ly = db.Layout()
ly.dbu = 0.001
LAY = {name: ly.layer(*ln) for name, ln in LAYERS.items()}
top = None
family = "hv"


def new_block(name, fam="hv"):
    """The block's top cell, of device family `fam`; every later drawing call draws into it."""
    global top, family
    if fam not in FAMILIES:
        raise ValueError(f"unknown device family {fam!r}")
    top, family = ly.create_cell(name), fam
    return top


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
    assert kind in FAMILIES[family][0], f"{kind} is not of the block's family {family}"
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
        # gate bar: poly joining the fingers, contacts and metal1 under it; a short gate's bar is widened to
        # a contact's head about each finger (R25)
        x0 = min(fingers[0].left, fingers[0].center().x - HEAD / 2)
        x1 = max(fingers[-1].right, fingers[-1].center().x + HEAD / 2)
        box("poly", x + x0, y + gb - 0.52, x + x1, y + gb)
        for f in fingers:
            if f.width() < HEAD:
                box("poly", x + f.center().x - HEAD / 2, y + gb - 0.52, x + f.center().x + HEAD / 2, y + gb)
        for f in fingers:
            n = max(1, min(4, int((f.width() - 0.14 + 0.18) / 0.34)))
            c0 = (f.left + f.right) / 2 - (n - 1) * 0.17
            for i in range(n):
                cx = x + c0 + i * 0.34
                box("cont", cx - 0.08, y + gb - 0.38, cx + 0.08, y + gb - 0.22)
        box("m1", x + x0, y + gb - 0.445, x + x1, y + gb - 0.155)
        if tapcell:
            put(tapcell, x + 2.0, y + act.height() + 1.0)
    return Part(act.width(), height, draw, pins)


def tapcol(kind, height):
    """A tap column between devices: ptap1 in a p row, ntap1 in the nwell."""
    cell = pcell(kind, w=1.0, l=height)
    net = "VSS" if kind == "ptap1" else "VDD"
    return Part(1.0, height, lambda x, y: put(cell, x, y), [(net, 0.5, height - 0.45, True)])


def tapped(*parts):
    """parts with a tap column between each two."""
    return [q for p in parts for q in ("tap", p)][1:]


def via_stack(x, y):
    """metal1 -> metal3 at one point (lv: a narrow, tall metal2 pad)."""
    box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if FAMILIES[family][1]:
        box("m2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    else:
        box("m2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---- for a block script's own straps and pins ----------------------------------------------------------------
def repin(part, drop=(), gate_x=None, extra=()):
    """part with the up pins of nets `drop` left out (the script's straps join those strips), its gate pin
    moved to x = gate_x along the gate bar, and `extra` pins added."""
    pins = [p for p in part.pins if p[0] not in drop or not p[3]]
    if gate_x is not None:
        pins = pins[:-1] + [(pins[-1][0], gate_x, pins[-1][2], False)]
    return Part(part.width, part.height, part.draw, pins + list(extra))


def strips_x(part):
    """Centres of a transistor's source/drain strips (its up pins, left to right), in its own x."""
    return [x for _n, x, _y, up in part.pins if up]


def grid(layers, x0, y0, x1, y1, pitch_x=0.41, pitch_y=0.48):
    """A via array (0.19 um vias) filling the box inset by 0.06 um; pitch 0.48 in y keeps V1.b1/V2.b1."""
    nx = int((x1 - x0 - 0.12 - 0.19) / pitch_x + 1e-6) + 1
    ny = int((y1 - y0 - 0.12 - 0.19) / pitch_y + 1e-6) + 1
    cx0 = (x0 + x1) / 2 - (nx - 1) * pitch_x / 2
    cy0 = (y0 + y1) / 2 - (ny - 1) * pitch_y / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = cx0 + i * pitch_x, cy0 + j * pitch_y
            for layer in layers:
                box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    return nx * ny


def column(layers, cx, y0, y1):
    """Two columns of vias (pitch 0.41 both ways) on a 0.8 um strip centred on cx, from y0 to y1."""
    n = int((y1 - y0 - 0.12 - 0.19) / 0.41 + 1e-6) + 1
    cy0 = (y0 + y1) / 2 - (n - 1) * 0.41 / 2
    for dx in (-0.205, 0.205):
        for j in range(n):
            for layer in layers:
                box(layer, cx + dx - 0.095, cy0 + j * 0.41 - 0.095, cx + dx + 0.095, cy0 + j * 0.41 + 0.095)
    return 2 * n


def build(rows, labels, gds):
    """Place the rows bottom to top with a channel of tracks below each and above the top one, route every
    pin to its net's track, join a net's tracks by a spine, label `labels` and write `gds`. Returns a
    dict of the placement (row bases, tracks, spines, pins) for a script that draws more over it."""
    layout_rows = []               # (height, well, [(part, x)], width)
    for well, parts in rows:
        height = max(p.height for p in parts if p != "tap")
        seq = ["tap"] + list(parts) + (["tap"] if parts[-1] == "tap" or parts[-1].mos else [])
        placed, x = [], 0.0
        for i, p in enumerate(seq):
            part = tapcol("ptap1" if well == "p" else "ntap1", height) if p == "tap" else p
            placed.append((part, x))
            nxt = seq[i + 1] if i + 1 < len(seq) else "tap"
            x += part.width + (GAP if part.mos and (nxt == "tap" or nxt.mos) else 2.0)
        layout_rows.append((height, well, placed, x - GAP))

    # channel c lies below row c (c == number of rows: above the top row); lo tracks take drops up from
    # the row below, hi tracks drops down from the row above
    bands = []
    for c in range(len(layout_rows) + 1):
        lo = {n for p, _ in layout_rows[c - 1][2] for n, *_r, up in p.pins if up} if c > 0 else set()
        hi = {n for p, _ in layout_rows[c][2] for n, *_r, up in p.pins if not up} \
            if c < len(layout_rows) else set()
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

    all_pins = []                  # (net, x, y, up, row)
    for r, ((height, well, placed, width), base) in enumerate(zip(layout_rows, row_base)):
        for part, x in placed:
            all_pins += [(*pin, r) for pin in part.place(x, base)]
        # thick gate oxide (hv only): one box over the row's transistors and taps (resistors stay outside)
        mos_x = [x for part, x in placed if part.mos] + [x + part.width for part, x in placed if part.mos]
        if mos_x and FAMILIES[family][1]:
            box("tgo", min(mos_x) - 0.8, base - BELOW - 0.2, max(mos_x) + 0.8, base + height + 0.6)

    # nwell: over each run of n rows and the channels between them
    runs, cur = [], []
    for lr, b in zip(layout_rows, row_base):
        if lr[1] == "n":
            cur.append((b, lr[0], lr[3]))
        elif cur:
            runs.append(cur)
            cur = []
    if cur:
        runs.append(cur)
    for nrows in runs:
        box("nwell", -1.2, nrows[0][0] - BELOW - 0.6, max(w for *_, w in nrows) + 1.2,
            nrows[-1][0] + nrows[-1][1] + 1.2)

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

    # labels: on the spine where there is one, else at the track's left end
    for net in labels:
        k = by_net[net][0]
        if net in spine_x:
            top.shapes(LAY["m3.label"]).insert(db.DText(net, db.DTrans(spine_x[net], track_y[k])))
        else:
            top.shapes(LAY["m2.label"]).insert(db.DText(net, db.DTrans(ends[k][0], track_y[k])))

    os.makedirs(os.path.dirname(gds), exist_ok=True)
    ly.write(gds)
    bb = top.dbbox()
    print(f"{top.name}: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2, "
          f"{len(all_pins)} pins, {len(track_y)} tracks, {len(spines)} spines")
    return {"row_base": row_base, "rows": layout_rows, "track_y": track_y, "spine_x": spine_x,
            "ends": ends, "pins": all_pins}

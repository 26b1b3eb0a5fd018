"""Decoupling plates for a block drawn on layout/rows.py (both variants' output banks).

Each cmim's bottom plate (Metal5) goes to its supply and its top plate (TopMetal1) to the rail, as the
netlist has them (top plate first). A plate reaches its net's metal2 track by a via stack: via2, metal3
and metal4 pads, then a metal4 run where the plate is not beside the track, and via4 onto a Metal5 tab
of the bottom plate, or onto a Metal5 island under a TopVia1 and a TopMetal1 tab of the top plate. A
track is lengthened along its own height to its stack where needed.

A block script calls begin(cell, place) with its top cell and the placement that rows.build() returned, then
draws each plate with cmim() and reaches it with stack(), run4(), bottom_tab() and top_tab(); caps lists the
plates drawn.
"""
import klayout.db as db

from rows import ly, pcell, put

L = {name: ly.layer(*ln) for name, ln in {
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}.items()}
RIM, TM1_MIN, M5_SPACE = 0.6, 1.64, 1.0          # cmim's Metal5 rim; TM1.a; wide Metal5's spacing
cell = place = track_y = ends = None
caps = {}                          # name -> (x0, y0, side)


def begin(top, placement):
    """Draw into `top`, over the rows, tracks and spines of `placement` (rows.build's return)."""
    global cell, place, track_y, ends
    cell, place = top, placement
    track_y, ends = place["track_y"], place["ends"]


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


def free_x(key, x, step=0.05):
    """The first x from `x` on (in the direction of step) where a stack on track `key` meets no metal3, its
    own net's included (a pad beside a drop of its own net leaves a notch under M3.b)."""
    while metal3_nearby(x, track_y[key], None, 0.45):
        x += step
    return round(x, 3)


def stack(key, x):
    """From the metal2 track `key` at x up to a metal4 pad: returns (x, y)."""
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
    return x, y


def run4(points):
    """A metal4 run, 0.4 um wide, through the points (each step horizontal or vertical)."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect("m4", min(xa, xb) - 0.2, min(ya, yb) - 0.2, max(xa, xb) + 0.2, max(ya, yb) + 0.2)
    return points[-1]


def cmim(name, side, x0, y0):
    """A cmim of `side` um with its MIM's lower left corner at (x0, y0); returns its plates' boxes."""
    c = pcell("cmim", w=side, l=side)
    put(c, x0, y0)
    m5 = db.Region(c.begin_shapes_rec(ly.layer(67, 0))).bbox().to_dtype(ly.dbu).moved(x0, y0)
    tm1 = db.Region(c.begin_shapes_rec(ly.layer(126, 0))).bbox().to_dtype(ly.dbu).moved(x0, y0)
    caps[name] = (x0, y0, side)
    return m5, tm1


def bottom_tab(m5, at):
    """via4 at `at` (the end of a stack or a metal4 run) and a Metal5 tab from there to the bottom plate."""
    sx, sy = at
    square("via4", sx, sy, 0.095)
    square("m4", sx, sy, 0.2)
    rect("m5", sx - 0.5, sy - 0.5, sx + 0.5, sy + 0.5)
    if sy < m5.bottom:
        rect("m5", sx - 0.5, sy, sx + 0.5, m5.bottom + 0.5)
    elif sy > m5.top:
        rect("m5", sx - 0.5, m5.top - 0.5, sx + 0.5, sy)
    elif sx < m5.left:
        rect("m5", sx, sy - 0.5, m5.left + 0.5, sy + 0.5)
    elif sx > m5.right:
        rect("m5", m5.right - 0.5, sy - 0.5, sx, sy + 0.5)


def top_tab(m5, tm1, at):
    """via4 at `at`, a Metal5 island under a TopVia1, and a TopMetal1 tab from there to the top plate."""
    sx, sy = at
    gap = max(m5.left - sx, sx - m5.right, m5.bottom - sy, sy - m5.top)
    assert gap >= 0.5 + M5_SPACE, f"island at ({sx:.2f}, {sy:.2f}) is {gap:.2f} um from its plate"
    square("via4", sx, sy, 0.095)
    square("m4", sx, sy, 0.2)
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

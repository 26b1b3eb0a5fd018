#!/usr/bin/env python3
"""After `make layout`: every part of each drawn block's N+ active outside the N-well lies within 20 um of a
substrate tie, as the kit's rule LU.b states it ('max. space from any portion of N+Activ inside PWell to a pSD-PWell
tie is 20.00 um').

The kit's KLayout deck, which signoff's DRC runs, flags under LU.b only an N+ area of which no part comes within
20 um of a tie (it keeps the areas not interacting with the grown ties), so a long device whose ends are near
tap columns passes it with its middle farther away. This check keeps the part of each N+ area that the grown
ties do not cover. The layers and the growth are the deck's: N+ active is Activ (1/0) outside pSD (14/0) and
nSD:block (7/21); the ties are Activ under pSD; both outside NWell (31/0); the ties grow by 20 um in steps of
0.5 um with octagonal corners. Reads build/gds/BLOCK.gds of the six drawn blocks. A missing file, a block with
no N+ active or no tie, or any part beyond the reach fails.
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("pudgem_core", "pudgem_casbias", "pudgem_outbank",
          "pudgem_lv_core", "pudgem_lv_casbias", "pudgem_lv_outbank")
ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
REACH_UM, STEP_UM = 20.0, 0.5


def region(ly, top, layer):
    idx = ly.find_layer(*layer)
    return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx)).merged()


def beyond_reach(ly, top):
    """(N+ active outside NWell, ties, the parts of the N+ active farther than 20 um from every tie)."""
    activ, psd, nwell = region(ly, top, ACTIV), region(ly, top, PSD), region(ly, top, NWELL)
    nact = activ - psd - region(ly, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    grown = ties.dup()
    step = int(round(STEP_UM / ly.dbu))
    for _ in range(int(round(REACH_UM / STEP_UM))):
        grown = grown.sized(step, 1)            # mode 1: octagonal corners, the deck's octagon_limit
    return nact, ties, nact - grown


def check(path, cell):
    """Findings (one line each) for one GDS; raises OSError or ValueError where it can't be read."""
    if not os.path.exists(path):
        raise OSError(f"{path} is missing")
    ly = db.Layout()
    ly.read(path)
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{path} has no cell {cell}")
    nact, ties, far = beyond_reach(ly, top)
    if nact.is_empty():
        raise ValueError(f"{cell} has no N+ active outside NWell: nothing to check")
    if ties.is_empty():
        raise ValueError(f"{cell} has no substrate tie")
    found = []
    for poly in far.each():
        b = poly.bbox().to_dtype(ly.dbu)
        found.append(f"{cell}: N+ active beyond {REACH_UM:g} um of a substrate tie, "
                     f"{b.left:.2f},{b.bottom:.2f} to {b.right:.2f},{b.top:.2f} um (centre {b.center().x:.2f}, "
                     f"{b.center().y:.2f})")
    return found, nact.count(), ties.count()


def main():
    bad = 0
    for cell in BLOCKS:
        path = os.path.join(ROOT, "build", "gds", cell + ".gds")
        try:
            found, nareas, nties = check(path, cell)
        except (OSError, ValueError, RuntimeError) as exc:
            print(f"latchup: {cell}: can't check: {exc} (run `make layout` first)")
            bad += 1
            continue
        for line in found:
            print("latchup:", line)
        bad += len(found)
        print(f"latchup: {cell}: {nareas} N+ areas, {nties} substrate ties, {len(found)} finding(s)")
    print(f"latchup: {len(BLOCKS)} blocks, {bad} finding(s)"
          + ("" if bad else f": every part of every N+ area within {REACH_UM:g} um of a substrate tie"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

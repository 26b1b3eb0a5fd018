#!/usr/bin/env python3
"""Operating points of Pudgem's core from DC sweeps of a forcing source (design review R8).

Input: one or more sweep files written by the deck with `wrdata` (wr_singlescale, wr_vecnames), each with
the forcing source's current `iforce` and the state nodes `vpg vpc vng` (any sweep variable first).
An operating point lies where the forcing current is zero: between two samples of opposite sign
(interpolated), or at a sample within `--izero` of zero that is a sweep's end or a local minimum of |i|.
Points from all sweeps (forcing VPG up and down, forcing VPC) are merged when every state node agrees
within `--tol` volts. Every sweep must cover the range that the others cover (the first column is the
sweep variable): a DC sweep that stopped early is refused. Prints `op_count = N`, the number of distinct points, and `vpg_op_v`, VPG at the
point with the lowest VPG (the running one, the most core current), an analog figure beside the count.
"""
import argparse
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.wave import MeasureError, read, run_dir  # noqa: E402

STATE = ["vpg", "vpc", "vng"]


def crossings(i, states, izero):
    """State vectors (rows) where the current i crosses or touches zero."""
    pts = []
    n = len(i)
    for k in range(n - 1):
        a, b = i[k], i[k + 1]
        if a * b < 0 and abs(a) > izero and abs(b) > izero:
            f = a / (a - b)
            pts.append(states[k] + f * (states[k + 1] - states[k]))
    mag = np.abs(i)
    for k in range(n):
        if mag[k] > izero:
            continue
        end = k in (0, n - 1)
        local = (k == 0 or mag[k] <= mag[k - 1]) and (k == n - 1 or mag[k] <= mag[k + 1])
        if end or local:
            pts.append(states[k].copy())
    return pts


def merge(points, tol):
    """Distinct points: greedy clustering, same point when every coordinate lies within tol."""
    distinct = []
    for p in points:
        if not any(np.all(np.abs(p - q) <= tol) for q in distinct):
            distinct.append(p)
    return distinct


def count(paths, izero=1e-9, tol=0.03):
    if not paths:
        raise MeasureError("no sweep files")
    pts = []
    sweeps = []
    for path in paths:
        d = read(path, ["iforce"] + STATE)
        with open(path) as f:
            first = f.readline().split()[0]
        x = read(path, [first])[first]
        sweeps.append((path, x))
        states = np.column_stack([d[s] for s in STATE])
        pts.extend(crossings(d["iforce"], states, izero))
    # every sweep must cover the whole range: an ngspice DC sweep that fails to converge stops early and
    # writes a short file, whose missing part could hold an operating point
    lo = min(x.min() for _, x in sweeps)
    hi = max(x.max() for _, x in sweeps)
    for path, x in sweeps:
        step = np.median(np.abs(np.diff(x))) if len(x) > 1 else hi - lo
        if x.min() > lo + 1.5 * step or x.max() < hi - 1.5 * step:
            raise MeasureError(f"{path}: the sweep covers {x.min():.4g} to {x.max():.4g} V, not the whole "
                               f"{lo:.4g} to {hi:.4g} V of the others: it stopped early")
    return merge(pts, tol)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("files", nargs="*", help="sweep files (default $SIGNOFF_DIR/sweep_*.dat)")
    ap.add_argument("--izero", type=float, default=1e-9, help="current counted as zero, A")
    ap.add_argument("--tol", type=float, default=0.03, help="state distance of one point, V")
    ap.add_argument("--expect", type=int, default=4, help="number of sweep files the deck writes")
    a = ap.parse_args(argv)
    files = a.files or sorted(glob.glob(os.path.join(run_dir(), "sweep_*.dat")))
    try:
        if len(files) != a.expect:
            raise MeasureError(f"{len(files)} sweep files, {a.expect} expected")
        pts = count(files, a.izero, a.tol)
    except MeasureError as exc:
        print(f"opcount: no figure: {exc}", file=sys.stderr)
        print(f"opcount: no figure: {exc}")
        return 1
    for k, p in enumerate(pts, 1):
        print(f"point {k}: " + " ".join(f"{s} {v:.4f} V" for s, v in zip(STATE, p)))
    run_pt = min(pts, key=lambda p: p[0]) if pts else None
    if run_pt is not None:
        print(f"vpg_op_v = {run_pt[0]:.4f}")
    print(f"op_count = {len(pts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

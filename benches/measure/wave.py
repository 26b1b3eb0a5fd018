"""Reading ngspice `wrdata` files (written with wr_singlescale and wr_vecnames) for the measurement scripts.

Every failure to read is a MeasureError with a plain message; a script turns it into a non-zero exit and
prints no figure.
"""
import os

import numpy as np


class MeasureError(Exception):
    """The input can't give a figure: missing file or column, empty or malformed data, or a failed run."""


def run_dir():
    """The run folder: $SIGNOFF_DIR under signoff, else the current folder."""
    return os.environ.get("SIGNOFF_DIR", ".")


def read(path, columns):
    """Return {name: array} for the named columns of a wrdata file; names are matched case-blind."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run to its end?)")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [h.lower() for h in lines[0]]
    if any(_is_number(h) for h in header):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames in the deck)")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    try:
        data = np.array([[float(v) for v in r] for r in rows])
    except ValueError as exc:
        raise MeasureError(f"{path}: unreadable number ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names in the header but rows of another length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    out = {}
    for name in columns:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        out[name] = data[:, header.index(key)]
    return out


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids on the simulator's own, uneven, steps)."""
    if t1 <= t0:
        raise MeasureError(f"empty averaging window [{t0:g}, {t1:g}] s")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vals = np.interp(grid, t, y)
    return float(np.trapezoid(vals, grid) / (t1 - t0))

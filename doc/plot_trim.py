#!/usr/bin/env python3
"""The datasheet's trim plot, doc/curve_trim.png, from the record of `make trim-sweep` (doc/records/trim.csv):
OUT1 against the trim code at tt, slow_cold and fast_hot, on transistors (markers) and from the model (lines),
with the model's error below. The caption names the record's run (its header lines).

A missing or unreadable record, a corner without all 16 codes, or a header without its run line writes
nothing and exits 1. Prints the plot's key numbers.
Usage: python3 doc/plot_trim.py [--record doc/records/trim.csv] [--out doc/curve_trim.png]
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_curves  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}


class TrimPlotError(Exception):
    pass


def load(path):
    """({corner: {column: array over codes 0..15}}, header lines) of the record."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise TrimPlotError(f"{path}: unreadable ({exc.strerror})") from None
    head = [ln[1:].strip() for ln in lines if ln.startswith("#")]
    rows = [ln.split(",") for ln in lines if ln.strip() and not ln.startswith("#")]
    if not rows or rows[0][:2] != ["corner", "code"]:
        raise TrimPlotError(f"{path}: no 'corner,code,...' column line")
    cols = rows[0]
    data = {}
    for r in rows[1:]:
        if len(r) != len(cols):
            raise TrimPlotError(f"{path}: a row of {len(r)} fields under {len(cols)} columns: {','.join(r)}")
        try:
            data.setdefault(r[0], []).append([float(v) for v in r[1:]])
        except ValueError:
            raise TrimPlotError(f"{path}: unreadable number in {','.join(r)}") from None
    out = {}
    for c in CORNERS:
        arr = np.array(sorted(data.get(c, [])))
        if arr.shape[0] != 16 or list(arr[:, 0]) != list(range(16)):
            raise TrimPlotError(f"{path}: corner {c} lacks some of the codes 0..15")
        out[c] = {name: arr[:, k] for k, name in enumerate(cols[1:])}
    return out, head


def run_line(head, path):
    """'commit X, date' from the record's header, for the caption."""
    first = head[0] if head else ""
    m = re.search(r"commit (\w+)( with uncommitted changes)?, (\d{4}-\d\d-\d\d)", first)
    if not m:
        raise TrimPlotError(f"{path}: the first header line names no commit and date")
    nets = next((h for h in head if h.startswith("netlists:")), None)
    if nets is None:
        raise TrimPlotError(f"{path}: no 'netlists:' header line")
    return f"commit {m.group(1)}{'+uncommitted' if m.group(2) else ''}, {m.group(3)}", nets


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--record", default="doc/records/trim.csv")
    ap.add_argument("--out", default="doc/curve_trim.png")
    a = ap.parse_args(argv)
    try:
        data, head = load(a.record)
        run, nets = run_line(head, a.record)
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, (ax, ae) = plt.subplots(2, 1, figsize=plot_curves.SIZE_IN, dpi=plot_curves.DPI, sharex=True,
                                     gridspec_kw={"height_ratios": [3, 1]})
        codes = np.arange(16)
        for c in CORNERS:
            d = data[c]
            ax.plot(codes, d["out1_ua"], "o", ms=3.5, color=COLOURS[c], label=f"{c}, transistors")
            ax.plot(codes, d["out1_model_ua"], "-", lw=0.8, color=COLOURS[c], label=f"{c}, model")
            ae.plot(codes, d["model_err_pct"], "o-", ms=2.5, lw=0.8, color=COLOURS[c])
            lo, hi = 100 * (d["out1_ua"][0] / d["out1_ua"][7] - 1), 100 * (d["out1_ua"][15] / d["out1_ua"][7] - 1)
            print(f"{c}: OUT1 {d['out1_ua'][0]:.3f} / {d['out1_ua'][7]:.3f} / {d['out1_ua'][15]:.3f} uA at codes "
                  f"0 / 7 / 15 ({lo:+.2f} / {hi:+.2f} %), model within {np.max(np.abs(d['model_err_pct'])):.3f} %")
        ax.axvline(7, color="0.6", lw=0.8, ls=":")
        ax.axhline(10, color="0.6", lw=0.8, ls=":")
        plot_curves.dress(ax, "", "OUT1, uA", "OUT1 against the trim code (7: untrimmed)", fontsize=7, ncol=3)
        ae.axhline(0, color="0.6", lw=0.6)
        ae.set_xticks(codes)
        ae.set_xlabel("code (TRIM3..TRIM0)", fontsize=8)
        ae.set_ylabel("model error, %", fontsize=8)
        ae.grid(alpha=0.3)
        ae.tick_params(labelsize=8)
        nets = nets.replace("netlists: ", "")
        nets = "every block extracted" if nets.startswith("every block extracted") else nets
        cap = f"plot_trim.py: make trim-sweep, {run} | doc/records/trim.csv, 3 corners, no mismatch draw | {nets}"
        png = plot_curves.finish(fig, a.out, cap, software="doc/plot_trim.py")
        plt.close(fig)
    except (TrimPlotError, plot_curves.CurveError) as exc:
        print(f"plot_trim: nothing written: {exc}")
        return 1
    with open(a.out, "wb") as f:
        f.write(png)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The 300-seed start-up record (`make startup-seeds`, sweeps/startup_seeds.sh): reads every sample's
post.log under OUT/BENCH.CORNER/spec/BENCH/CORNER_sample_N/ and writes the table (--table, default
OUT/table.md) and the histogram of t_settle for each transient start-up row, the three corners overlaid
(--png, default OUT/startup_seeds.png). `make startup-seeds` writes them to doc/records/startup_seeds.md
and doc/startup_seeds.png.

Each sample is one of:
  settled   post.log gives t_settle_us (transient rows) or op_count = 1 (startup_dc)
  stuck     settle.py found an output stuck near zero, or startup_dc found more than one operating point
  failed    any other run without a figure (an aborted transient, an unsettled output, a missing log)
A sample folder that is missing counts as failed: the table gives the count of samples found beside the
count asked for. Exit status 1 when any sample is stuck or failed, or a run folder is missing.
Usage: python3 sweeps/startup_hist.py OUT BENCH ... [--samples 300] [--table FILE] [--png FILE]
"""
import argparse
import glob
import io
import os
import re
import subprocess
import sys

import numpy as np

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}


def sample(folder):
    """('settled', t_us or None) | ('stuck', why) | ('failed', why)."""
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as f:
            text = f.read()
    except OSError:
        return "failed", "no post.log"
    t = re.findall(r"^t_settle_us = (\S+)\s*$", text, re.M)
    i = re.findall(r"^i_final_ua = (\S+)\s*$", text, re.M)
    n = re.findall(r"^op_count = (\S+)\s*$", text, re.M)
    if "stuck near zero" in text:
        return "stuck", "an output stuck near zero"
    if len(t) == 1 and len(i) == 1:
        try:
            return "settled", (float(t[0]), float(i[0]))
        except ValueError:
            return "failed", f"unreadable t_settle_us {t[0]!r} or i_final_ua {i[0]!r}"
    if len(n) == 1:
        try:
            count = int(float(n[0]))
        except ValueError:
            return "failed", f"unreadable op_count {n[0]!r}"
        return ("settled", None) if count == 1 else ("stuck", f"{count} operating points")
    last = [ln for ln in text.splitlines() if ln.strip()][-1:] or ["empty post.log"]
    return "failed", last[0][:120]


def collect(out, bench, corner, asked):
    run = os.path.join(out, f"{bench}.{corner}", "spec", bench)
    folders = glob.glob(os.path.join(run, f"{corner}_sample_*"))
    res = {"settled": [], "stuck": [], "failed": [], "found": len(folders), "asked": asked}
    for folder in folders:
        seed = int(folder.rsplit("_", 1)[1])
        kind, val = sample(folder)
        res[kind].append((seed, val))
    res["failed"] += [(None, "sample folder missing")] * max(0, asked - len(folders))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("benches", nargs="+")
    ap.add_argument("--samples", type=int, default=300)
    ap.add_argument("--table", default=None)
    ap.add_argument("--png", default=None)
    a = ap.parse_args(argv)
    try:
        commit = open(os.path.join(a.out, "logs", "commit")).read().strip()
        started = open(os.path.join(a.out, "logs", "started")).read().strip()
    except OSError as exc:
        print(f"startup_hist: {exc}")
        return 1
    ended = open(os.path.join(a.out, "logs", "ended")).read().strip() \
        if os.path.exists(os.path.join(a.out, "logs", "ended")) else "not recorded"
    rows, bad, hist = [], 0, {}
    for bench in a.benches:
        for c in CORNERS:
            r = collect(a.out, bench, c, a.samples)
            tv = [(s_, v) for s_, v in r["settled"] if v is not None]
            t = [v[0] for _, v in tv]
            bad += len(r["stuck"]) + len(r["failed"])
            if t:
                hist[(bench, c)] = np.array(t)
                k = int(np.argmax(t))
                i = [v[1] for _, v in tv]
                spread = (f"{np.median(t):.3f} / {np.percentile(t, 99):.3f} / {max(t):.3f}"
                          + (f" (seed {tv[k][0]})" if max(t) > 0 else "") + f" | {min(i):.3f} to {max(i):.3f}")
            else:
                spread = "- | -"
            why = "; ".join(sorted({f"seed {s}: {w}" for s, w in r["stuck"] + r["failed"]})[:3])
            rows.append(f"| {bench} | {c} | {r['found']} of {r['asked']} | {len(r['settled'])} | "
                        f"{len(r['stuck'])} | {len(r['failed'])} | {spread} | {why or '-'} |")
    cells = glob.glob(os.path.join(a.out, "*", "spec", "*", "*_sample_1", "cells.spice"))
    if not cells:
        print("startup_hist: no run's cells.spice to say which blocks were extracted")
        return 1
    with open(cells[0]) as f:
        text = f.read()
    drawn = re.findall(r"^\* (pudgem_\w+), extracted by", text, re.M)
    schem = [c for c in re.findall(r"^\* (pudgem_\w+)\s*$", text, re.M) if c not in drawn]
    nets = (f"extracted from their layouts: {', '.join(drawn) or 'none'}; schematic: {', '.join(schem) or 'none'}")
    table = [f"<!-- written by sweeps/startup_hist.py from the runs of make startup-seeds -->", "",
             f"Runs of commit {commit}, from {started} to {ended} (`make startup-seeds`: sweeps/startup_seeds.sh, "
             f"{a.samples} seeds a corner; {nets}).", "",
             "t_settle is 0 where every output is already within 1 % of its final value when the supply crosses "
             "3.0 V (the ramps); startup_dc counts operating points and has no t_settle.", "",
             "| row | corner | samples found | settled | stuck | failed | t_settle median / 99th pct / "
             "worst, us | OUT1 settled, uA | why |", "|---|---|---|---|---|---|---|---|---|"] + rows
    with open(a.table or os.path.join(a.out, "table.md"), "w") as f:
        f.write("\n".join(table) + "\n")
    print("\n".join(table))
    if hist:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        benches = [b for b in a.benches if any((b, c) in hist for c in CORNERS)]
        ncol = min(3, len(benches))
        nrow = (len(benches) + ncol - 1) // ncol
        fig, axes = plt.subplots(nrow, ncol, figsize=(6.4, 1.9 * nrow + 0.4), dpi=100, squeeze=False)
        for ax in axes.flat[len(benches):]:
            ax.axis("off")
        for ax, b in zip(axes.flat, benches):
            vals = [hist[(b, c)] for c in CORNERS if (b, c) in hist]
            ax.set_title(b, fontsize=8)
            if all(np.all(v == 0) for v in vals):   # a ramp: settled before VDD crossed 3.0 V in every run
                ax.axis("off")
                ax.text(0.5, 0.5, f"t_settle = 0 in all {sum(len(v) for v in vals)} runs:\nevery output settled "
                        "before VDD\ncrossed 3.0 V", ha="center", va="center", fontsize=7, transform=ax.transAxes)
                continue
            for c in CORNERS:
                if (b, c) in hist:
                    ax.hist(hist[(b, c)], bins=30, histtype="step", color=COLOURS[c],
                            label=f"{c} ({len(hist[(b, c)])})")
            ax.tick_params(labelsize=6)
            ax.set_xlabel("t_settle (us)", fontsize=6)
            ax.legend(fontsize=5)
        fig.tight_layout(rect=(0, 0.04, 1, 1))
        fig.text(0.01, 0.01, f"make startup-seeds: {a.samples} mismatch seeds a corner, "
                 f"{', '.join(d.replace('pudgem_', '') for d in drawn)} extracted | commit {commit}",
                 fontsize=5.5, color="0.3")
        buf = io.BytesIO()
        fig.savefig(buf, format="png", dpi=100, metadata={"Software": "sweeps/startup_hist.py"})
        with open(a.png or os.path.join(a.out, "startup_seeds.png"), "wb") as f:
            f.write(buf.getvalue())
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The datasheet's model plots, from the run folders of `make model-records` (sweeps/model_records.sh) and
the transistors' table of `make temp-sweep`:

  curve_temp.png      OUT1 against temperature at 3.0, 3.3 and 3.6 V, tt process: the transistors (the iout
                      deck, whole generator, core extracted) and the model (model_point), with the model's
                      error below against the model row's 3 % limit
  curve_mismatch.png  10,000 draws of the model over mismatch at each locked corner: OUT1 - OUT2 over their
                      mean, and OUT1 about its mean

  --table FILE        the temperature record as a small CSV: temperature, supply, OUT1 on transistors and
                      from the model, the model's error (`make model-records` writes doc/records/temp_sweep.csv)

Every point of one set must have its partner in the other, every run file must be readable; otherwise
nothing is written and the exit status is 1. Prints the plots' key numbers.
Usage: python3 doc/plot_model.py --runs build/model-records --transistors build/temp-sweep/iout_temp.csv
"""
import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_curves  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red",
           3.0: "tab:purple", 3.3: "tab:green", 3.6: "tab:orange"}
VDDS = (3.0, 3.3, 3.6)
SIZE_IN, DPI = (6.4, 4.2), 100


class PlotError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as exc:
        raise PlotError(f"{path}: unreadable ({exc.strerror})") from None


def point_of(folder):
    """(temp, vdd) from a run folder's header."""
    head = read(os.path.join(folder, "header.spice"))
    t = re.search(r"^\.temp\s+(\S+)", head, re.M)
    v = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", head, re.M)
    if not t or not v:
        raise PlotError(f"{folder}/header.spice: no .temp or .param vdd")
    return float(t.group(1)), round(float(v.group(1)), 3)


def figure(text, name, path):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines '{name} = ...', not one")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{path}: unreadable {name} = {found[0]!r}") from None


def load_model_points(runs):
    pts = {}
    folders = sorted(glob.glob(os.path.join(runs, "model_point.vdd*", "spec", "model_point", "tt_*")))
    if not folders:
        raise PlotError(f"{runs}: no model_point run folders")
    for folder in folders:
        path = os.path.join(folder, "command.log")
        pts[point_of(folder)] = figure(read(path), "iout1_model_ua", path)
    return pts


def load_transistors(path):
    lines = [ln for ln in read(path).splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines or not lines[0].startswith("temp_c,vdd_v,iout1_ua"):
        raise PlotError(f"{path}: no 'temp_c,vdd_v,iout1_ua,...' header")
    pts = {}
    for ln in lines[1:]:
        try:
            vals = [float(v) for v in ln.split(",")]
        except ValueError:
            raise PlotError(f"{path}: unreadable row {ln!r}") from None
        pts[(vals[0], round(vals[1], 3))] = vals[2]
    return pts


def load_mismatch(runs):
    out = {}
    for c in CORNERS:
        path = os.path.join(runs, f"model_mismatch.{c}", "spec", "model_mismatch", c, "model_mismatch.csv")
        try:
            d = np.loadtxt(path, delimiter=",", ndmin=2)
        except (OSError, ValueError) as exc:
            raise PlotError(f"{path}: unreadable ({exc})") from None
        if d.shape[1] != 4 or d.shape[0] < 1000 or not np.all(np.isfinite(d)) or np.any(d <= 0):
            raise PlotError(f"{path}: expected at least 1000 rows of four positive currents, got {d.shape}")
        log = os.path.join(runs, f"model_mismatch.{c}", "spec", "model_mismatch", c, "command.log")
        sig = re.search(r"^device sigma .*$", read(log), re.M)
        out[c] = {"draws": d, "sigmas": sig.group(0) if sig else "device sigmas not printed"}
    return out


def run_info(runs):
    text = read(os.path.join(runs, "run.txt"))
    commit = re.search(r"^commit (.+)$", text, re.M)
    if not commit:
        raise PlotError(f"{runs}/run.txt: no commit line")
    return commit.group(1).replace(" with uncommitted changes", "+uncommitted")


def finish(fig, caption):
    """Caption in one line across the bottom, then the PNG (plot_curves.finish, which fails on a caption too
    long for one line)."""
    try:
        return plot_curves.finish(fig, "a model plot", caption, software="doc/plot_model.py")
    except plot_curves.CurveError as exc:
        raise PlotError(str(exc)) from None


def extracted(note):
    """The blocks the transistors' runs simulated from their layouts, as the table's first line names them."""
    m = re.search(r"extracted from their layouts: ([\w, ]+?);", note)
    if not m:
        raise PlotError("the transistors' table does not say which blocks ran extracted")
    blocks = sorted(b.strip().replace("pudgem_", "") for b in m.group(1).split(","))
    return "every block extracted" if blocks == ["casbias", "core", "outbank"] else ", ".join(blocks) + " extracted"


def draw_temp(plt, model, trans, commit, nets):
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                  gridspec_kw={"height_ratios": [2, 1]})
    worst = {}
    for v in VDDS:
        temps = sorted(t for (t, vv) in trans if vv == v)
        it = np.array([trans[(t, v)] for t in temps])
        im = np.array([model[(t, v)] for t in temps])
        err = 100 * (im / it - 1)
        k = int(np.argmax(np.abs(err)))
        worst[v] = (err[k], temps[k])
        ax.plot(temps, it, color=COLOURS[v], linewidth=1.2, label=f"{v:.1f} V, transistors")
        ax.plot(temps[::3], im[::3], color=COLOURS[v], linestyle="none", marker="o", markersize=3,
                label=f"{v:.1f} V, model")
        ax2.plot(temps, err, color=COLOURS[v], linewidth=1.0)
    ax.set_ylabel("OUT1 (uA)", fontsize=8)
    ax.set_title("OUT1 against temperature, tt process: transistors and the Python model", fontsize=9)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    ax.grid(alpha=0.3)
    for lim in (-3, 3):
        ax2.axhline(lim, color="tab:red", linewidth=0.8, linestyle="--")
    ax2.set_ylim(-3.5, 3.5)
    ax2.set_ylabel("model error (%)", fontsize=8)
    ax2.set_xlabel("temperature (C)", fontsize=8)
    ax2.grid(alpha=0.3)
    for a in (ax, ax2):
        a.tick_params(labelsize=7)
    png = finish(fig, f"make temp-sweep (curves.toml iout_temp) and make model-records (model_records.toml "
                      f"model_point), tt, 5 C steps, {nets} | commit {commit}")
    plt.close(fig)
    return png, worst


def draw_mismatch(plt, mm, commit):
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    stats = {}
    for c in CORNERS:
        d = mm[c]["draws"]
        d12 = 200 * (d[:, 0] - d[:, 1]) / (d[:, 0] + d[:, 1])
        o1 = 100 * (d[:, 0] / d[:, 0].mean() - 1)
        stats[c] = (np.std(d12), np.std(o1), d[:, 0].mean(), len(d))
        ax.hist(d12, bins=60, histtype="step", color=COLOURS[c], label=f"{c}: sigma {np.std(d12):.3f}%")
        ax2.hist(o1, bins=60, histtype="step", color=COLOURS[c],
                 label=f"{c}: {d[:, 0].mean():.2f} uA, sigma {np.std(o1):.2f}%")
    ax.set_title("OUT1 - OUT2 over their mean", fontsize=9)
    ax.set_xlabel("%", fontsize=8)
    ax.set_ylabel(f"draws of {stats['tt'][3]}", fontsize=8)
    ax2.set_title("OUT1 about its mean", fontsize=9)
    ax2.set_xlabel("%", fontsize=8)
    for a in (ax, ax2):
        a.legend(fontsize=6)
        a.grid(alpha=0.3)
        a.tick_params(labelsize=7)
    png = finish(fig, f"make model-records (model_records.toml model_mismatch): the model over the devices' "
                      f"mismatch, 10,000 draws a corner | commit {commit}")
    plt.close(fig)
    return png, stats


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", default="build/model-records")
    ap.add_argument("--transistors", default="build/temp-sweep/iout_temp.csv")
    ap.add_argument("--out", default="doc")
    ap.add_argument("--table", default=None)
    a = ap.parse_args(argv)
    try:
        commit = run_info(a.runs)
        model = load_model_points(a.runs)
        trans = load_transistors(a.transistors)
        trans_note = read(a.transistors).splitlines()[0].lstrip("# ")
        if set(model) != set(trans):
            only = sorted(set(model) ^ set(trans))[:4]
            raise PlotError(f"the model's and the transistors' points differ (e.g. {only})")
        mm = load_mismatch(a.runs)
    except PlotError as exc:
        print(f"plot_model: no plot written: {exc}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        temp_png, worst = draw_temp(plt, model, trans, commit, extracted(trans_note))
        mm_png, stats = draw_mismatch(plt, mm, commit)
    except PlotError as exc:
        print(f"plot_model: no plot written: {exc}", file=sys.stderr)
        return 1
    os.makedirs(a.out, exist_ok=True)
    for name, png in (("curve_temp.png", temp_png), ("curve_mismatch.png", mm_png)):
        with open(os.path.join(a.out, name), "wb") as f:
            f.write(png)
    if a.table:
        with open(a.table, "w") as f:
            f.write(f"# written by doc/plot_model.py: the model from make model-records (model_point), commit "
                    f"{commit}; the transistors from {trans_note}\n")
            f.write("temp_c,vdd_v,iout1_transistors_ua,iout1_model_ua,model_error_pct\n")
            for t, v in sorted(trans, key=lambda k: (k[1], k[0])):
                f.write(f"{t:g},{v:.1f},{trans[(t, v)]:.4f},{model[(t, v)]:.4f},"
                        f"{100 * (model[(t, v)] / trans[(t, v)] - 1):+.3f}\n")
    print(f"runs: commit {commit}")
    for v, (e, t) in worst.items():
        print(f"temperature {v:.1f} V: worst model error {e:+.3f}% at {t:g} C over {sum(1 for k in trans if k[1] == v)} points")
    for c, (s12, s1, mean, n) in stats.items():
        print(f"mismatch {c}: d12 sigma {s12:.4f}%, OUT1 mean {mean:.4f} uA sigma {s1:.3f}% ({n} draws); "
              f"{mm[c]['sigmas']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

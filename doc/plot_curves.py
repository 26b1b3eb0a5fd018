#!/usr/bin/env python3
"""The datasheet's transistor-level curves: doc/curve_*.png from the runs of `make curves` (sweeps/curves.sh).

Reads only the run folders that sweeps/curves.sh leaves under --runs (build/curves): NAME/spec/BENCH/POINT/
with each run's deck header (corner library, temperature, supply), its cells (core extracted or not), its
log and the data file its deck wrote, and run.txt (commit, date, tool versions). Writes

  curve_startup.png     startup_step at tt, slow_cold, fast_hot (--samples 0): the four output currents and the
                        supply (scaled) after the 1 ns power-on step and after the brown-out; the 5 us limit
  curve_gmr_temp.png    gmr's dev_pct against temperature at 3.0, 3.3 and 3.6 V, tt process; the +-10 % limit
  curve_psr.png         psr_ac: OUT1's ripple for a 100 mVpp supply ripple in % of DC, 10 kHz to 100 MHz,
                        with the psr row's transient figure at 1 MHz (OUT1, from its psr.dat) and its 2 % limit
  curve_compliance.png  compliance: OUT1's current against its pin voltage, 0 V to the supply; 1.0 V marked
  curve_noise.png       noise_spectrum: OUT1's current noise, 10 Hz to 10 MHz; the noise row's 3 pA/rtHz at
                        10 kHz; with --noise-model FILE (frequency in Hz, noise in pA/rtHz, one header line),
                        the model's spectrum beside it

and prints the key numbers read off the runs. Each plot carries a one-line caption naming the configuration,
bench, corners and commit. Every file is read and checked before any plot is drawn: a missing or unreadable
run file, a run that printed no figure, or data that do not span the curve's range stops the script with a
message and a non-zero exit, and no PNG is written.
Usage: python3 doc/plot_curves.py [--runs build/curves] [--out doc] [--noise-model FILE]
"""
import argparse
import glob
import io
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure.ripple import ripple  # noqa: E402
from measure.settle import segments  # noqa: E402
from measure.wave import MeasureError, read  # noqa: E402

CONFIG = "sweeps/curves.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:orange",
           3.0: "tab:purple", 3.3: "tab:blue", 3.6: "tab:orange"}
LIMIT = dict(color="tab:red", linestyle="--", linewidth=1.0)
GMR_VDDS = [3.0, 3.3, 3.6]
SIZE_IN, DPI = (6.4, 4.2), 100


class CurveError(Exception):
    """A run file is missing or can't give its curve."""


# ---- reading the run folders ----

def need(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file (did the run end? see its log in build/curves/logs/)")
    return path


def text(path):
    with open(need(path)) as f:
        return f.read()


def run_info(runs):
    info = {}
    for line in text(os.path.join(runs, "run.txt")).splitlines():
        key, _, value = line.partition(" ")
        info[key] = value.strip()
    for key in ("commit", "date", "signoff", "ngspice"):
        if not info.get(key):
            raise CurveError(f"{runs}/run.txt: no '{key}' line")
    return info


def point_dir(runs, name, bench, point):
    folder = os.path.join(runs, name, "spec", bench, point)
    if not os.path.isdir(folder):
        raise CurveError(f"{folder}: no such run folder (signoff sim {bench} did not run this point)")
    return folder


def header(folder):
    """Corner of one run from its deck's header: HV MOS library, temperature, supply, and the blocks extracted."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        deck = os.path.join(folder, "header.spice")  # a command bench's header
    head = text(deck)
    mos = re.search(r"^\.lib\s+\S*cornerMOShv\.lib\s+(\S+)", head, re.M)
    temp = re.search(r"^\.temp\s+(\S+)", head, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", head, re.M)
    if not (mos and temp and vdd):
        raise CurveError(f"{deck}: no HV MOS library, .temp or .param vdd in its header")
    extracted = tuple(sorted(re.findall(r"^\* pudgem_(\w+), extracted by", text(os.path.join(folder, "cells.spice")),
                                        re.M)))
    return {"mos": mos.group(1), "process": mos.group(1).replace("mos_", ""), "temp": float(temp.group(1)),
            "vdd": float(vdd.group(1)), "extracted": extracted}


def figure(log_text, name, path):
    """The one value a run printed as `name = number`."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} lines '{name} = ...', not one (the run gave no figure?)")
    try:
        value = float(found[0])
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise CurveError(f"{path}: '{name} = {found[0]}' is not a finite number")
    return value


def table(path, columns):
    try:
        return read(need(path), columns)
    except MeasureError as exc:
        raise CurveError(str(exc)) from None


def spans(path, x, lo, hi, what):
    if x[0] > lo * (1 + 1e-3) or x[-1] < hi * (1 - 1e-3) or np.any(np.diff(x) <= 0):
        raise CurveError(f"{path}: {what} from {x[0]:g} to {x[-1]:g}, not rising over {lo:g} to {hi:g}")


def label(corner, hdr):
    return f"{corner}: {hdr['process']}, {hdr['vdd']:g} V, {hdr['temp']:g} C"


def netlists(hdrs):
    """Which blocks the runs simulated from their layouts; every run must say the same."""
    kinds = {h["extracted"] for h in hdrs}
    if len(kinds) != 1:
        raise CurveError(f"the runs mix netlists: extracted blocks {sorted(kinds)}")
    blocks = kinds.pop()
    if not blocks:
        return "all schematic"
    if blocks == ("casbias", "core", "outbank"):
        return "every block extracted"
    return ("core" if blocks == ("core",) else ", ".join(blocks)) + " extracted"


def loglog_at(x, y, x0):
    return float(np.exp(np.interp(np.log(x0), np.log(x), np.log(y))))


# ---- one loader a plot: everything read and checked, nothing drawn ----

def load_startup(runs):
    out = {}
    for c in CORNERS:
        folder = point_dir(runs, f"startup_step.{c}", "startup_step", c)
        hdr = header(folder)
        path = os.path.join(folder, "stim.dat")
        d = table(path, ["time", "stim", "iout1", "iout2", "iout3", "iout4"])
        post_path = os.path.join(folder, "post.log")
        post = text(post_path)
        t_settle = figure(post, "t_settle_us", post_path)
        starts = [float(s) for s in re.findall(r"^start \d+ at \S+ us: (\S+) us", post, re.M)]
        segs = segments(d["time"], d["stim"], 1.0)
        if len(segs) != 2 or len(starts) != 2:
            raise CurveError(f"{path}: {len(segs)} supply steps in stim.dat and {len(starts)} starts in post.log, "
                             "not two (power-on and the restart after the brown-out)")
        for t_ref, *_ in segs:
            if d["time"][-1] < t_ref + 8e-6:
                raise CurveError(f"{path}: ends {(d['time'][-1] - t_ref) * 1e6:.2f} us after a step, less than "
                                 "the 8 us the plot shows")
        out[c] = {"hdr": hdr, "d": d, "refs": [s[0] for s in segs], "starts": starts, "t_settle": t_settle,
                  "i_final": figure(post, "i_final_ua", post_path)}
    return out


def load_gmr(runs):
    out = {}
    for v in GMR_VDDS:
        name = f"gmr.vdd{v:.1f}"
        folders = sorted(glob.glob(os.path.join(runs, name, "spec", "gmr", "tt_temp_*")))
        if len(folders) < 2:
            raise CurveError(f"{runs}/{name}/spec/gmr: {len(folders)} temperature points, not a curve")
        pts = []
        for folder in folders:
            hdr = header(folder)
            if hdr["mos"] != "mos_tt" or abs(hdr["vdd"] - v) > 1e-9:
                raise CurveError(f"{folder}: runs {hdr['mos']} at {hdr['vdd']:g} V, not mos_tt at {v:g} V")
            path = os.path.join(folder, "command.log")
            pts.append((hdr["temp"], figure(text(path), "dev_pct", path), hdr))
        pts.sort(key=lambda p: p[0])
        temps = [p[0] for p in pts]
        if temps[0] > -40 or temps[-1] < 125:
            raise CurveError(f"{runs}/{name}: temperatures {temps[0]:g} to {temps[-1]:g} C, not -40 to 125 C")
        out[v] = pts
    temps = {v: [p[0] for p in out[v]] for v in GMR_VDDS}
    if any(t != temps[GMR_VDDS[0]] for t in temps.values()):
        raise CurveError(f"{runs}/gmr.vdd*: the supplies ran at different temperatures {temps}")
    return out


def load_psr(runs):
    out = {}
    for c in CORNERS:
        folder = point_dir(runs, f"psr_ac.{c}", "psr_ac", c)
        path = os.path.join(folder, "psr_ac.dat")
        d = table(path, ["frequency", "ripple_pct"])
        spans(path, d["frequency"], 1e4, 1e8, "frequencies")
        tran = point_dir(runs, f"psr.{c}", "psr", c)
        tran_path = os.path.join(tran, "psr.dat")
        w = table(tran_path, ["time", "iout1"])
        try:  # OUT1 alone, as the AC curve; the row's post script takes the same figure over all four
            tran_out1 = 100 * ripple(w["time"], w["iout1"], 1e6, 5, 15e-6)
        except MeasureError as exc:
            raise CurveError(f"{tran_path}: {exc}") from None
        post_path = os.path.join(tran, "post.log")
        out[c] = {"hdr": header(folder), "tran_hdr": header(tran), "f": d["frequency"], "r": d["ripple_pct"],
                  "ac_1meg": loglog_at(d["frequency"], d["ripple_pct"], 1e6), "tran_out1": tran_out1,
                  "tran_row": figure(text(post_path), "ripple_pct", post_path)}
    return out


def load_compliance(runs):
    out = {}
    for c in CORNERS:
        folder = point_dir(runs, f"compliance.{c}", "compliance", c)
        hdr = header(folder)
        path = os.path.join(folder, "compliance.dat")
        d = table(path, ["v-sweep", "iout1_ua"])
        v, i = d["v-sweep"], d["iout1_ua"]
        if abs(v[0]) > 1e-9:
            raise CurveError(f"{path}: the sweep starts at {v[0]:g} V, not 0 V")
        spans(path, v, 0.01, hdr["vdd"] - 0.011, "pin voltages")
        i1 = float(np.interp(1.0, v, i))
        k = int(np.nonzero(i >= 0.99 * i1)[0][0])  # first point within 1 %; the crossing lies before it
        knee = float(np.interp(0.99 * i1, i[k - 1:k + 1], v[k - 1:k + 1])) if k > 0 else float(v[0])
        sel = (v >= 0.9 - 1e-9) & (v <= 1.1 + 1e-9)
        slope = np.polyfit(v[sel], i[sel] * 1e-6, 1)[0]  # A/V
        out[c] = {"hdr": hdr, "v": v, "i": i, "i_1v": i1, "knee": knee,
                  "r_out_mohm": (1 / slope / 1e6) if slope > 0 else float("inf")}
    return out


def read_model_noise(path):
    """The model's spectrum: a header line, then rows of frequency in Hz and noise in pA/rtHz."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file (the model's noise spectrum)")
    lines = [ln.replace(",", " ").split() for ln in text(path).splitlines() if ln.strip()]
    if len(lines) < 3:
        raise CurveError(f"{path}: fewer than a header line and two rows")
    try:
        [float(v) for v in lines[0]]
    except ValueError:
        pass
    else:
        raise CurveError(f"{path}: its first line is numbers, not a header line")
    try:
        rows = np.array([[float(v) for v in ln[:2]] for ln in lines[1:]])
    except ValueError as exc:
        raise CurveError(f"{path}: unreadable number below the header line ({exc})") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or any(len(ln) < 2 for ln in lines[1:]):
        raise CurveError(f"{path}: a row with fewer than two columns")
    if not np.all(np.isfinite(rows)) or np.any(rows <= 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise CurveError(f"{path}: frequencies must rise and every value be positive and finite")
    return rows[:, 0], rows[:, 1]


def load_noise(runs, model_path):
    out = {}
    for c in CORNERS:
        folder = point_dir(runs, f"noise_spectrum.{c}", "noise_spectrum", c)
        path = os.path.join(folder, "noise_spectrum.dat")
        d = table(path, ["frequency", "in_pa_rthz"])
        spans(path, d["frequency"], 10, 1e7, "frequencies")
        log_path = os.path.join(folder, "run.log")
        out[c] = {"hdr": header(folder), "f": d["frequency"], "n": d["in_pa_rthz"],
                  "n_10k": figure(text(log_path), "in_10k_pa_rthz", log_path)}
    model = [(path,) + read_model_noise(path) for path in (model_path or [])]
    return out, model


# ---- drawing ----

def dress(ax, xlabel, ylabel, title, which="major", **legend):
    """Labels, title, grid, ticks and legend in the plots' common sizes."""
    ax.set_xlabel(xlabel, fontsize=8)
    ax.set_ylabel(ylabel, fontsize=8)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3, which=which)
    ax.tick_params(labelsize=8)
    ax.legend(**legend)


def new_figure(plt, ncols=1):
    fig, axes = plt.subplots(1, ncols, figsize=SIZE_IN, dpi=DPI, sharey=ncols > 1)
    return fig, axes


def finish(fig, path, caption, software="doc/plot_curves.py"):
    """Caption in one line across the bottom (its font shrunk until it fits), then the PNG."""
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    for size in (6.5, 6, 5.5, 5):
        note = fig.text(0.01, 0.01, caption, fontsize=size, color="0.3", ha="left", va="bottom")
        fig.canvas.draw()
        if note.get_window_extent().x1 <= fig.bbox.width - 2:
            break
        note.remove()
    else:
        raise CurveError(f"{path}: the caption does not fit in one line: {caption}")
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png", metadata={"Software": software, "Description": caption})
    return buf.getvalue()


def done(plt, fig, path, cap):
    """The finished PNG of a figure, which is then closed."""
    png = finish(fig, path, cap)
    plt.close(fig)
    return png


def caption(info, bench, corners, nets, more=""):
    commit = info["commit"].replace(" with uncommitted changes", "+uncommitted")
    corners = "3 corners" if corners == "tt slow_cold fast_hot" else corners
    return (f"plot_curves.py: make curves, commit {commit}, {info['date'][:10]} | {CONFIG} {bench}, "
            f"{corners}{more} | {nets}")


def draw_startup(plt, data, info, path):
    fig, axes = new_figure(plt, 2)
    titles = ["power-on: 1 ns step from 0 V to VDD", "restart after 1 us at 0 V (1 ns edges)"]
    scale = 1.0  # uA per V of supply: the supply sits below the least current (7.5 uA at slow_cold)
    for k, ax in enumerate(axes):
        for c in CORNERS:
            r = data[c]
            t0 = r["refs"][k]
            d = r["d"]
            sel = (d["time"] >= t0 - 1.5e-6) & (d["time"] <= t0 + 8e-6)
            x = (d["time"][sel] - t0) * 1e6
            for n, style in zip(("iout1", "iout2", "iout3", "iout4"), ("-", "--", "-.", ":")):
                ax.plot(x, d[n][sel] * 1e6, color=COLOURS[c], linestyle=style, linewidth=1.0,
                        label=(f"{label(c, r['hdr'])}: {r['starts'][0]:.2f} / {r['starts'][1]:.2f} us"
                               if n == "iout1" and k == 0 else None))
            vsup = d["stim"][sel] * min(3.0, r["hdr"]["vdd"])
            ax.plot(x, vsup * scale, color=COLOURS[c], linewidth=0.9, alpha=0.6)
        ax.axvline(5.0, **LIMIT, label="5 us limit" if k == 0 else None)
        ax.set_title(titles[k], fontsize=9)
        ax.set_xlabel("time after VDD reaches min(3.0 V, VDD) (us)", fontsize=8)
        ax.set_xlim(-1.5, 8)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=8)
    axes[0].set_ylabel(f"OUT1..OUT4 (overlaid), uA; faint: VDD (1 V = {scale:g} uA)", fontsize=8)
    axes[0].set_ylim(0, 26)  # room above the fast_hot overshoot for the legend
    axes[0].legend(fontsize=6.5, loc="upper right", title="corner: start-up time, power-on / restart",
                   title_fontsize=6.5)
    nets = netlists([data[c]["hdr"] for c in CORNERS])
    return done(plt, fig, path, caption(info, "startup_step", "tt slow_cold fast_hot", nets, ", --samples 0"))


def draw_gmr(plt, data, info, path):
    fig, ax = new_figure(plt)
    for v in GMR_VDDS:
        pts = data[v]
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", markersize=3, color=COLOURS[v],
                label=f"VDD {v:.1f} V")
    for y in (-10, 10):
        ax.axhline(y, **LIMIT, label="gmr row limit +-10 %" if y == 10 else None)
    ax.axhline(0, color="0.5", linewidth=0.6)
    ax.set_xlim(-45, 130)
    ax.set_ylim(-12, 12)
    dress(ax, "temperature (C)", "gm*R of the replica NMOS: deviation from tt, 3.3 V, 27 C (%)",
          "gm*R over temperature and supply, tt process (no mismatch draw)", fontsize=7, loc="lower left")
    nets = netlists([p[2] for v in GMR_VDDS for p in data[v]])
    temps = [p[0] for p in data[GMR_VDDS[0]]]
    more = f", --at temp={temps[0]:g}..{temps[-1]:g} ({len(temps)} points) x vdd=3.0,3.3,3.6"
    return done(plt, fig, path, caption(info, "gmr", "tt", nets, more))


def draw_psr(plt, data, info, path):
    fig, ax = new_figure(plt)
    for c in CORNERS:
        r = data[c]
        ax.loglog(r["f"], r["r"], color=COLOURS[c], linewidth=1.2, label=f"{label(c, r['hdr'])} (AC)")
        ax.plot([1e6], [r["tran_out1"]], marker="o", markersize=6, markerfacecolor="none",
                markeredgecolor=COLOURS[c], linestyle="none",
                label=f"{c}: psr transient, 1 MHz: {r['tran_out1']:.2f} %")
    ax.axhline(2.0, **LIMIT, label="psr row limit 2 % (at 1 MHz)")
    ax.axvline(1e6, color="0.5", linewidth=0.6, linestyle=":")
    ax.set_xlim(1e4, 1e8)
    ax.set_ylim(0.01, 5)
    dress(ax, "supply ripple frequency (Hz)", "OUT1 ripple, % of DC, for 100 mVpp at the source",
          "Supply rejection: source behind 1 ohm to OUT1's sink current", which="both", fontsize=6.5,
          loc="lower center", ncol=2)
    nets = netlists([data[c]["hdr"] for c in CORNERS] + [data[c]["tran_hdr"] for c in CORNERS])
    return done(plt, fig, path, caption(info, "psr_ac and psr", "tt slow_cold fast_hot", nets))


def draw_compliance(plt, data, info, path):
    fig, ax = new_figure(plt)
    for c in CORNERS:
        r = data[c]
        ax.plot(r["v"], r["i"], color=COLOURS[c], linewidth=1.2,
                label=f"{label(c, r['hdr'])}: {r['i_1v']:.2f} uA at 1.0 V, within 1 % above {r['knee']:.2f} V")
    ax.axvline(1.0, color="0.3", linestyle="--", linewidth=1.0, label="1.0 V: the column loads' level")
    ax.set_xlim(0, max(data[c]["hdr"]["vdd"] for c in CORNERS))
    ax.set_ylim(0, 18)
    dress(ax, "OUT1 pin voltage (V), driven; OUT2..OUT4 on their loads", "OUT1 sink current (uA)",
          "Output compliance: DC sweep of OUT1 from 0 V to the supply", fontsize=6.5, loc="lower right")
    nets = netlists([data[c]["hdr"] for c in CORNERS])
    return done(plt, fig, path, caption(info, "compliance", "tt slow_cold fast_hot", nets))


def draw_noise(plt, data, model, info, path):
    fig, ax = new_figure(plt)
    for c in CORNERS:
        r = data[c]
        ax.loglog(r["f"], r["n"], color=COLOURS[c], linewidth=1.2,
                  label=f"{label(c, r['hdr'])}: {r['n_10k']:.2f} pA/rtHz at 10 kHz")
    for mpath, mf, mn in model:
        name = os.path.basename(mpath)
        corner = next((c for c in CORNERS if c in name), None)
        ax.loglog(mf, mn, color=COLOURS[corner] if corner else "black", linestyle="--", linewidth=1.0,
                  label=f"Python model{', ' + corner if corner else ''}: {loglog_at(mf, mn, 1e4):.2f} at 10 kHz")
    ax.plot([1e4], [3.0], marker="_", markersize=14, markeredgewidth=2, color="tab:red", linestyle="none",
            label="noise row (stretch): 3 pA/rtHz at 10 kHz")
    ax.axvline(1e4, color="0.5", linewidth=0.6, linestyle=":")
    ax.set_xlim(10, 1e7)
    title = "Output current noise of OUT1: .noise" + (" (solid), the Python model (dashed)" if model else "")
    dress(ax, "frequency (Hz)", "OUT1 current noise (pA/rtHz)", title, which="both", fontsize=6.5,
          loc="upper right")
    nets = netlists([data[c]["hdr"] for c in CORNERS])
    more = " | model: make model-records" if model else ""
    return done(plt, fig, path, caption(info, "noise_spectrum", "tt slow_cold fast_hot", nets) + more)


def summary(info, st, gm, ps, co, no, model):
    print(f"runs: commit {info['commit']}, {info['date']}, {info['signoff']}, {info['ngspice']}")
    for c in CORNERS:
        r = st[c]
        print(f"startup_step {c}: starts {r['starts'][0]:.3f} / {r['starts'][1]:.3f} us (power-on / restart), "
              f"t_settle_us {r['t_settle']:.3f}, OUT1 {r['i_final']:.3f} uA")
    for v in GMR_VDDS:
        devs = [p[1] for p in gm[v]]
        print(f"gmr tt {v:.1f} V: dev_pct from {min(devs):.3f} to {max(devs):.3f} over "
              f"{gm[v][0][0]:g} to {gm[v][-1][0]:g} C ({len(devs)} points)")
    for c in CORNERS:
        r = ps[c]
        k = int(np.argmax(r["r"]))
        print(f"psr {c}: AC {r['ac_1meg']:.3f} % at 1 MHz, transient OUT1 {r['tran_out1']:.3f} % (row figure "
              f"{r['tran_row']:.3f} %), AC peak {r['r'][k]:.3f} % at {r['f'][k] / 1e6:.3g} MHz, "
              f"{r['r'][0]:.3f} % at 10 kHz, {r['r'][-1]:.3f} % at 100 MHz")
    for c in CORNERS:
        r = co[c]
        print(f"compliance {c}: {r['i_1v']:.3f} uA at 1.0 V, within 1 % of it above {r['knee']:.3f} V, "
              f"r_out {r['r_out_mohm']:.0f} Mohm at 0.9-1.1 V, {r['i'][-1]:.3f} uA at {r['v'][-1]:.2f} V")
    for c in CORNERS:
        r = no[c]
        print(f"noise {c}: {r['n_10k']:.3f} pA/rtHz at 10 kHz, {r['n'][0]:.1f} at 10 Hz, "
              f"{loglog_at(r['f'], r['n'], 1e3):.2f} at 1 kHz, {r['n'][-1]:.2f} at 10 MHz")
    for mpath, mf, mn in model:
        print(f"noise model {mpath}: {loglog_at(mf, mn, 1e4):.3f} pA/rtHz at 10 kHz")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", default="build/curves", help="the run folders of sweeps/curves.sh")
    ap.add_argument("--out", default="doc", help="folder for the PNGs")
    ap.add_argument("--noise-model", action="append", default=[],
                    help="the model's noise spectrum: frequency in Hz, noise in pA/rtHz, one header line; "
                         "may be given once for each corner (a corner's name in the file's name picks its colour)")
    a = ap.parse_args(argv)
    try:
        info = run_info(a.runs)
        st = load_startup(a.runs)
        gm = load_gmr(a.runs)
        ps = load_psr(a.runs)
        co = load_compliance(a.runs)
        no, model = load_noise(a.runs, a.noise_model)
    except (CurveError, OSError) as exc:
        print(f"plot_curves: no plot written: {exc}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = lambda name: os.path.join(a.out, name)  # noqa: E731
    try:  # every plot drawn in memory first: a plot that fails leaves every PNG as it was
        pngs = {out("curve_startup.png"): draw_startup(plt, st, info, out("curve_startup.png")),
                out("curve_gmr_temp.png"): draw_gmr(plt, gm, info, out("curve_gmr_temp.png")),
                out("curve_psr.png"): draw_psr(plt, ps, info, out("curve_psr.png")),
                out("curve_compliance.png"): draw_compliance(plt, co, info, out("curve_compliance.png")),
                out("curve_noise.png"): draw_noise(plt, no, model, info, out("curve_noise.png"))}
    except CurveError as exc:
        print(f"plot_curves: no plot written: {exc}", file=sys.stderr)
        return 1
    os.makedirs(a.out, exist_ok=True)
    for path, png in pngs.items():
        with open(path, "wb") as f:
            f.write(png)
    summary(info, st, gm, ps, co, no, model)
    return 0


if __name__ == "__main__":
    sys.exit(main())

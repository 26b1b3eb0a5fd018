#!/usr/bin/env python3
"""Trim figures of Pudgem's outputs from the trim benches' waveforms.

walk: one run that walks the codes 0..15 (benches/trim_walk.sp), written by `wrdata walk.dat code iout1..iout4`.
  Code n is held from t0 + n*hold to t0 + (n+1)*hold; its value I_k(n) for each output k is the mean over the
  last `--avg-us` of that hold, closing 10 ns before the next edge. The column `code` must read n there (the schedule is checked, not assumed).
  Per output: LSB = (I(15) - I(0)) / 15, the run's own mean step; step n = I(n+1) - I(n), n = 0..14.
  Prints
    range_lo_pct   = max over outputs of 100 * (I(0)/I(7) - 1)    (the least reach downwards)
    range_hi_pct   = min over outputs of 100 * (I(15)/I(7) - 1)   (the least reach upwards)
    step_lsb_worst = the step / LSB farthest from 1 over outputs and steps (monotonic, DNL within half a step:
                     between 0.5 and 1.5)
  and step_min_lsb, step_max_lsb beside it.

dc: each trim pin in turn held from 0 V to VDD (benches/trim_dc.sp), run k written by `wrdata dc_K.dat pin vpg vng
  iout1`. The pin's ramp is sampled where it crosses 0, 50 mV, 100 mV, ... up to its top (interpolated), and at
  the plateaus either side (the mean over the last `--avg-us` before the ramp and before the run's end).
  Per pin: VPG's and VNG's peak-to-peak over the samples; OUT1's excursion against the rise that the pin
  should give (a fall, or a value outside its two end values), as a share of its end-to-end change.
  Prints
    dv_core_mv  = the largest peak-to-peak of VPG or VNG over the pins, mV
    nonmono_pct = the largest excursion of OUT1 against its rise over the pins, % of that pin's change
    (a pin whose change is not a rise gives its whole fall as the excursion).

A missing or unreadable file, a run cut short, a code that does not match the schedule or an output near zero
prints no figure and exits 1.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.wave import MeasureError, read, run_dir, window_mean  # noqa: E402

OUTS = ["iout1", "iout2", "iout3", "iout4"]
CODES = 16
EDGE_GUARD = 10e-9   # a code's window closes this long before the next code's edge starts


def walk_values(t, code, outs, t0, hold, avg):
    """{output: array of 16 settled values}; MeasureError when a window's code is not the schedule's."""
    vals = {n: np.empty(CODES) for n in OUTS}
    for c in range(CODES):
        b = t0 + (c + 1) * hold - EDGE_GUARD
        a = b - avg
        sel = (t >= a) & (t <= b)
        if not np.any(sel):
            raise MeasureError(f"code {c}: no sample between {a * 1e6:.3f} and {b * 1e6:.3f} us")
        seen = np.round(code[sel])
        if np.any(seen != c):
            raise MeasureError(f"code {c}: the code column reads {int(seen.min())}..{int(seen.max())} in its "
                               f"window ({a * 1e6:.3f}-{b * 1e6:.3f} us): the run does not follow the schedule")
        for n in OUTS:
            vals[n][c] = window_mean(t, outs[n], a, b)
            if abs(vals[n][c]) < 1e-7:
                raise MeasureError(f"code {c}: {n} is near zero ({vals[n][c] * 1e6:.4f} uA)")
    return vals


def walk_figures(vals):
    """(range_lo_pct, range_hi_pct, step_lsb_worst, step_min_lsb, step_max_lsb) over the outputs."""
    lo = max(100 * (v[0] / v[7] - 1) for v in vals.values())
    hi = min(100 * (v[15] / v[7] - 1) for v in vals.values())
    ratios = []
    for v in vals.values():
        lsb = (v[15] - v[0]) / 15
        if lsb == 0:
            raise MeasureError("codes 0 and 15 give the same current: no step")
        ratios.extend(np.diff(v) / lsb)
    ratios = np.array(ratios)
    worst = float(ratios[np.argmax(np.abs(ratios - 1))])
    return lo, hi, worst, float(ratios.min()), float(ratios.max())


def dc_samples(t, pin, avg, step=0.05):
    """Times at which the pin is sampled: the plateau before the ramp (its last `avg`), each crossing of a
    multiple of `step` on the rise, and the plateau at the top (the run's last `avg`). Returns the ramp's
    crossing times and the two plateau windows."""
    top = float(pin.max())
    if top < 1.0:
        raise MeasureError(f"the pin never rises (its top is {top:.3f} V)")
    # the ramp starts at the last sample under 1 mV before the pin reaches half its top (a supply step may
    # kick the pin briefly during power-up, before its low plateau)
    k_half = int(np.nonzero(pin >= top / 2)[0][0])
    low = np.nonzero(pin[:k_half] < 1e-3)[0]
    if not len(low):
        raise MeasureError("the pin never sits at 0 V before it rises")
    i0 = int(low[-1]) + 1
    if t[i0] - t[0] < avg:
        raise MeasureError("the pin rises before its low plateau is long enough to average")
    k_top = int(np.nonzero(pin >= top - 1e-4)[0][0])
    if t[-1] - t[k_top] < avg:
        raise MeasureError("the run ends before the pin's top plateau is long enough to average")
    levels = np.arange(step, top - 1e-6, step)
    tr, pr = t[i0 - 1:k_top + 1], pin[i0 - 1:k_top + 1]
    if np.any(np.diff(pr) < 0):
        raise MeasureError("the pin's ramp is not monotonic")
    times = np.interp(levels, pr, tr)
    return times, (t[i0 - 1] - avg, t[i0 - 1]), (t[-1] - avg, t[-1])


def dc_figures(runs, avg):
    """(dv_core_mv, nonmono_pct, per-pin details) over the runs: each a dict of arrays time, pin, vpg, vng, iout1."""
    dv, nm, details = 0.0, 0.0, []
    for k, d in enumerate(runs):
        t = d["time"]
        times, w0, w1 = dc_samples(t, d["pin"], avg)

        def series(name):
            y = d[name]
            return np.concatenate([[window_mean(t, y, *w0)], np.interp(times, t, y), [window_mean(t, y, *w1)]])
        vpg, vng, i1 = series("vpg"), series("vng"), series("iout1")
        if abs(i1[0]) < 1e-7 or abs(i1[-1]) < 1e-7:
            raise MeasureError(f"pin {k}: OUT1 is near zero")
        ptp = 1e3 * max(np.ptp(vpg), np.ptp(vng))
        change = i1[-1] - i1[0]
        if change <= 0:
            exc = 100.0 + 100 * abs(change) / abs(i1[0])
        else:
            drop = float(np.max(np.maximum.accumulate(i1) - i1))
            over = max(float(i1.max() - i1[-1]), float(i1[0] - i1.min()))
            exc = 100 * max(drop, over) / change
        details.append((k, 1e3 * np.ptp(vpg), 1e3 * np.ptp(vng), i1[0], i1[-1], exc))
        dv, nm = max(dv, ptp), max(nm, exc)
    return dv, nm, details


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="mode", required=True)
    w = sub.add_parser("walk")
    w.add_argument("--file", default=None, help="default $SIGNOFF_DIR/walk.dat")
    w.add_argument("--t0-us", type=float, required=True)
    w.add_argument("--hold-us", type=float, required=True)
    w.add_argument("--avg-us", type=float, default=1.0)
    w.add_argument("--t-end-us", type=float, required=True)
    d = sub.add_parser("dc")
    d.add_argument("--files", default=None, help="comma-separated; default $SIGNOFF_DIR/dc_0.dat .. dc_3.dat")
    d.add_argument("--avg-us", type=float, default=1.0)
    d.add_argument("--t-end-us", type=float, required=True)
    a = ap.parse_args(argv)
    try:
        if a.mode == "walk":
            path = a.file or os.path.join(run_dir(), "walk.dat")
            data = read(path, ["time", "code"] + OUTS)
            t = data["time"]
            if t[-1] < a.t_end_us * 1e-6 * (1 - 1e-6):
                raise MeasureError(f"{path}: the run ends at {t[-1] * 1e6:.4g} us, before {a.t_end_us:g} us")
            vals = walk_values(t, data["code"], data, a.t0_us * 1e-6, a.hold_us * 1e-6, a.avg_us * 1e-6)
            lo, hi, worst, smin, smax = walk_figures(vals)
            for c in range(CODES):
                print(f"code {c:2d}: " + " ".join(f"{vals[n][c] * 1e6:.4f}" for n in OUTS) + " uA")
            print(f"range_lo_pct = {lo:.4f}")
            print(f"range_hi_pct = {hi:.4f}")
            print(f"step_min_lsb = {smin:.4f}")
            print(f"step_max_lsb = {smax:.4f}")
            print(f"step_lsb_worst = {worst:.4f}")
        else:
            paths = a.files.split(",") if a.files else [os.path.join(run_dir(), f"dc_{k}.dat") for k in range(4)]
            runs = []
            for p in paths:
                r = read(p, ["time", "pin", "vpg", "vng", "iout1"])
                if r["time"][-1] < a.t_end_us * 1e-6 * (1 - 1e-6):
                    raise MeasureError(f"{p}: the run ends at {r['time'][-1] * 1e6:.4g} us, before {a.t_end_us:g} us")
                runs.append(r)
            dv, nm, details = dc_figures(runs, a.avg_us * 1e-6)
            for k, dpg, dng, i_lo, i_hi, exc in details:
                print(f"pin {k}: VPG {dpg:.4f} mV, VNG {dng:.4f} mV peak-to-peak; OUT1 {i_lo * 1e6:.4f} -> "
                      f"{i_hi * 1e6:.4f} uA, excursion {exc:.4f} % of the change")
            print(f"dv_core_mv = {dv:.6g}")
            print(f"nonmono_pct = {nm:.6g}")
    except MeasureError as exc:
        print(f"trim: no figure: {exc}", file=sys.stderr)
        print(f"trim: no figure: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Start-up time of Pudgem's outputs, as the architecture defines t_settle.

Input, both written by the deck with `wrdata` (wr_singlescale, wr_vecnames):
  stim.dat  time, stim (the stimulus, scaled so that `--level` is its reference instant: the supply over
            min(3.0 V, vdd) reaching 1, EN over vdd reaching 0.5, a release control reaching 0.5), and the
            four sink currents iout1..iout4 in amperes;
  held.dat  time, iout1..iout4 from the same deck with the supply held up: the steady values. Where the
            segments end in different states (a trim code change), `--held` names one such run a segment, in
            order, each the deck with that segment's state held from the start.

Each upward crossing of the level by the stimulus (a touch counts) opens a segment; it closes at the end of
the stimulus's plateau (its last sample at the segment's top value) before it next falls below the level,
or at the end of the run. In each segment, for each output:
  final     = mean over the segment's last `--final-us` (2 us);
  t_settle  = last time the output lies outside +-band (1%) of final, minus the reference instant (0 if never).
The run fails, printing no figure, when the stimulus run ends before `--t-end-us` (an aborted transient), when a final value is near zero (a stuck start), lies more than `band`
from the held value (a wrong operating point), or the output is still outside the band within the averaging
window (not settled); and when the stimulus still moves in the last `--tail-us` (10 us) of a segment, since
then the final value is taken mid-ramp.
Prints each start (`start K at T us: S us, OUTPUT`), then `t_settle_us = X`, the worst over outputs and
segments, and `i_final_ua`, OUT1's settled current in the last segment (an analog figure beside it: where every start is already settled at the reference
instant, t_settle is 0 in every mismatch sample, and this shows the samples differ).
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.wave import MeasureError, read, run_dir, window_mean  # noqa: E402

OUTS = ["iout1", "iout2", "iout3", "iout4"]


def segments(t, stim, level):
    """(t_ref, t_end, i0, i1) for each upward crossing of `level` (touch counts): t_end is the end of the
    plateau before the next fall below the level."""
    thr = level * (1 - 1e-6)
    above = stim >= thr
    segs = []
    i = 0
    n = len(t)
    while i < n:
        if above[i] and (i == 0 or not above[i - 1]):
            if i == 0:
                t_ref = t[0]
            else:  # interpolate the crossing between samples i-1 and i
                s0, s1 = stim[i - 1], stim[i]
                t_ref = t[i - 1] + (thr - s0) / (s1 - s0) * (t[i] - t[i - 1])
            j = i
            while j < n and above[j]:
                j += 1
            # the segment closes where its plateau ends: its last sample at the segment's top value, so
            # that the first samples of a following fall (still above the level) are not counted
            top = stim[i:j].max()
            k_end = i + int(np.nonzero(stim[i:j] >= top - 1e-6 * abs(top))[0][-1])
            segs.append((float(t_ref), float(t[k_end]), i, j))
            i = j
        else:
            i += 1
    return segs


def settle(t, stim, outs, held, level, band=0.01, final_s=2e-6, tail_s=10e-6, zero_a=1e-7):
    """Worst t_settle in seconds over outputs and segments, the settled values of the last segment, and each
    segment's (t_ref, t_settle, slowest output); MeasureError when there is no valid figure."""
    segs = segments(t, stim, level)
    if not segs:
        raise MeasureError(f"the stimulus never reaches its reference level {level:g}")
    if isinstance(held, list) and len(held) != len(segs):
        raise MeasureError(f"{len(held)} held runs for {len(segs)} segments: one is needed for each")
    worst = 0.0
    finals = {}
    starts = []
    for k, (t_ref, t_end, i0, i1) in enumerate(segs, 1):
        seg_worst, seg_name = 0.0, OUTS[0]
        if t_end - t_ref < tail_s:
            raise MeasureError(f"segment {k}: only {(t_end - t_ref) * 1e6:.2f} us after the reference instant, "
                               f"less than the {tail_s * 1e6:g} us a run must go on")
        tail = (t >= t_end - tail_s) & (t <= t_end)
        span = float(np.ptp(stim[tail])) if np.any(tail) else 0.0
        if span > 1e-6 * max(abs(level), 1e-12):
            raise MeasureError(f"segment {k}: the stimulus still moves in the last {tail_s * 1e6:g} us "
                               f"(by {span:.3g}); the final value would be taken mid-ramp")
        for name in OUTS:
            y = outs[name]
            final = window_mean(t, y, t_end - final_s, t_end)
            if abs(final) < zero_a:
                raise MeasureError(f"segment {k}: {name} is stuck near zero ({final * 1e6:.4f} uA)")
            finals[name] = final
            ref = (held[k - 1] if isinstance(held, list) else held)[name]
            if abs(final - ref) > band * abs(ref):
                raise MeasureError(f"segment {k}: {name} settles to {final * 1e6:.4f} uA, not to the held "
                                   f"supply's {ref * 1e6:.4f} uA: a wrong operating point")
            sel = (t >= t_ref) & (t <= t_end)
            ts, ys = t[sel], y[sel]
            out = np.abs(ys - final) > band * abs(final)
            if not np.any(out):
                continue
            k_last = int(np.nonzero(out)[0][-1])
            t_last = float(ts[k_last])
            if k_last + 1 < len(ts):  # the band is crossed between this sample and the next
                e0 = abs(ys[k_last] - final) - band * abs(final)
                e1 = abs(ys[k_last + 1] - final) - band * abs(final)
                t_last += e0 / (e0 - e1) * (ts[k_last + 1] - t_last)
            if t_last > t_end - final_s:
                raise MeasureError(f"segment {k}: {name} is still outside +-{band * 100:g}% at "
                                   f"{t_last * 1e6:.3f} us, inside the averaging window: not settled")
            if t_last - t_ref > seg_worst:
                seg_worst, seg_name = t_last - t_ref, name
        starts.append((t_ref, seg_worst, seg_name))
        worst = max(worst, seg_worst)
    return worst, finals, starts


def require_end(path, t, t_end):
    """A transient that ngspice aborted (timestep too small) writes a short file: refuse it."""
    if t[-1] < t_end * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {t[-1] * 1e6:.4g} us, before the deck's stop time "
                           f"{t_end * 1e6:.4g} us: the transient was cut short")


def held_values(path, final_s):
    d = read(path, ["time"] + OUTS)
    t = d["time"]
    if t[-1] - t[0] < final_s:
        raise MeasureError(f"{path}: shorter than the {final_s * 1e6:g} us averaging window")
    return {n: window_mean(t, d[n], t[-1] - final_s, t[-1]) for n in OUTS}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--level", type=float, required=True, help="stimulus level of the reference instant")
    ap.add_argument("--stim", default=None, help="stimulus run (default $SIGNOFF_DIR/stim.dat)")
    ap.add_argument("--held", default=None, help="held-supply run (default $SIGNOFF_DIR/held.dat; a relative name is in $SIGNOFF_DIR); "
                    "several, comma-separated, give each segment its own steady state, in order")
    ap.add_argument("--band", type=float, default=0.01)
    ap.add_argument("--final-us", type=float, default=2.0)
    ap.add_argument("--tail-us", type=float, default=10.0)
    ap.add_argument("--t-end-us", type=float, required=True,
                    help="the deck's stop time: a run that ends earlier was cut short (an aborted transient)")
    a = ap.parse_args(argv)
    stim_path = a.stim or os.path.join(run_dir(), "stim.dat")
    held_path = a.held or os.path.join(run_dir(), "held.dat")
    try:
        paths = [p if os.path.isabs(p) else os.path.join(run_dir(), p) for p in held_path.split(",")]
        held = [held_values(p, a.final_us * 1e-6) for p in paths]
        if len(held) == 1:
            held = held[0]
        d = read(stim_path, ["time", "stim"] + OUTS)
        require_end(stim_path, d["time"], a.t_end_us * 1e-6)
        t_s, finals, starts = settle(d["time"], d["stim"], d, held, a.level, a.band, a.final_us * 1e-6,
                                     a.tail_us * 1e-6)
    except MeasureError as exc:
        print(f"settle: no figure: {exc}", file=sys.stderr)
        print(f"settle: no figure: {exc}")
        return 1
    for k, (t_ref, t_k, name) in enumerate(starts, 1):
        print(f"start {k} at {t_ref * 1e6:.4f} us: {t_k * 1e6:.4f} us, {name}")
    print("settled: " + ", ".join(f"{n} {v * 1e6:.4f} uA" for n, v in finals.items()))
    print(f"i_final_ua = {finals['iout1'] * 1e6:.4f}")
    print(f"t_settle_us = {t_s * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

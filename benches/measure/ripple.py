#!/usr/bin/env python3
"""Supply-ripple figure of Pudgem's outputs: peak-to-peak output ripple as a share of the output's DC.

Input: psr.dat, written by the deck with `wrdata` (wr_singlescale, wr_vecnames): time and iout1..iout4 in
amperes, with a ripple of `--freq` (1 MHz) on the supply from `--start-us` on.
Method: resample each output on a uniform grid over the last `--periods` whole periods, fold them into one
period and average (coherent averaging: what repeats at the ripple's period stays, numerical noise that
doesn't falls away), then ripple = peak-to-peak of that average / its mean.
Prints `ripple_pct = X`, the worst output.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.wave import MeasureError, read, run_dir  # noqa: E402

OUTS = ["iout1", "iout2", "iout3", "iout4"]


def ripple(t, y, freq, periods, start_s, points=200):
    """Peak-to-peak of the period-folded average of y over the last `periods` periods, over its mean."""
    period = 1.0 / freq
    t_end = t[-1]
    t0 = t_end - periods * period
    if t0 < start_s - 1e-15:
        raise MeasureError(f"only {(t_end - start_s) / period:.2f} ripple periods after {start_s * 1e6:g} us, "
                           f"{periods} needed")
    if t0 < t[0]:
        raise MeasureError("the waveform is shorter than the averaging span")
    grid = t0 + (np.arange(periods * points) + 0.5) * (period / points)
    folded = np.interp(grid, t, y).reshape(periods, points).mean(axis=0)
    mean = float(folded.mean())
    if abs(mean) < 1e-9:
        raise MeasureError(f"the output's mean is {mean:.3g} A: no current to compare the ripple with")
    return float(np.ptp(folded) / abs(mean))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--freq", type=float, default=1e6)
    ap.add_argument("--periods", type=int, default=5)
    ap.add_argument("--start-us", type=float, required=True, help="when the supply ripple starts")
    ap.add_argument("--data", default=None, help="default $SIGNOFF_DIR/psr.dat")
    ap.add_argument("--t-end-us", type=float, required=True,
                    help="the deck's stop time: a run that ends earlier was cut short (an aborted transient)")
    a = ap.parse_args(argv)
    path = a.data or os.path.join(run_dir(), "psr.dat")
    try:
        d = read(path, ["time"] + OUTS)
        if d["time"][-1] < a.t_end_us * 1e-6 * (1 - 1e-6):
            raise MeasureError(f"{path}: the run ends at {d['time'][-1] * 1e6:.4g} us, before the deck's stop "
                               f"time {a.t_end_us:.4g} us: the transient was cut short")
        worst = max(ripple(d["time"], d[n], a.freq, a.periods, a.start_us * 1e-6) for n in OUTS)
    except MeasureError as exc:
        print(f"ripple: no figure: {exc}", file=sys.stderr)
        print(f"ripple: no figure: {exc}")
        return 1
    print(f"ripple_pct = {worst * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

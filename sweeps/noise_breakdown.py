#!/usr/bin/env python3
"""Per-device output current noise at 10 kHz, from a run of the noise bench made by `signoff sim`.

    signoff sim -j 1 signoff/pudgem.toml noise --corner tt --out build/sim/noise_tt
    python3 sweeps/noise_breakdown.py build/sim/noise_tt tt

It reruns that run's own deck (same header, cells and bench) with ngspice's per-device noise summary
(.noise with one point per summary) and prints each device's share of the output noise power at OUT1,
split into flicker, channel thermal (idid; body thermal for rppd) and induced gate noise (igig), with the
block totals. The deck's total must equal the figure the bench printed, or nothing is printed."""
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict


def main(out, corner):
    run = os.path.join(out, "spec", "noise", corner)
    with open(os.path.join(run, "run.sp")) as f:
        deck = f.read()
    if deck.count("noise v(nsense) vsup lin 1 10k 10k\n") != 1:
        print("noise_breakdown: the run's deck has no single .noise line of benches/noise.sp")
        return 1
    deck = deck.replace("noise v(nsense) vsup lin 1 10k 10k\n", "noise v(nsense) vsup lin 1 10k 10k 1\n")
    deck = deck.replace('echo "in_pa_rthz = $&in_pa_rthz"\n', 'echo "in_pa_rthz = $&in_pa_rthz"\nprint all\n')
    work = os.path.join(out, "breakdown")
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(out, "spice", ".spiceinit"), work)
    shutil.copy(os.path.join(run, "cells.spice"), work)
    with open(os.path.join(work, "run.sp"), "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    with open(os.path.join(work, "run.log"), "w") as f:
        f.write(log)
    tot = re.search(r"^onoise_spectrum = (\S+)", log, re.M)
    with open(os.path.join(run, "run.log")) as f:
        bench = re.search(r"^in_pa_rthz = (\S+)", f.read(), re.M)
    if p.returncode or not tot or not bench or abs(float(tot.group(1)) * 1e12 / float(bench.group(1)) - 1) > 1e-3:
        print(f"noise_breakdown: no breakdown (see {work}/run.log)")
        return 1
    total = float(tot.group(1)) ** 2
    dev, comp = {}, defaultdict(lambda: defaultdict(float))
    kinds = {"flicker": "flicker", "body 1/f noise": "flicker", "idid": "thermal",
             "body thermal noise": "thermal", "igig": "igig"}
    for name, val in re.findall(r"^onoise_(.+?) = (\S+)$", log, re.M):
        m = re.match(r"[a-z]\.xdut\.(?:xg\.)?(\S+?)\.(?:nsg13_(?:hv|lv)_[np]mos|nr1)(?:_(.*))?$", name)
        if not m:
            continue
        d, c = m.group(1), m.group(2)
        if c is None:
            dev[d] = float(val) ** 2
        else:
            comp[d][kinds.get(c, "other")] += float(val) ** 2
    print(f"{corner}: {total ** 0.5 * 1e12:.3f} pA/rtHz at OUT1, 10 kHz")
    print("| device | pA/rtHz | share of power | flicker | thermal | igig |")
    print("|---|---|---|---|---|---|")
    blocks = defaultdict(float)
    for d, v in sorted(dev.items(), key=lambda x: -x[1]):
        blocks[d.split(".")[0]] += v
        if v / total >= 0.005:
            s = {k: 100 * comp[d][k] / v for k in ("flicker", "thermal", "igig")}
            print(f"| {d} | {v ** 0.5 * 1e12:.2f} | {100 * v / total:.1f}% | {s['flicker']:.0f}% | "
                  f"{s['thermal']:.0f}% | {s['igig']:.0f}% |")
    for b, v in sorted(blocks.items(), key=lambda x: -x[1]):
        print(f"block {b}: {v ** 0.5 * 1e12:.2f} pA/rtHz, {100 * v / total:.1f}% of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))

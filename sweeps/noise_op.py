#!/usr/bin/env python3
"""The noise bench's figure for a run whose operating point fell on the zero-current state.

    signoff sim -j 1 -D cells=DIR sweeps/noise_attempt.toml noise --corner slow_cold --out OUT
    python3 sweeps/noise_op.py OUT slow_cold

On the schematics of commit 4b29349 at slow_cold the bench's .op fails (gmin and source stepping stop at a
singular rppd inner node) and ngspice's transient fallback lands on the core's zero-current state; the bench
then rightly prints no figure. This reruns that run's own deck (same header, cells and bench) twice: first
its transient alone, reading the settled voltages of the generator's rails at 20 us; then the whole deck
with those voltages as .nodeset, so that Newton starts next to the running state. Nothing else changes:
the bench's own check (the operating point's OUT1 within 1% of the transient's) still decides whether a
figure is printed. With --breakdown the second run also prints ngspice's per-device noise summary, for
sweeps/noise_breakdown.py (it then reads OUT/breakdown/run.log as its own run).
"""
import os
import re
import shutil
import subprocess
import sys

NODES = ["xdut.xg.vpg", "xdut.xg.vng", "xdut.xg.vpc", "xdut.xg.vnc", "xdut.xg.xoutbank.vnb", "xdut.xg.xcore.vx",
         "xdut.xg.xcore.ns", "xdut.xg.xcore.p1", "xdut.xg.xcore.p2", "xdut.xg.xoutbank.nr"]
NOISE = "noise v(nsense) vsup lin 1 10k 10k\n"


def run(deck, work, name):
    with open(os.path.join(work, name + ".sp"), "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=work, capture_output=True, text=True, timeout=900)
    log = p.stdout + p.stderr
    with open(os.path.join(work, name + ".log"), "w") as f:
        f.write(log)
    return p.returncode, log


def main(out, corner, breakdown=False):
    src = os.path.join(out, "spec", "noise", corner)
    with open(os.path.join(src, "run.sp")) as f:
        deck = f.read()
    if deck.count(NOISE) != 1 or deck.count(".control\n") != 1:
        print("noise_op: the run's deck is not benches/noise.sp")
        return 1
    work = os.path.join(out, "breakdown" if breakdown else "op")
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(out, "spice", ".spiceinit"), work)
    shutil.copy(os.path.join(src, "cells.spice"), work)
    head, _ = deck.split(".control\n")
    probe = "".join(f"meas tran n{k} find v({n}) at=20u\n" for k, n in enumerate(NODES))
    rc, log = run(head + ".control\ntran 5n 20u 0 50n\n" + probe + ".endc\n.end\n", work, "settled")
    vals = [re.search(rf"^n{k}\s*=\s*(\S+)", log, re.M) for k in range(len(NODES))]
    if rc or not all(vals):
        print(f"noise_op: no settled voltages (see {work}/settled.log)")
        return 1
    nodeset = ".nodeset " + " ".join(f"v({n})={v.group(1)}" for n, v in zip(NODES, vals)) + "\n"
    deck = deck.replace(".control\n", nodeset + ".control\n")
    if breakdown:
        deck = deck.replace(NOISE, NOISE.replace("10k\n", "10k 1\n"))
        deck = deck.replace('echo "in_pa_rthz = $&in_pa_rthz"\n', 'echo "in_pa_rthz = $&in_pa_rthz"\nprint all\n')
    rc, log = run(deck, work, "run")
    for line in log.splitlines():
        if line.startswith(("OUT1:", "noise:", "in_pa_rthz")):
            print(f"{corner}: {line}")
    fig = re.search(r"^in_pa_rthz = (\S+)", log, re.M)
    if rc or not fig:
        print(f"noise_op: no figure (see {work}/run.log)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2], "--breakdown" in sys.argv[3:]))

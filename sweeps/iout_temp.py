#!/usr/bin/env python3
"""Gathers `make temp-sweep` (sweeps/temp_sweep.sh) into one table: OUT1..OUT4's settled current against
temperature and supply, as the iout deck printed it ("outputs: I1 I2 I3 I4 uA", the mean over 18-20 us of a
power-up transient), one `signoff sim ... iout_temp --at temp=... --at vdd=V` run folder an argument.

Each point's temperature, supply and process are read from its own deck's header (.temp, .param vdd, the
MOS corner library), and whether the core ran extracted from its cells.spice. Every expected temperature
must be there at every supply, each point must have printed one outputs line, the process must be tt with
no mismatch library, and the core extracted; else the script exits non-zero and writes nothing.
Writes OUT (CSV): a comment line naming the commit and the command, then temp_c,vdd_v,iout1_ua..iout4_ua.
"""
import argparse
import glob
import os
import re
import sys


class SweepError(Exception):
    pass


def point(folder):
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    cells = os.path.join(folder, "cells.spice")
    for path in (deck, log, cells):
        if not os.path.isfile(path):
            raise SweepError(f"{path}: no such file")
    with open(deck) as f:
        head = f.read()
    temp = re.search(r"^\.temp\s+(\S+)", head, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", head, re.M)
    mos = re.search(r"^\.lib\s+\S*cornerMOShv\.lib\s+(\S+)", head, re.M)
    if not (temp and vdd and mos):
        raise SweepError(f"{deck}: no .temp, .param vdd or HV MOS corner library in its header")
    if mos.group(1) != "mos_tt":
        raise SweepError(f"{deck}: MOS library {mos.group(1)}, not mos_tt (tt process, no mismatch)")
    with open(cells) as f:
        extracted = tuple(sorted(re.findall(r"^\* (pudgem_\w+), extracted by", f.read(), re.M)))
    if "pudgem_core" not in extracted:
        raise SweepError(f"{cells}: the core is not the extracted one")
    with open(log) as f:
        found = re.findall(r"^outputs: (\S+) (\S+) (\S+) (\S+) uA\s*$", f.read(), re.M)
    if len(found) != 1:
        raise SweepError(f"{log}: {len(found)} 'outputs:' lines, not one (did the run end?)")
    try:
        currents = [float(v) for v in found[0]]
    except ValueError:
        raise SweepError(f"{log}: unreadable outputs line {found[0]}") from None
    if not all(1.0 < i < 100.0 for i in currents):
        raise SweepError(f"{log}: outputs {currents} uA: not a running generator")
    return float(temp.group(1)), float(vdd.group(1)), currents, extracted


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+", help="signoff sim --out folders of bench iout_temp")
    ap.add_argument("--commit", required=True)
    ap.add_argument("--command", required=True)
    ap.add_argument("--out", required=True, help="the CSV to write")
    ap.add_argument("--temps", default="-40:125:5", help="expected temperatures, first:last:step in C")
    a = ap.parse_args(argv)
    t0, t1, dt = (int(v) for v in a.temps.split(":"))
    expected = set(range(t0, t1 + 1, dt))
    rows = []
    try:
        for run in a.runs:
            folders = sorted(glob.glob(os.path.join(run, "spec", "iout_temp", "tt_temp_*")))
            if not folders:
                raise SweepError(f"{run}: no point folders spec/iout_temp/tt_temp_*")
            pts = [point(f) for f in folders]
            vdds = {p[1] for p in pts}
            if len(vdds) != 1:
                raise SweepError(f"{run}: points at several supplies {sorted(vdds)}, one expected")
            temps = {p[0] for p in pts}
            if temps != expected:
                raise SweepError(f"{run}: temperatures {sorted(temps)}, expected {sorted(expected)}")
            rows.extend(pts)
        kinds = {p[3] for p in rows}
        if len(kinds) != 1:
            raise SweepError(f"the points mix netlists: extracted blocks {sorted(kinds)}")
    except (SweepError, OSError) as exc:
        print(f"iout_temp: no table: {exc}", file=sys.stderr)
        return 1
    rows.sort(key=lambda p: (p[1], p[0]))
    with open(a.out, "w") as f:
        f.write(f"# written by sweeps/iout_temp.py from `{a.command}` on commit {a.commit}; tt process, no "
                f"mismatch draw, extracted from their layouts: {', '.join(rows[0][3])}; settled mean over 18-20 us "
                f"of the iout deck's power-up\n")
        f.write("temp_c,vdd_v,iout1_ua,iout2_ua,iout3_ua,iout4_ua\n")
        for temp, vdd, cur, _ in rows:
            f.write(f"{temp:g},{vdd:.2f}," + ",".join(f"{i:.4f}" for i in cur) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

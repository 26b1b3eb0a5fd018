#!/usr/bin/env python3
"""The headroom bench (benches/headroom.py) for noise attempts whose PMOS on VPG are source-degenerated.

benches/headroom.py finds the core's PMOS mirror and the cascode bias's PMOS copy as devices with their gate
on VPG and their source on VDD. A degenerated device has its source on a resistor to VDD, so the bench finds
no device in those groups and stops. This runs the same bench with one change: where a group asks for a
source on VDD, a source joined to VDD through one rppd also counts. On cells without degeneration it finds
the same devices and gives the same figure. A signoff command bench (sweeps/noise_attempt.toml).
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import headroom  # noqa: E402
from measure.netlist import mos  # noqa: E402


def mos_through_resistor(devs, model, d=None, g=None, s=None):
    """measure.netlist.mos, with s='vdd' also matching a source that reaches VDD through one rppd."""
    if s != "vdd":
        return mos(devs, model, d=d, g=g, s=s)
    to_vdd = {"vdd"}
    for name, kind, nets, mod, params in devs:
        if kind == "x" and mod == "rppd" and "vdd" in nets[:2]:
            to_vdd.add(nets[1] if nets[0] == "vdd" else nets[0])
    return [m for m in mos(devs, model, d=d, g=g) if m[3] in to_vdd]


headroom.mos = mos_through_resistor

if __name__ == "__main__":
    sys.exit(headroom.main())

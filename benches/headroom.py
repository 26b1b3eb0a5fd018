#!/usr/bin/env python3
"""Saturation margin |Vds| - |Vdsat| of every stacked device (design review R1, R3): a signoff command bench.

The devices are found by their nets in $SIGNOFF_NETLIST, so the same rule holds for a schematic and an
extracted cell: the copies and mirrors on a bias rail (gate on VPG, VNG or VNB), and the cascodes (gate on
VPC or VNC), leaving out diodes, switches and the start-up's sense devices. The whole generator powers up;
at 20 us each device's vds and vdss come from the PSP model's operating-point outputs. This is done at trim
codes 0, 7 and 15 (design review R17: the bank's stacks move with the code).
Figure sat_margin_v: the least margin over the devices and the three codes. A block in which a group is missing stops the bench with no figure.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure.netlist import NetlistError, generator_deck, mos, run_ngspice, signoff_paths, subckt, variant  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = (0, 7, 15)   # trim codes (R17): a part trimmed at 27 C keeps its code over temperature, and the bank's
                     # stacks move with the code while VNC stays where code 7 puts it


def stacked(text, names):
    """[(path, model)] of every stacked device of the variant (names: benches/pudgem.inc or pudgem_lv.inc),
    each group checked to be present."""
    N, P = names["nmos"], names["pmos"]
    _, core = subckt(text, names["core"])
    _, cas = subckt(text, names["casbias"])
    _, bank = subckt(text, names["outbank"])
    groups = groups_lv(core, cas, bank, N, P) if names["top"] == "pudgem_lv" else groups_hv(core, cas, bank, N, P)
    out = []
    for what, (inst, model, found) in groups.items():
        if not found:
            raise NetlistError(f"no device found for {what}")
        print(f"{what}: {len(found)} device(s)")
        out += [(f"xdut.xg.{inst}.{m[0]}", model) for m in found]
    return out


def ends(m):
    """The drain and source nets of a device found by mos(), in no order."""
    return (m[1], m[3])


def shared(core, cas, bank, casc, bank_copy, bank_casc, N, P):
    """The stacks both variants have: the core's PMOS mirror under its cascode(s) casc, the cascode bias's copies,
    the bank's copy and its cascodes, the reference and sinks (a plain diode drops out by its drain on VNB).
    Every test of a device's drain or source takes either end: an extracted finger may list its source first."""
    casc_ends = {n for c in casc for n in ends(c)}
    return {
        "core: PMOS cascodes (VPC)": ("xcore", P, casc),
        "core: PMOS mirror (VPG, under the cascodes)":
            ("xcore", P, [m for m in mos(core, P, g="vpg", s="vdd") if m[1] in casc_ends]),
        "casbias: NMOS copy of VNG": ("xcasbias", N, [m for m in mos(cas, N, g="vng") if "vng" not in ends(m)]),
        "casbias: PMOS copy of VPG": ("xcasbias", P, mos(cas, P, g="vpg", s="vdd")),
        "casbias: PMOS copy cascode": ("xcasbias", P, mos(cas, P, d="vnc", g="vpc")),
        "outbank: PMOS copy and trim segments (the device under each cascode)": ("xoutbank", P, bank_copy),
        "outbank: PMOS copy and segment cascodes": ("xoutbank", P, bank_casc),
        "outbank: reference and sinks (VNB)": ("xoutbank", N, [m for m in mos(bank, N, g="vnb") if "vnb" not in ends(m)]),
        "outbank: NMOS cascodes (VNC)": ("xoutbank", N, mos(bank, N, g="vnc")),
    }


def groups_hv(core, cas, bank, N, P):
    """pudgem's stacks: the diodes run through their cascodes (MP2 through MP2C, MNR through MNRC)."""
    casc = [m for m in mos(core, P, g="vpc") if {"vng", "vpg"} & set(ends(m))]
    # the bank's copy: the fixed part and each trim segment, the VPG-gated device whose drain is its cascode's
    # source; a segment drawn as units in series counts its top unit (the lower units are the source end of
    # one long channel, in triode by design)
    bank_casc = mos(bank, P, g="vpc")
    casc_ends = {n for m in bank_casc for n in ends(m)}
    bank_copy = [m for m in mos(bank, P, g="vpg") if casc_ends & set(ends(m))]
    return {"core: MN2 units (VNG to VPG)": ("xcore", N, mos(core, N, d="vpg", g="vng")),
            **shared(core, cas, bank, casc, bank_copy, bank_casc, N, P)}


def groups_lv(core, cas, bank, N, P):
    """pudgem_lv's stacks (design review R21, R22): MP2 and MNR plain diodes, MN2 under its cascode on VNC. MN1's
    cascode sits over a plain diode in triode by design (doc/notes/lv-core-mn1c-current-limit.md) and is left
    out, as are the start-up's sense devices (drain on VX). A series stack of cascode units counts the unit at
    its drain end (the others are the source end of one long channel). Drains and sources are told apart by
    their nets, not by their order on a line: an extracted finger may list its source first."""
    casc = [m for m in mos(core, P, g="vpc") if "vx" not in ends(m)]
    vpc, vpg = mos(bank, P, g="vpc"), mos(bank, P, g="vpg")
    copy_nets = {n for m in vpg for n in ends(m)}
    others = {n for name, kind, nets, model, _ in bank if kind == "x" and not (
        len(nets) == 4 and model == P and nets[1] in ("vpc", "vpg")) for n in nets}   # other devices (no wire caps)
    inner = {n for m in vpc for n in ends(m)} - copy_nets - others  # joins between cascode units in series
    tops = {n for m in vpc for n in ends(m)} & copy_nets            # the cascodes' sources on the copy
    bank_casc = [m for m in vpc if set(ends(m)) - inner - copy_nets]
    bank_copy = [m for m in vpg if tops & set(ends(m))]
    return {"core: MN2 units (VNG, over RS)": ("xcore", N, mos(core, N, g="vng", s="ns")),
            "core: MN2's cascode (VNC, drain VPG)": ("xcore", N, mos(core, N, g="vnc", d="vpg")),
            **shared(core, cas, bank, casc, bank_copy, bank_casc, N, P)}


def deck(header, netlist, devices, code):
    lines = "\n".join(
        f"let m = abs(@n.{path}.n{model}[vds]) - abs(@n.{path}.n{model}[vdss])\n"
        f"echo \"RESULT {path} $&m\"" for path, model in devices)
    return generator_deck(f"headroom: whole generator power-up at trim code {code}", header, netlist, ROOT,
                          code) + f""".control
tran 5n 20u 0 50n
{lines}
.endc
.end
"""


def main():
    margins = {}
    try:
        header, netlist, workdir = signoff_paths()
        names = variant(header)
        with open(netlist) as f:
            devices = stacked(f.read(), names)
        for code in CODES:
            log = run_ngspice(deck(header, netlist, devices, code), f"headroom_code{code}", workdir)
            found = dict(re.findall(r"^RESULT (\S+) (\S+)", log, re.M))
            missing = [p for p, _ in devices if p not in found]
            if missing:
                raise NetlistError(f"code {code}: no margin printed for {', '.join(missing)}")
            margins.update({(p, code): float(v) for p, v in found.items()})
    except (NetlistError, OSError) as exc:
        print(f"headroom: no figure: {exc}")
        return 1
    for (p, code), v in sorted(margins.items(), key=lambda kv: kv[1]):
        print(f"margin {p} code {code} {v:.4f} V")
    for code in CODES:
        print(f"least margin at code {code}: {min(v for (_, c), v in margins.items() if c == code):.4f} V")
    print(f"sat_margin_v = {min(margins.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

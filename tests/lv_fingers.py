#!/usr/bin/env python3
"""After signoff has run on the 1.2 V variant's drawn blocks: every MOS device of each block's extracted netlist
has the schematic's finger count and finger width (design review R26).

LVS merges parallel devices and adds their widths, so a finger split that differs from the schematic passes it;
the kit's low-voltage model does not scale with one finger's width past ~10 um, so such a split moves the
currents. Devices are grouped by their terminals (model, gate, the pair of drain and source, bulk), which the
labelled nets keep through extraction; a device with every terminal on one net is a dummy and is left out. In
each group the fingers (each line's ng x m, at w/ng) must be as many as the schematic's, and each finger's width
and length within 1 % of the schematic's. Reads build/signoff/pudgem_lv_BLOCK/netlists/pudgem_lv_BLOCK.spice
(the netlist that the block's rows simulated) against spice/pudgem_lv_BLOCK.spice. A missing file, an unreadable
line or any finding fails.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure.netlist import NetlistError, subckt  # noqa: E402

BLOCKS = ("pudgem_lv_core", "pudgem_lv_casbias", "pudgem_lv_outbank")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOL = 0.01
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number with its scale suffix (2.42u, 10e-6, 1)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def fingers(text, cell):
    """{(model, gate, (drain, source) sorted, bulk): sorted [(finger width, length)]} of the cell's MOS lines."""
    _, devs = subckt(text, cell)
    groups = {}
    for name, kind, nets, model, params in devs:
        if kind != "x" or model not in MODELS:
            continue
        if len(nets) != 4:
            raise NetlistError(f"{cell}: {name} has {len(nets)} terminals, not four")
        if len(set(nets)) == 1:
            continue                                    # a dummy: every terminal on one rail
        d, g, s, b = nets
        n = int(value(params.get("ng", "1"))) * int(value(params.get("m", "1")))
        w, l = value(params["w"]), value(params["l"])
        key = (model, g, tuple(sorted((d, s))), b)
        groups.setdefault(key, []).extend([(w / int(value(params.get("ng", "1"))), l)] * n)
    return {k: sorted(v) for k, v in groups.items()}


def compare(schematic, extracted, cell):
    """Findings (lines of text) of the extracted netlist against the schematic, for subcircuit `cell`."""
    want, got = fingers(schematic, cell), fingers(extracted, cell)
    out = []
    for key in sorted(set(want) | set(got)):
        what = f"{cell}: {key[0]} gate {key[1]}, drain/source {'/'.join(key[2])}, bulk {key[3]}"
        a, b = want.get(key, []), got.get(key, [])
        if not a:
            out.append(f"{what}: {len(b)} finger(s) drawn that the schematic lacks (a slip, or an unlabelled net)")
        elif not b:
            out.append(f"{what}: {len(a)} finger(s) of the schematic not found in the layout")
        elif len(a) != len(b):
            out.append(f"{what}: {len(b)} finger(s) drawn, the schematic has {len(a)} "
                       f"({b[0][0] * 1e6:.3g}u against {a[0][0] * 1e6:.3g}u a finger)")
        else:
            for (wa, la), (wb, lb) in zip(a, b):
                if abs(wb / wa - 1) > TOL or abs(lb / la - 1) > TOL:
                    out.append(f"{what}: a finger drawn {wb * 1e6:.4g}u/{lb * 1e6:.4g}u, the schematic's "
                               f"{wa * 1e6:.4g}u/{la * 1e6:.4g}u")
                    break
    return out, sum(len(v) for v in want.values()), len(want)


def main():
    bad = 0
    for cell in BLOCKS:
        ext = os.path.join(ROOT, "build", "signoff", cell, "netlists", cell + ".spice")
        sch = os.path.join(ROOT, "spice", cell + ".spice")
        try:
            with open(sch) as f:
                schematic = f.read()
            with open(ext) as f:
                extracted = f.read()
            found, nfing, ngroups = compare(schematic, extracted, cell)
        except (OSError, NetlistError, KeyError, ValueError) as exc:
            print(f"lv_fingers: {cell}: can't check: {exc} (run `signoff run signoff/{cell}.toml` first)")
            bad += 1
            continue
        for line in found:
            print("lv_fingers:", line)
        bad += len(found)
        print(f"lv_fingers: {cell}: {nfing} fingers in {ngroups} groups of the schematic, "
              f"{len(found)} finding(s) in {os.path.relpath(ext, ROOT)}")
    print(f"lv_fingers: {len(BLOCKS)} blocks, {bad} finding(s)" + ("" if bad else ": every finger as the schematic"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

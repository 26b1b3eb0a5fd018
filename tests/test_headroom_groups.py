"""benches/headroom.py finds the stacked devices by their nets, so that it reads the same devices on a schematic
and on an extracted netlist. Extraction writes one line a gate finger and may list a finger's source before its
drain (design review R27): both are made here from the schematics, and the devices found must be the
schematic's, finger for finger, whatever the order of drain and source."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import headroom  # noqa: E402

VARIANTS = {
    "pudgem": {"top": "pudgem", "core": "pudgem_core", "casbias": "pudgem_casbias", "outbank": "pudgem_outbank",
               "nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"},
    "pudgem_lv": {"top": "pudgem_lv", "core": "pudgem_lv_core", "casbias": "pudgem_lv_casbias",
                  "outbank": "pudgem_lv_outbank", "nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
}


def schematic(names):
    text = ""
    for blk in ("core", "casbias", "outbank"):
        with open(os.path.join(ROOT, "spice", names[blk] + ".spice")) as f:
            text += f.read() + "\n"
    return text


def as_extracted(text, swap):
    """Each MOS line split into one line a finger (w/ng, no ng), named by its device and finger, drain and
    source swapped on every finger when `swap`."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*?)\s*(;.*)?$", line)
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, params = m.group(1, 2, 3, 4, 5, 6, 7)
        p = dict(t.split("=") for t in params.split())
        ng = int(p.pop("ng", "1"))
        w = float(p.pop("w").rstrip("u")) / ng
        rest = " ".join(f"{k}={v}" for k, v in p.items())
        for k in range(ng):
            dd, ss = (s, d) if swap else (d, s)
            out.append(f"{name}_f{k} {dd} {g} {ss} {b} {model} w={w:.6g}u {rest}")
    return "\n".join(out)


def found(text, names):
    return sorted(p for p, _ in headroom.stacked(text, names))


@pytest.mark.parametrize("variant", sorted(VARIANTS))
@pytest.mark.parametrize("swap", [False, True])
def test_fingers_found_as_on_the_schematic(variant, swap):
    names = VARIANTS[variant]
    sch = schematic(names)
    want = []
    for path in found(sch, names):                      # each schematic device, once a finger
        dev = path.rsplit(".", 1)[1]
        ng = re.search(rf"^{dev}\s.*?\bng=(\d+)", sch, re.I | re.M)
        want += [f"{path}_f{k}" for k in range(int(ng.group(1)) if ng else 1)]
    assert found(as_extracted(sch, swap), names) == sorted(want)

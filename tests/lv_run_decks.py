#!/usr/bin/env python3
"""After `signoff run signoff/pudgem_lv.toml`: every deck that the 1.2 V run simulated (each bench's run.sp and the
command benches' own decks, build/signoff/pudgem_lv/spec/) holds no sg13_hv device and no 3.3 V level outside
comments, and startup_enable's EN dips in each run sit between 0.3 and 0.7 of that run's vdd (design review R24).
Exits non-zero, naming the file, on any finding, and also when there is no run to read."""
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff", "pudgem_lv", "spec")


def content(path):
    out = []
    with open(path, errors="replace") as f:
        for k, raw in enumerate(f):
            line = raw.split(";")[0].strip()
            if k == 0 or not line or line.startswith("*"):
                continue
            out.append(line)
    return "\n".join(out)


def main():
    decks = sorted(glob.glob(os.path.join(RUNS, "*", "*", "*.sp")))
    if not decks:
        print(f"lv_run_decks: no run decks under {RUNS}: run `signoff run signoff/pudgem_lv.toml` first")
        return 1
    bad = []
    for path in decks:
        text = content(path)
        if "sg13_hv" in text.lower():
            bad.append(f"{path}: an sg13_hv device")
        if re.search(r"(?<![\w.])3\.3(?![\d])", text):
            bad.append(f"{path}: a 3.3 V level")
    enables = [p for p in decks if os.sep + "startup_enable" + os.sep in p and p.endswith("run.sp")]
    if not enables:
        bad.append("no startup_enable run deck")
    for path in enables:
        text = content(path)
        vdd = [float(v) for v in re.findall(r"^\.param vdd=([0-9.]+)", text, re.M)]
        fr = dict(re.findall(r"\b(fhi|flo)\s*=\s*([0-9.]+)", text))
        if not vdd or set(fr) != {"fhi", "flo"}:
            bad.append(f"{path}: no vdd or no dip fractions")
            continue
        for name, f in fr.items():
            floor = float(f) * vdd[-1]
            if not 0.3 * vdd[-1] <= floor <= 0.7 * vdd[-1]:
                bad.append(f"{path}: EN dip {name} at {floor:.3f} V, outside 0.3..0.7 of {vdd[-1]} V")
    for b in bad:
        print("lv_run_decks:", b)
    print(f"lv_run_decks: {len(decks)} decks of the 1.2 V run read, {len(enables)} startup_enable runs, "
          f"{len(bad)} findings")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

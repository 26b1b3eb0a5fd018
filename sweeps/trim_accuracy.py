#!/usr/bin/env python3
"""The trimmed current at test over the kit's corners, from the trim walks of `make trim-accuracy`.

Each walk's post log (benches/measure/trim.py walk) lists every code's settled OUT1..OUT4 ("code N: I1 I2 I3 I4
uA"). A tester measures OUT1 at code 7 (untrimmed) and sets
    code = 7 + round((10 uA / I(7) - 1) / s),   s = 1/33 (the design step), clamped to 0..15;
this writes, for each corner, I(7), the code, OUT1..OUT4 at that code (read from the same walk) and their
worst deviation from 10 uA, as a Markdown table. A log without all 16 codes is an error (exit 1)."""
import argparse
import os
import re
import subprocess
import sys

STEP = 1 / 33
TARGET = 10.0
CODE = re.compile(r"^code\s+(\d+): (\S+) (\S+) (\S+) (\S+) uA$", re.M)


def read(path):
    with open(path) as f:
        text = f.read()
    vals = {int(m.group(1)): [float(m.group(k)) for k in range(2, 6)] for m in CODE.finditer(text)}
    if sorted(vals) != list(range(16)):
        raise ValueError(f"{path}: {len(vals)} of the 16 codes")
    return vals


def choose(i7):
    return min(15, max(0, 7 + round((TARGET / i7 - 1) / STEP)))


def tool_versions():
    """signoff's and ngspice's version strings, or a plain 'not run' for a tool that did not answer."""
    out = []
    for cmd, pat in ((["signoff", "--version"], r"signoff \S+"), (["ngspice", "-v"], r"ngspice-\S+")):
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
            m = re.search(pat, p.stdout + p.stderr)
            out.append(m.group(0) if m else f"{cmd[0]}: version not read")
        except (OSError, subprocess.TimeoutExpired):
            out.append(f"{cmd[0]}: not run")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--commit", required=True)
    ap.add_argument("--started", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("logs", nargs="+")
    a = ap.parse_args()
    rows, worst = [], 0.0
    try:
        for path in a.logs:
            corner = path.split(os.sep)[-2]
            vals = read(path)
            i7 = vals[7][0]
            code = choose(i7)
            devs = [100 * (i / TARGET - 1) for i in vals[code]]
            w = max(devs, key=abs)
            worst = max(worst, abs(w))
            half = 50 * STEP * i7 / TARGET
            rows.append(f"| {corner} | {i7:.3f} | {100 * (i7 / TARGET - 1):+.2f} | {code} | "
                        + " ".join(f"{i:.3f}" for i in vals[code]) + f" | {w:+.2f} | {half:.2f} |")
    except (OSError, ValueError) as exc:
        print(f"trim_accuracy: {exc}")
        return 1
    signoff, ngspice = tool_versions()
    with open(a.out, "w") as f:
        f.write("<!-- written by sweeps/trim_accuracy.py from the runs of make trim-accuracy -->\n\n")
        f.write(f"Runs of commit {a.commit}, started {a.started} (`make trim-accuracy`: sweeps/trim_accuracy.sh, "
                f"the trim walk of benches/trim_walk.sp at each corner of sweeps/trim_accuracy.toml, 27 C, 3.3 V, "
                f"no mismatch draw; every block extracted from its layout; {signoff}, {ngspice}).\n\n")
        f.write("Code chosen from OUT1 at code 7 as a tester would: code = 7 + round((10 uA / I(7) - 1) / s), "
                "s = 1/33, clamped to 0..15. Corner names: process, then the resistor and capacitor corner.\n\n")
        f.write("| corner | OUT1 at code 7, uA | untrimmed, % from 10 uA | code | OUT1..OUT4 at that code, uA "
                "| trimmed, worst output, % from 10 uA | half a step, % of 10 uA |\n|---|---|---|---|---|---|---|\n")
        f.write("\n".join(rows) + "\n\n")
        f.write(f"Worst trimmed output over the {len(rows)} corners: {worst:.2f} % from 10 uA. A step is s x I(7), "
                f"so the code leaves up to half of it, s x I(7) / 2, which grows with the untrimmed current (last "
                f"column), plus the steps' own spread about s.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

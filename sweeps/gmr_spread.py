#!/usr/bin/env python3
"""gm*R at tt, 3.3 V, 27 C over mismatch seeds, from the gm*R command bench's own logs.

Each run of benches/gmr.py prints "ref_code7: code 7, OUT1 .. uA, MN1 .. uA, gm .. uS, R .. kohm, gm*R X" for tt,
3.3 V, 27 C with
the run's seed. This reads that line from every sampled run folder under DIR (the seed from the run's
header) and from the run without mismatch (folder tt_temp_27_vdd_3.3), and prints each seed's gm*R, its
deviation from the unmatched value, and their mean, sigma, least and greatest. A folder without the line
is reported and makes the exit status 1."""
import glob
import os
import re
import statistics
import sys

REF = re.compile(r"^ref_code7: code 7, OUT1 (\S+) uA, MN1 (\S+) uA, gm (\S+) uS, R (\S+) kohm, gm\*R (\S+)", re.M)


def read(folder):
    try:
        with open(os.path.join(folder, "command.log")) as f:
            m = REF.search(f.read())
        with open(os.path.join(folder, "header.spice")) as f:
            head = f.read()
    except OSError:
        return None, None, None
    seed = re.search(r"seed=(\d+)", head)
    mism = "_mismatch" in head
    return (float(m.group(5)) if m else None), (int(seed.group(1)) if seed and mism else None), m


def main(root):
    status = 0
    nominal = None
    seeds = {}
    for folder in sorted(glob.glob(os.path.join(root, "*"))):
        if not os.path.isdir(folder):
            continue
        gmr, seed, m = read(folder)
        if gmr is None:
            print(f"{folder}: no gm*R line")
            status = 1
            continue
        if seed is None:
            if os.path.basename(folder) == "tt_temp_27_vdd_3.3":
                nominal = gmr
        else:
            seeds.setdefault(seed, gmr)
    if nominal is None or len(seeds) < 2:
        print("gmr_spread: no unmatched run at tt/3.3/27 or fewer than two seeds")
        return 1
    print(f"gm*R at tt, 3.3 V, 27 C without mismatch: {nominal:.4f}")
    print("| seed | gm*R | from unmatched, % |")
    print("|---|---|---|")
    for s in sorted(seeds):
        print(f"| {s} | {seeds[s]:.4f} | {100 * (seeds[s] / nominal - 1):+.2f} |")
    v = list(seeds.values())
    mean, sd = statistics.mean(v), statistics.stdev(v)
    print(f"{len(v)} seeds: mean {mean:.4f} ({100 * (mean / nominal - 1):+.2f}%), sigma {sd:.4f} "
          f"({100 * sd / nominal:.2f}% of unmatched), least {min(v):.4f} ({100 * (min(v) / nominal - 1):+.2f}%), "
          f"greatest {max(v):.4f} ({100 * (max(v) / nominal - 1):+.2f}%)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

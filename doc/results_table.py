#!/usr/bin/env python3
"""Writes the results tables of README.md from a whole `signoff run` of each configuration: pudgem's and pudgem_lv's.

For pudgem, it reads the rows (signoff/pudgem.limits.toml, the project's rows in signoff/pudgem.toml, the core's own row
in signoff/pudgem_core.toml, the cascode bias's in signoff/pudgem_casbias.toml and the output bank's in
signoff/pudgem_outbank.toml) and the runs' figures
(build/signoff/NAME/spec/values.csv of each, which signoff leaves for datasheets), and replaces the part of
README.md between the markers `<!-- results:begin -->` and `<!-- results:end -->` with one line a row: the
worst figure at each corner (over mismatch seeds and supply/temperature points), judged against the row's
limit, and the netlists it ran on. For pudgem_lv (signoff/pudgem_lv.limits.toml and signoff/pudgem_lv.toml,
build/signoff/pudgem_lv/spec/values.csv, and its three drawn blocks' own rows) it does the same between `<!-- results-lv:begin -->` and
`<!-- results-lv:end -->`. Usage: python3 doc/results_table.py "RUN DESCRIPTION" (the description
names the runs). The file it writes into is generated in that part only.
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow_cold", "fast_hot"]


# configuration, the runs' values, what each row of it simulates
CONFIGS_LV = [
    (["signoff/pudgem_lv.limits.toml", "signoff/pudgem_lv.toml"], "build/signoff/pudgem_lv/spec/values.csv",
     "core, casbias, outbank extracted"),
    (["signoff/pudgem_lv_core.toml"], "build/signoff/pudgem_lv_core/spec/values.csv", "core extracted, alone"),
    (["signoff/pudgem_lv_casbias.toml"], "build/signoff/pudgem_lv_casbias/spec/values.csv",
     "casbias extracted, alone"),
    (["signoff/pudgem_lv_outbank.toml"], "build/signoff/pudgem_lv_outbank/spec/values.csv",
     "outbank extracted, alone"),
]
CONFIGS = [
    (["signoff/pudgem.limits.toml", "signoff/pudgem.toml"], "build/signoff/pudgem/spec/values.csv",
     "core, casbias, outbank extracted"),
    (["signoff/pudgem_core.toml"], "build/signoff/pudgem_core/spec/values.csv", "core extracted, alone"),
    (["signoff/pudgem_casbias.toml"], "build/signoff/pudgem_casbias/spec/values.csv", "casbias extracted, alone"),
    (["signoff/pudgem_outbank.toml"], "build/signoff/pudgem_outbank/spec/values.csv", "outbank extracted, alone"),
]


def rows(configs):
    out = []
    for paths, values, netlist in configs:
        with open(os.path.join(ROOT, values)) as f:
            vals = list(csv.DictReader(f))
        for path in paths:
            with open(os.path.join(ROOT, path), "rb") as f:
                out.extend((row, vals, netlist) for row in tomllib.load(f).get("spec", []))
    return out


def worst(row, values):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:  # two-sided: farthest from the middle of the window
        mid = (lo + hi) / 2
        return max(values, key=lambda v: abs(v - mid))
    return max(values) if hi is not None else min(values)


def ok(row, v):
    return (row.get("min") is None or v >= row["min"]) and (row.get("max") is None or v <= row["max"])


def limit(row):
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if lo is not None and hi is not None:
        text = f"{lo:g} to {hi:g}" if lo != hi else f"= {lo:g}"
    else:
        text = f"<= {hi:g}" if hi is not None else f">= {lo:g}"
    return f"{text} {unit}".strip()


def table(desc, configs):
    lines = [f"Figures of {desc}; each cell is the worst at that corner over its mismatch seeds or its supply "
             "and temperature points (`*`: outside the limit).", "",
             "| row | limit | " + " | ".join(CORNERS) + " | netlists | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row, vals, netlist in rows(configs):
        name = row["name"]
        mine = [v for v in vals if v["row"] == name and v["value"] not in ("", None)]
        cells, missed, seen = [], False, False
        for c in CORNERS:
            vs = [float(v["value"]) for v in mine if v["where"].split()[0].rstrip(",") == c]
            if not vs:
                cells.append("-")
                continue
            seen = True
            w = worst(row, vs)
            missed |= not ok(row, w)
            cells.append(f"{w:.4g}{'' if ok(row, w) else ' *'}")
        if not seen:
            status = "not measured (pending)"
        else:
            status = ("missed" if missed else "met") + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", name)
        lines.append(f"| {name}: {about} | {limit(row)} | " + " | ".join(cells) + f" | {netlist} | {status} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print(__doc__)
        return 2
    readme = os.path.join(ROOT, "README.md")
    with open(readme) as f:
        text = f.read()
    for marker, configs in (("results", CONFIGS), ("results-lv", CONFIGS_LV)):
        begin, end = f"<!-- {marker}:begin -->", f"<!-- {marker}:end -->"
        if begin not in text or end not in text:
            print(f"README.md has no {marker} markers")
            return 1
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = head + begin + "\n" + table(sys.argv[1], configs) + "\n" + end + tail
    with open(readme, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

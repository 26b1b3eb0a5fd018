#!/usr/bin/env python3
"""Collects the verdict lines ("row NAME, met|missed|... : ...") that `signoff sim` printed into the logs
given on the command line, and writes them as a Markdown table: bench, corner, figure, limit, verdict.
A log with no verdict line is listed as such (the run gave no figure), never left out."""
import os
import re
import sys

ROW = re.compile(r"^row (\w+), (.+?)(?: on the schematic)?: (.*)$")
FIG = re.compile(r"^(\S+) (\S+) \(([^)]*)\) at (\S+)(.*)$")


def main(paths):
    print("| bench | corner | figure | limit | verdict | log |")
    print("|---|---|---|---|---|---|")
    status = 0
    for path in paths:
        name = os.path.basename(path)[:-4] if path.endswith(".log") else os.path.basename(path)
        bench, _, corner = name.partition(".")
        rows = []
        with open(path) as f:
            for line in f:
                m = ROW.match(line.strip())
                if m:
                    rows.append(m.groups())
        if not rows:
            print(f"| {bench} | {corner} | no figure | - | not measured | {path} |")
            status = 1
            continue
        for row, verdict, rest in rows:
            f = FIG.match(rest)
            if f:
                value, unit, limit, where, more = f.groups()
                figure = f"{value} {unit}{' at ' + where + more if where != corner or more else ''}"
            else:
                figure, limit = rest, "-"
            print(f"| {row} | {corner} | {figure} | {limit} | {verdict} | {path} |")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Gathers `make trim-sweep` (sweeps/trim_sweep.sh) into doc/records/trim.csv: at each corner, every trim
code's OUT1..OUT4 on transistors, the model's OUT1, the model's error and I(code)/I(7), from each run's
trim_walk.csv (written by sweeps/trim_sweep.py in OUT/trim_sweep.CORNER/spec/trim_sweep/CORNER/).

The header lines name the target and scripts, the commit, the date, the signoff and ngspice versions (from
OUT/run.txt), which blocks ran extracted from their layouts and which as schematics (each run's
cells.spice; the runs must agree), and each corner's summary: the model's worst error over the four
outputs, the range I(0)/I(7) - 1 and I(15)/I(7) - 1, the worst drift of a held code. A corner whose run
gave no table is written as such. Exit status 1 when a corner is missing or the model lies more than
LIMIT_PCT from the transistors at any code of any corner: the record is written either way.
Usage: python3 sweeps/trim_sweep_table.py OUT --corners tt slow_cold fast_hot --out doc/records/trim.csv
"""
import argparse
import csv
import os
import re
import sys

LIMIT_PCT = 0.5
CODES = list(range(16))


class TableError(Exception):
    pass


def run_folder(out, corner):
    return os.path.join(out, f"trim_sweep.{corner}", "spec", "trim_sweep", corner)


def netlists(folder):
    """(extracted, schematic): the leaf cells of a run, as its cells.spice names them."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as f:
            text = f.read()
    except OSError:
        raise TableError(f"{path}: no such file") from None
    drawn = re.findall(r"^\* (pudgem_\w+), extracted by", text, re.M)
    schem = [c for c in re.findall(r"^\* (pudgem_\w+)\s*$", text, re.M) if c not in drawn]
    if not drawn and not schem:
        raise TableError(f"{path}: names no cell")
    return tuple(sorted(drawn)), tuple(sorted(schem))


def corner_table(folder):
    """[(code, out1..out4, model, err, ratio, drift)] and the worst model error of the four outputs."""
    path = os.path.join(folder, "trim_walk.csv")
    try:
        with open(path) as f:
            rows = list(csv.DictReader(f))
    except OSError:
        raise TableError(f"{path}: no such file (the run gave no table)") from None
    try:
        table = [(int(r["code"]), [float(r[f"out{k}_ua"]) for k in range(1, 5)], float(r["out1_model_ua"]),
                  float(r["model_err_pct"]), float(r["ratio_to_code7"]), float(r["drift_pct"])) for r in rows]
    except (KeyError, ValueError) as exc:
        raise TableError(f"{path}: unreadable ({exc})") from None
    if [t[0] for t in table] != CODES:
        raise TableError(f"{path}: codes {[t[0] for t in table]}, not 0..15")
    try:
        with open(os.path.join(folder, "command.log")) as f:
            worst = re.findall(r"^trim_model_err_pct = (\S+)\s*$", f.read(), re.M)
        worst = float(worst[-1])
    except (OSError, IndexError, ValueError):
        raise TableError(f"{folder}: command.log gives no trim_model_err_pct") from None
    return table, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out", help="the runs' folder (build/trim-sweep)")
    ap.add_argument("--corners", nargs="+", required=True)
    ap.add_argument("--out", dest="csv", required=True, help="the record to write")
    a = ap.parse_args(argv)
    try:
        run, tools = read_run(a.out)
    except OSError as exc:
        print(f"trim table: {a.out}/run.txt unreadable ({exc})")
        return 1
    tables, summary, kinds, failed = {}, [], set(), []
    for c in a.corners:
        folder = run_folder(a.out, c)
        try:
            table, worst = corner_table(folder)
            kinds.add(netlists(folder))
        except TableError as exc:
            failed.append(c)
            summary.append(f"# {c}: no table: {exc}")
            continue
        tables[c] = table
        i = {t[0]: t[1][0] for t in table}
        summary.append(f"# {c}: model's worst error {worst:.3f} % over the 16 codes and four outputs; range "
                       f"I(0)/I(7) - 1 = {100 * (i[0] / i[7] - 1):+.2f} %, I(15)/I(7) - 1 = "
                       f"{100 * (i[15] / i[7] - 1):+.2f} %; worst drift of a held code {max(t[5] for t in table):.4f} %"
                       + (f"; OVER the {LIMIT_PCT} % limit" if worst > LIMIT_PCT else ""))
    if len(kinds) > 1:
        print(f"trim table: the runs mix netlists: {sorted(kinds)}")
        return 1
    drawn, schem = kinds.pop() if kinds else ((), ())
    nets = ("every block extracted from its layout (" + ", ".join(drawn) + ")" if not schem else
            f"extracted from their layouts: {', '.join(drawn) or 'none'}; as schematics: {', '.join(schem)}")
    over = [c for c in tables if any(abs(t[3]) > LIMIT_PCT for t in tables[c])] + \
        [s.split(":")[0][2:] for s in summary if "OVER" in s]
    head = [f"# written by sweeps/trim_sweep_table.py from `{run.get('command', 'make trim-sweep')}` (bench "
            f"sweeps/trim_sweep.py of sweeps/trim_sweep.toml); commit {run.get('commit', 'not recorded')}, "
            f"{run.get('date', 'date not recorded')}",
            f"# tools: {', '.join(tools) or 'not recorded'}",
            f"# netlists: {nets}",
            "# transistors: one transient of the whole generator a corner, powered up at code 7, then codes 0..15 "
            "held 5 us each (pins switched by logic drivers); each code's mean over the last 1 us of its hold. "
            "model: model/pudgem_model.py (5)-(7) on its block simulations at the same corner. model_err_pct: "
            "model OUT1 / transistors OUT1 - 1; ratio_to_code7: transistors' OUT1 at the code over OUT1 at code 7",
            ] + summary
    with open(a.csv, "w") as f:
        f.write("\n".join(head) + "\n")
        f.write("corner,code,out1_ua,out2_ua,out3_ua,out4_ua,out1_model_ua,model_err_pct,ratio_to_code7\n")
        for c in a.corners:
            for code, outs, model, err, ratio, _ in tables.get(c, []):
                f.write(f"{c},{code}," + ",".join(f"{o:.4f}" for o in outs) + f",{model:.4f},{err:+.3f},{ratio:.5f}\n")
    print("\n".join(head[2:]))
    print(f"trim table: {sum(len(t) for t in tables.values())} rows in {a.csv}")
    if failed:
        print(f"trim table: no table at {', '.join(failed)}")
    if over:
        print(f"trim table: the model lies over {LIMIT_PCT} % from the transistors at {', '.join(sorted(set(over)))}")
    return 1 if failed or over else 0


def read_run(out):
    """({commit, date, command}, [tool versions]) from OUT/run.txt, one 'key value' or version line a line."""
    run, tools = {}, []
    with open(os.path.join(out, "run.txt")) as f:
        for line in f:
            key, _, value = line.strip().partition(" ")
            if key in ("commit", "date", "command"):
                run[key] = value
            elif key == "ngspice":
                tools.append(value)
            elif line.strip():
                tools.append(line.strip())
    return run, tools


if __name__ == "__main__":
    sys.exit(main())

#!/bin/sh
# `make curves`: the datasheet's transistor-level curves (sweeps/curves.toml), then their plots in doc/ by
# doc/plot_curves.py. One bench at one corner a run, the core extracted from its layout (make layout first):
#   startup_step  tt, slow_cold, fast_hot, --samples 0 (no mismatch draw): stim.dat   -> curve_startup.png
#   gmr           tt process, 13 temperatures at each of 3.0, 3.3, 3.6 V (--at)        -> curve_gmr_temp.png
#   psr_ac, psr   tt, slow_cold, fast_hot: AC curve and the row's 1 MHz transient       -> curve_psr.png
#   compliance    tt, slow_cold, fast_hot: DC sweep of OUT1's pin                      -> curve_compliance.png
#   noise_spectrum tt, slow_cold, fast_hot: .noise from 10 Hz to 10 MHz                 -> curve_noise.png
#   powerdown     tt, slow_cold, fast_hot: supply current and output leakage, EN low    -> summary.txt
# Two runs at a time, one core each. Runs in build/curves/NAME (NAME = BENCH.CORNER, or gmr.vddV), their
# logs and run times in build/curves/logs/, what ran in build/curves/run.txt, the plots' key numbers in
# build/curves/summary.txt. A run that exits non-zero is listed and fails the target once the plots are
# tried; the plot script fails on any run file it can't read.
# NOISE_MODEL="FILE ..." (each: frequency in Hz, noise in pA/rtHz, one header line) draws the model's
# spectra beside the transistors' in curve_noise.png (the Makefile names those of make model-records).
set -e
OUT=build/curves
TEMPS="-40,-25,-10,5,20,27,35,50,65,80,95,110,125"
signoff validate sweeps/curves.toml
rm -rf "$OUT" && mkdir -p "$OUT/logs"
sh sweeps/run_stamp.sh "make curves (sh sweeps/curves.sh)" > "$OUT/run.txt"
cat "$OUT/run.txt"
# one line a run: NAME BENCH CORNER [more signoff sim arguments]
{
  for c in tt slow_cold fast_hot; do echo "startup_step.$c startup_step $c --samples 0"; done
  for v in 3.0 3.3 3.6; do echo "gmr.vdd$v gmr tt --at temp=$TEMPS --at vdd=$v"; done
  for b in psr_ac psr compliance noise_spectrum powerdown; do
    for c in tt slow_cold fast_hot; do echo "$b.$c $b $c"; done
  done
} | sh sweeps/run_jobs.sh sweeps/curves.toml "$OUT"
sort "$OUT/logs/times"
rc=0
for f in $NOISE_MODEL; do set -- "$@" --noise-model "$f"; done
python3 doc/plot_curves.py --runs "$OUT" --out doc "$@" \
  > "$OUT/summary.txt" 2>&1 || rc=$?
pd_missing=0
for c in tt slow_cold fast_hot; do  # power-down figures, which no plot shows
  v=$(grep -h "^idd_pd_na\|^iout_leak_na" "$OUT/powerdown.$c/spec/powerdown/$c/run.log" 2>/dev/null | tr '\n' ' ')
  [ -n "$v" ] || { v="no figure"; pd_missing=1; }
  echo "powerdown $c: $v" >> "$OUT/summary.txt"
done
cat "$OUT/summary.txt"
[ $rc -eq 0 ] || { echo "curves: the plot script exited $rc; no plot was written"; exit 1; }
[ $pd_missing -eq 0 ] || { echo "curves: a power-down run gave no figure"; exit 1; }
if [ -s "$OUT/logs/failed" ]; then echo "curves: some runs exited non-zero:"; cat "$OUT/logs/failed"; exit 1; fi

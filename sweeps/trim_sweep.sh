#!/bin/sh
# `make trim-sweep`: all 16 trim codes on transistors beside the model's prediction at each, at tt, slow_cold
# and fast_hot (sweeps/trim_sweep.toml, bench trim_sweep: sweeps/trim_sweep.py), on the cells as
# signoff/pudgem.toml has them, each leaf cell extracted from its layout (make layout first). One run a
# corner, two at a time, one core each (sweeps/run_jobs.sh); runs, logs and times in build/trim-sweep/.
# sweeps/trim_sweep_table.py gathers them into doc/records/trim.csv and holds the model to 0.5 % at every code.
# SCHEMATIC=1 runs every cell as its schematic (signoff sim --schematic) while a layout is being redrawn;
# the record's header then says so.
set -e
OUT=build/trim-sweep
CORNERS="tt slow_cold fast_hot"
signoff validate sweeps/trim_sweep.toml
rm -rf "$OUT" && mkdir -p "$OUT/logs"
sh sweeps/run_stamp.sh "make trim-sweep (sh sweeps/trim_sweep.sh)${SCHEMATIC:+ with SCHEMATIC=1 (signoff sim --schematic)}" \
  > "$OUT/run.txt"
for c in $CORNERS; do echo "trim_sweep.$c trim_sweep $c${SCHEMATIC:+ --schematic}"; done |
  sh sweeps/run_jobs.sh sweeps/trim_sweep.toml "$OUT"
sort "$OUT/logs/times"
[ ! -s "$OUT/logs/failed" ] || { echo "trim-sweep: some runs exited non-zero (recorded as such)"; cat "$OUT/logs/failed"; }
mkdir -p doc/records
python3 sweeps/trim_sweep_table.py "$OUT" --corners $CORNERS --out doc/records/trim.csv

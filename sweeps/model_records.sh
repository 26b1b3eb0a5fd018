#!/bin/sh
# `make model-records`: the model's records too long for CI (sweeps/model_records.toml), then their plots
# (doc/plot_model.py): doc/curve_temp.png, the model's OUT1 over temperature beside the transistors' of
# `make temp-sweep` (run it first: build/temp-sweep/iout_temp.csv), and doc/curve_mismatch.png. The noise
# spectra go to build/model-records/model_noise_CORNER.csv, which `make curves` draws beside the transistors'.
#   model_point     tt process, -40..125 C in 5 C steps at 3.0, 3.3 and 3.6 V (--at)
#   model_noise     tt, slow_cold, fast_hot
#   model_mismatch  tt, slow_cold, fast_hot: 10,000 draws a corner
# Two runs at a time, one core each. Runs in build/model-records/NAME, logs and times in its logs/.
set -e
OUT=build/model-records
TEMPS=$(seq -s, -40 5 125)
signoff validate sweeps/model_records.toml
[ -s build/temp-sweep/iout_temp.csv ] || { echo "model-records: run make temp-sweep first"; exit 1; }
rm -rf "$OUT" && mkdir -p "$OUT/logs"
{
  echo "commit $(git rev-parse --short HEAD)$([ -z "$(git status --porcelain -- . ':!doc/curve_*.png' ':!doc/records')" ] || echo ' with uncommitted changes')"
  echo "date $(date -u +%Y-%m-%dT%H:%MZ)"
  echo "$(signoff --version)"
  echo "command make model-records (sh sweeps/model_records.sh)"
} > "$OUT/run.txt"
{
  for v in 3.0 3.3 3.6; do echo "model_point.vdd$v model_point tt --at temp=$TEMPS --at vdd=$v"; done
  for b in model_noise model_mismatch; do for c in tt slow_cold fast_hot; do echo "$b.$c $b $c"; done; done
} | sh sweeps/run_jobs.sh sweeps/model_records.toml "$OUT"
sort "$OUT/logs/times"
[ ! -s "$OUT/logs/failed" ] || { echo "model-records: some runs exited non-zero"; cat "$OUT/logs/failed"; exit 1; }
for c in tt slow_cold fast_hot; do
  cp "$OUT/model_noise.$c/spec/model_noise/$c/model_noise.csv" "$OUT/model_noise_$c.csv"
done
rc=0
mkdir -p doc/records
python3 doc/plot_model.py --runs "$OUT" --transistors build/temp-sweep/iout_temp.csv --out doc \
  --table doc/records/temp_sweep.csv \
  > "$OUT/summary.txt" 2>&1 || rc=$?
cat "$OUT/summary.txt"
[ $rc -eq 0 ] || { echo "model-records: the plot script exited $rc; no plot was written"; exit 1; }

#!/bin/sh
# `make temp-sweep`: OUT1..OUT4's settled current on transistors over temperature, -40 to 125 C in 5 C steps,
# at 3.0, 3.3 and 3.6 V, tt process, no mismatch draw, the core extracted from its layout: the iout row's
# deck (bench iout_temp of sweeps/curves.toml, which has no row) through --at, one run a supply, two at a
# time, one core each. sweeps/iout_temp.py gathers the runs into build/temp-sweep/iout_temp.csv.
set -e
OUT=build/temp-sweep
TEMPS=$(seq -s, -40 5 125)
signoff validate sweeps/curves.toml
rm -rf "$OUT" && mkdir -p "$OUT/logs"
# the sources' commit; the plots and record tables that the record targets rewrite are not counted as changes
COMMIT="$(git rev-parse --short HEAD)$([ -z "$(git status --porcelain -- . ':!doc/curve_*.png' ':!doc/records')" ] || echo ' with uncommitted changes')"
printf '%s\n' 3.0 3.3 3.6 |
  xargs -P 2 -L 1 sh -c 't0=$(date +%s); rc=0
    signoff sim -j 1 sweeps/curves.toml iout_temp --corner tt --at temp='"$TEMPS"' --at vdd="$0" \
      --out '"$OUT"'/iout_temp.vdd"$0" > '"$OUT"'/logs/iout_temp.vdd"$0".log 2>&1 || rc=$?
    echo "iout_temp.vdd$0 $(( $(date +%s) - t0 )) s, exit $rc" >> '"$OUT"'/logs/times
    [ $rc -eq 0 ] || echo "iout_temp.vdd$0: signoff sim exited $rc" | tee -a '"$OUT"'/logs/failed'
sort "$OUT/logs/times"
[ ! -s "$OUT/logs/failed" ] || { echo "temp-sweep: some runs exited non-zero"; exit 1; }
python3 sweeps/iout_temp.py --commit "$COMMIT" \
  --command "make temp-sweep, $(date -u +%Y-%m-%d): for V in 3.0 3.3 3.6: signoff sim -j 1 sweeps/curves.toml iout_temp --corner tt --at temp=$TEMPS --at vdd=\$V --out $OUT/iout_temp.vdd\$V" \
  --out "$OUT/iout_temp.csv" "$OUT"/iout_temp.vdd3.0 "$OUT"/iout_temp.vdd3.3 "$OUT"/iout_temp.vdd3.6
echo "temp-sweep: $(($(wc -l < "$OUT/iout_temp.csv") - 2)) points in $OUT/iout_temp.csv"

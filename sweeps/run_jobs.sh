#!/bin/sh
# Runs `signoff sim` jobs two at a time, one core each, for the record targets (sweeps/curves.sh,
# sweeps/model_records.sh). Usage: sh sweeps/run_jobs.sh CONFIG OUT < JOBS, one job a line:
#   NAME BENCH CORNER [more signoff sim arguments]
# Each job runs in OUT/NAME with its log in OUT/logs/NAME.log; OUT/logs/times gets its run time and exit
# status, OUT/logs/failed a line for each job that exited non-zero.
CONFIG=$1
OUT=$2
xargs -P 2 -L 1 sh -c 'n=$0 b=$1 c=$2; shift 2; t0=$(date +%s)
    rc=0; signoff sim -j 1 '"$CONFIG"' "$b" --corner "$c" "$@" --out '"$OUT"'/"$n" \
      > '"$OUT"'/logs/"$n.log" 2>&1 || rc=$?
    echo "$n $(( $(date +%s) - t0 )) s, exit $rc" >> '"$OUT"'/logs/times
    [ $rc -eq 0 ] || echo "$n: signoff sim exited $rc" | tee -a '"$OUT"'/logs/failed'

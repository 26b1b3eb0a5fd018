#!/bin/sh
# `make startup-seeds`: the specification's start-up rows (supply step, 10 us and 100 us ramps, enable,
# forced rails, DC sweep of the start-up node) with 300 fixed mismatch seeds (1 to 300) at each of the
# three locked corners, through signoff/pudgem.toml (the core extracted from its layout). Outside CI: it
# takes hours. JOBS runs at a time (default 4), one core each.
# Logs: build/startup-seeds/logs/; table and histogram (sweeps/startup_hist.py): doc/records/startup_seeds.md
# and doc/startup_seeds.png.
set -e
OUT=build/startup-seeds
JOBS=${JOBS:-4}
SAMPLES=${SAMPLES:-300}
BENCHES="startup_enable startup_dc startup_ramp100 startup_step startup_forced startup_ramp10"
CORNERS="slow_cold tt fast_hot"
signoff validate signoff/pudgem.toml
rm -rf "$OUT" && mkdir -p "$OUT/logs" && date -u +%Y-%m-%dT%H:%MZ > "$OUT/logs/started"
git rev-parse --short HEAD > "$OUT/logs/commit" 2>/dev/null || echo "not a git checkout" > "$OUT/logs/commit"
for b in $BENCHES; do for c in $CORNERS; do echo "$b $c"; done; done |
  xargs -P "$JOBS" -L 1 sh -c 'signoff sim -j 1 signoff/pudgem.toml "$0" --corner "$1" --samples '"$SAMPLES"' \
      --out '"$OUT"'/"$0.$1" > '"$OUT"'/logs/"$0.$1.log" 2>&1 || echo "$0 at $1: signoff sim exited $?"'
date -u +%Y-%m-%dT%H:%MZ > "$OUT/logs/ended"
mkdir -p doc/records
python3 sweeps/startup_hist.py "$OUT" $BENCHES --samples "$SAMPLES" --table doc/records/startup_seeds.md \
  --png doc/startup_seeds.png

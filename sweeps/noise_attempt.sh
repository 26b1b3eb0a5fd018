#!/bin/sh
# Runs the record of one noise attempt (doc/attempts/noise.md) on the leaf cells in DIR:
#   noise, headroom, linereg and psr at tt, slow_cold and fast_hot; iq at tt; startup_step and
#   startup_forced at slow_cold with the rows' 10 fixed seeds. Two runs at a time, one core each.
# Usage: sh sweeps/noise_attempt.sh DIR OUT     (prints one line a run: bench, corner, figures)
set -e
DIR=$1; OUT=${2:-build/noise/record}
[ -f "$DIR/pudgem_core.spice" ] || { echo "noise_attempt: no leaf cells in '$DIR'"; exit 2; }
mkdir -p "$OUT"
{
  for c in tt slow_cold fast_hot; do
    for b in noise headroom linereg psr; do echo "$b $c"; done
  done
  echo "iq tt"
  echo "startup_step slow_cold"
  echo "startup_forced slow_cold"
} | xargs -P 2 -L 1 sh -c 'signoff sim -j 1 -D cells='"$DIR"' sweeps/noise_attempt.toml "$0" --corner "$1" \
      --out '"$OUT"'/"$0.$1" > '"$OUT"'/"$0.$1.log" 2>&1; echo "$0 $1 exit $?"'
for f in "$OUT"/*.log; do
  grep -E "^[a-z_]+ (tt|slow_cold|fast_hot)( mismatch)?:|^row " "$f" || echo "$(basename "$f" .log): no figure (see $f)"
done

#!/bin/sh
# Runs the record of one noise attempt (doc/attempts/noise.md) on the leaf cells in DIR. SET is one of
#   record  noise, headroom, linereg and psr at tt, slow_cold and fast_hot; iq at tt; startup_step and
#           startup_forced at slow_cold (the set of attempts 1-3)
#   screen  noise at the three corners; the seven start-up rows at slow_cold (the slowest corner)
#   full    every row of the attempt config at every corner of its row: noise, headroom, linereg, psr,
#           loop_gain and the seven start-up rows and startup_dc at tt, slow_cold and fast_hot; iq at tt;
#           pulldown and gmr at their own points
# Start-up rows run their 10 fixed seeds. Three runs at a time (P, default 3), one ngspice thread each.
# Where the noise bench's operating point falls on the zero-current state (it prints no figure), the
# figure is taken by sweeps/noise_op.py from the same deck started next to the running state.
# Usage: sh sweeps/noise_attempt.sh DIR OUT [SET]     (prints one line a row: bench, corner, figures)
set -e
DIR=$1; OUT=${2:-build/noise/record}; SET=${3:-record}; P=${P:-3}
[ -f "$DIR/pudgem_core.spice" ] || { echo "noise_attempt: no leaf cells in '$DIR'"; exit 2; }
mkdir -p "$OUT"
jobs() {
  case $SET in
  record)
    for c in tt slow_cold fast_hot; do
      for b in noise headroom linereg psr; do echo "$b $c"; done
    done
    echo "iq tt"; echo "startup_step slow_cold"; echo "startup_forced slow_cold" ;;
  screen)
    for b in startup_upset startup_enable startup_ramp100; do echo "$b slow_cold"; done
    for c in tt slow_cold fast_hot; do echo "noise $c"; done
    for b in startup_step startup_ramp10 startup_forced startup_forced_vpc; do echo "$b slow_cold"; done ;;
  full)
    for c in slow_cold tt fast_hot; do
      for b in startup_upset startup_enable startup_ramp100; do echo "$b $c"; done
    done
    for c in slow_cold tt fast_hot; do
      for b in startup_step startup_ramp10 startup_forced startup_forced_vpc startup_dc; do echo "$b $c"; done
    done
    for c in tt slow_cold fast_hot; do
      for b in noise headroom linereg psr loop_gain; do echo "$b $c"; done
    done
    echo "iq tt"; echo "pulldown -"; echo "gmr -" ;;
  *) echo "noise_attempt: unknown set '$SET'"; exit 2 ;;
  esac
}
# a corner of '-' runs the row at its own points (pulldown, gmr)
jobs | xargs -P "$P" -L 1 sh -c 'if [ "$1" = - ]; then c=""; else c="--corner $1"; fi
    signoff sim -j 1 -D cells='"$DIR"' sweeps/noise_attempt.toml "$0" $c \
      --out '"$OUT"'/"$0.$1" > '"$OUT"'/"$0.$1.log" 2>&1; echo "$0 $1 exit $?"'
for f in "$OUT"/*.log; do
  grep -E "^row " "$f" || echo "$(basename "$f" .log): no figure (see $f)"
done
for c in tt slow_cold fast_hot; do
  if [ -f "$OUT/noise.$c.log" ] && ! grep -q "^row noise, m" "$OUT/noise.$c.log"; then
    python3 sweeps/noise_op.py "$OUT/noise.$c" "$c" | sed 's/^/noise (op started at the settled rails) /'
  fi
done

#!/bin/sh
# `make mismatch-corners`: the mismatch bench with the row's 30 fixed seeds at slow_cold and fast_hot (tt
# beside them, as the locked row runs it), and the gm*R bench over 10 fixed seeds at the tt corner
# (sweeps/mismatch_corners.toml). Two runs at a time, one core each. Logs and tables in build/mismatch-corners/.
set -e
OUT=build/mismatch-corners
signoff validate sweeps/mismatch_corners.toml
rm -rf "$OUT" && mkdir -p "$OUT/logs" && date -u +%Y-%m-%dT%H:%MZ > "$OUT/logs/started"
printf '%s\n' "signoff/pudgem.toml mismatch tt 30" "signoff/pudgem.toml mismatch slow_cold 30" \
  "signoff/pudgem.toml mismatch fast_hot 30" "sweeps/mismatch_corners.toml gmr tt 10" |
  xargs -P 2 -L 1 sh -c 'signoff sim -j 1 "$0" "$1" --corner "$2" --samples "$3" \
      --out '"$OUT"'/"$1.$2" > '"$OUT"'/logs/"$1.$2.log" 2>&1 || echo "$1 at $2: signoff sim exited $?"'
{
  python3 sweeps/rows.py "$OUT/logs/mismatch.tt.log" "$OUT/logs/mismatch.slow_cold.log" \
    "$OUT/logs/mismatch.fast_hot.log" "$OUT/logs/gmr.tt.log" || echo "some runs gave no figure"
  echo
  grep -h "mismatch:" "$OUT"/logs/*.log || true
  echo
  python3 sweeps/gmr_spread.py "$OUT/gmr.tt/spec/gmr" || echo "gm*R spread: incomplete"
} > "$OUT/table.md"
cat "$OUT/table.md"

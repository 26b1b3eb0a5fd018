#!/bin/sh
# `make crossings`: each block's shortest bench once at every corner of sweeps/crossings.toml that the
# locked table lacks, and at slow_cold. startup_step keeps its row's 10 fixed mismatch seeds (with
# --samples 0 signoff leaves a sampled row out and judges nothing); the other rows have no seeds and run
# without a mismatch draw. Two runs at a time, one core each.
# Logs: build/crossings/BENCH.CORNER.log; table: build/crossings/table.md (signoff's own verdict lines).
# VARIANT=lv (`make crossings VARIANT=lv`): the 1.2 V variant's crossings, sweeps/lv_crossings.toml, with
# its own compliance row too, into build/crossings-lv/. Unset or "pudgem": pudgem's, as above.
set -e
case "${VARIANT:-pudgem}" in
pudgem)
  CONFIG=sweeps/crossings.toml
  OUT=build/crossings
  BENCHES="startup_step pulldown linereg psr headroom gmr"
  CORNERS="slow_cold ff_lowv_hot ss_rcbcs_cold ff_rcwcs_hot sf_typ fs_typ sf_lowv_cold fs_lowv_cold sf_lowv_hot fs_lowv_hot"
  ;;
lv)
  CONFIG=sweeps/lv_crossings.toml
  OUT=build/crossings-lv
  BENCHES="startup_step pulldown linereg psr headroom gmr compliance"
  CORNERS="slow_cold ss_lowv_hot_rcwcs ss_lowv_cold_rcbcs ff_highv_cold_rcbcs ff_highv_cold_rcwcs ff_highv_hot_rcbcs
    ff_highv_hot_rcwcs ff_lowv_hot sf_typ fs_typ sf_lowv_cold fs_lowv_cold sf_lowv_hot fs_lowv_hot"
  ;;
*)
  echo "crossings: VARIANT must be pudgem or lv, not '$VARIANT'" >&2
  exit 2
  ;;
esac
signoff validate "$CONFIG"
rm -rf "$OUT" && mkdir -p "$OUT/logs" && date -u +%Y-%m-%dT%H:%MZ > "$OUT/logs/started"
for c in $CORNERS; do for b in $BENCHES; do echo "$b $c"; done; done |
  xargs -P 2 -L 1 sh -c 'signoff sim -j 1 '"$CONFIG"' "$0" --corner "$1" \
      --out '"$OUT"'/"$0.$1" > '"$OUT"'/logs/"$0.$1.log" 2>&1 || echo "$0 at $1: signoff sim exited $?"'
python3 sweeps/rows.py $(for c in $CORNERS; do for b in $BENCHES; do echo "$OUT/logs/$b.$c.log"; done; done) \
  > "$OUT/table.md" || echo "crossings: some runs gave no figure (see $OUT/table.md)"
cat "$OUT/table.md"

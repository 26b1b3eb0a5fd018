#!/bin/sh
# `make trim-accuracy`: the trim walk (all 16 codes in one run, no mismatch draw) at 27 C and 3.3 V at each of
# the kit's process corners crossed with its resistor/capacitor corners (sweeps/trim_accuracy.toml), two runs
# at a time, one core each; sweeps/trim_accuracy.py picks each part's code as a tester would and writes
# doc/records/trim_accuracy.md.
set -e
OUT=build/trim-accuracy
CORNERS="tt tt_rbcs tt_rwcs ss_rtyp ss_rbcs ss_rwcs ff_rtyp ff_rbcs ff_rwcs sf_rtyp sf_rbcs sf_rwcs fs_rtyp fs_rbcs fs_rwcs"
signoff validate sweeps/trim_accuracy.toml
rm -rf "$OUT" && mkdir -p "$OUT/logs"
# the sources' commit; the record tables that the record targets rewrite are not counted as changes
COMMIT="$(git rev-parse --short HEAD)$([ -z "$(git status --porcelain -- . ':!doc/curve_*.png' ':!doc/records')" ] || echo ' with uncommitted changes')"
STARTED=$(date -u +%Y-%m-%dT%H:%MZ)
for c in $CORNERS; do echo "walk.$c trim_walk $c --samples 0"; done | sh sweeps/run_jobs.sh sweeps/trim_accuracy.toml "$OUT"
sort "$OUT/logs/times"
[ ! -s "$OUT/logs/failed" ] || { echo "trim-accuracy: some runs exited non-zero"; exit 1; }
python3 sweeps/trim_accuracy.py --commit "$COMMIT" --started "$STARTED" --out doc/records/trim_accuracy.md \
  $(for c in $CORNERS; do echo "$OUT/walk.$c/spec/trim_walk/$c/post.log"; done)
cat doc/records/trim_accuracy.md

# Sweeps: two slips when they were first run

Both were found while the sweeps outside CI (sweeps/, `make crossings`, `make mismatch-corners`) were first
run on 2026-12-25, on the design of commit 9d7622e.

- crossings, startup_step: `signoff sim -j 1 sweeps/crossings.toml startup_step --corner NAME --samples 0`
  printed t_settle_us at every crossing but no verdict ("row startup_step, ...") at any. Cause: the
  start-up row is sampled (10 seeds), and --samples 0 leaves sampled rows out, so nothing was judged.
  Fix: sweeps/crossings.sh runs every bench without --samples; startup_step then runs its row's 10 seeds
  (all met, doc/notes/crossings.md) and the other rows, which have no seeds, are unchanged.
- mismatch-corners, gm·R: a sampled row on gmr.dev_pct at tt (`signoff sim -j 1 sweeps/mismatch_corners.toml
  gmr --corner tt`, 10 seeds) gave 0 for every seed, and signoff judged it not measured. Cause: the bench
  compares each run with the same seed at tt, 3.3 V, 27 C, which at that point is the run itself. Fix: the
  row runs at the tt corner's four supply and temperature extremes, and the spread of gm·R itself at tt,
  3.3 V, 27 C comes from each run's "ref:" line (sweeps/gmr_spread.py; doc/notes/mismatch-corners.md).

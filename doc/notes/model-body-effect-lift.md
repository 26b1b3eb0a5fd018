# Model: MN2's body effect taken at a fixed source lift

**Seen.** With the copy read finger by finger (doc/notes/model-trim-segments.md), the first trim sweep
(sweeps/trim_sweep.py at the three corners, 2026-12-25, the core and the cascode bias extracted, the bank as
its schematic) held the model's shape at every code but not its level: +0.09 % at tt, +0.29 % at slow_cold
and -0.52 % at fast_hot, the same at all 16 codes, over the 0.5 % the record allows at fast_hot.

**Cause.** The core's law. Read against the whole generator at code 7 (MN1's and MN2's currents, VNG, VS and
VPG of the same transient), MN1's Vgs and RS matched the model to 0.01 mV and 0.001 %, but MN2's Vgs did
not: 0.58 mV high at fast_hot, 0.15 mV low at tt and 0.28 mV low at slow_cold. The devices block measured
the body effect as a slope over a fixed 0.15 V source lift, while VS is 0.143 V at tt, 0.119 V at slow_cold
and 0.192 V at fast_hot; the threshold rises as the square root of the lift, so the slope overstates the
shift above 0.15 V and understates it below. About 1 mV of MN2's Vgs moves the core current 1 %.

**Fix.** The devices block lifts the source by the law's own VS: it runs at 0.15 V, the law gives VS, and it
runs again at that VS until the two agree within 2 mV (one more pass at every corner). eta_b in (4) is now
the secant to the operating point. The same sweep then gave 0.020 / 0.040 / 0.040 %, and the model row with
every block extracted 0.020 / 0.041 / 0.039 % (`signoff sim -j 1 signoff/pudgem.toml model --corner C`,
commit afa0ddf with the model's changes, 2026-12-25).

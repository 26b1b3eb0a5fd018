# pudgem_lv output bank: code 7 sat 1.7-3.2 % high on the width ratio

**Seen.** First sizes of pudgem_lv_outbank (fixed part 31.52u/2u ng=4 under the first planned half-MP1C-density
cascode, unit finger 4.848u/2u, the 40u/2u width ratio; MNR and MO_k 80u/8u), op decks on the first planned
stand-ins, the first cut's stand-in decks (not kept: op_tt.sp, op_slow_cold.sp, op_fast_hot.sp): every output +2.23 /
+1.72 / +3.24 % above half the core current at tt / slow_cold / fast_hot, against +-1 %.

**Cause.** Three parts, read from each device's current in the same runs:
- the fixed part carries +1.10 / +1.02 / +1.18 % over its share and the 4.85u unit +3.4 / +2.9 / +3.6 %: the
  lv PMOS carries more current per um in narrower fingers (7.88u and 4.85u against the core's 10u), as the hv
  one did (doc/notes/outbank-trim-unit-width.md);
- MO_k sit 17 / 10 / 27 mV of vds above MNR's (the stand-in's VNC diode has vds = vgs, MOC has ~0.75 V and
  DIBL at L = 0.5u lowers its vgs), and the lv NMOS moves ~0.5 % per 10 mV of vds even at L = 8u: +0.73 /
  +0.48 / +1.56 %.
- Of the fixed part's excess, ~0.2 % is the first planned half-density cascode (the copy's vsd 20-30 mV over
  MP2's; the same copy under a full-density cascode, draft/v1_*.sp, reads +0.90 / +0.85 / +0.91 %). It is
  kept: it barely moves over the corners.

**Fix.** The unit finger is 4.688u (its narrow-width excess against the fixed part is ~1.5 %), and the whole
copy (fixed part 30.92u) sits 1.9 % under the width ratio, which centres the MO offset between the corners.
The offset's spread over temperature stays: with MO_k at 80u/12u (doc/notes/lv-outbank-sink-length.md) code 7
reads -0.15 / -0.64 / +0.51 % (code7_tt.sp, code7_slow_cold.sp, code7_fast_hot.sp among the first cut's stand-in decks, not kept).

**Superseded on the whole generator.** With the real core and cascode bias in place of the stand-ins (VPC 0.48 /
0.35 / 0.58 V, VNC 0.59 / 0.71 / 0.49 V at tt / slow_cold / fast_hot), `signoff sim signoff/pudgem_lv.toml iout`
(schematics, 2026-12-26) read OUT1 at 9.742 uA at tt, -2.58 % (the iout row's limit is 2 %): the real VNC puts
MO_k's vds further above MNR's than the stand-in did, so the 1.9 % taken off the copy was no longer needed.
Fix: the copy back at the width ratio (XMPO 31.52u), and the unit at 4.78u (4.848u less its ~1.4 %
narrow-width excess); OUT1 then reads 9.944 uA at tt (-0.56 %).

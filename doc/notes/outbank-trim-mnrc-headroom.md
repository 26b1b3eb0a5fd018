# Trim: MNRC out of saturation at code 0, fast_hot

**Seen.** With the headroom row taken at codes 0, 7 and 15 (design review R17) on the first cut of the trim
(the netlist of commit 4b29349 with MNRC at 20u/1u, all three cells as schematics, `signoff sim
signoff/pudgem.toml headroom --corner C --schematic`, 2026-12-25): 0.0484 V at fast_hot, MNRC at code 0,
against 50 mV; slow_cold's least was MNR at code 15, 0.0651 V.

**Cause.** The reference is a diode through its cascode, so MNRC's Vds is VNB - VNC + Vgs(MNRC), and VNC
comes from the cascode bias at code 7's level. At code 0 the reference carries 21 % less: VNB falls more
than MNRC's Vgs, and at fast_hot (lowest thresholds) the margin drops under 50 mV. At code 15 the opposite
squeezes MNR and the sinks at slow_cold. The sum of the two margins barely depends on MNRC's size; its size
only moves the balance between the two ends.

**Fix.** MNRC at 17u/1u, 0.85 of the sinks' cascode: its higher Vgs lowers NR, so MNRC gains at code 0 and MNR
loses at code 15. Trials on the same schematics: 20u 0.048 / 0.065 V (MNRC fast_hot / MNR slow_cold), 17u
0.054 / 0.057, 16u 0.056 / 0.054, 14u 0.060 / 0.047. MNR then sits about 8 mV under the sinks' Vds, a copy
error below 0.1 % at L = 12u. With every block extracted the row reads 0.074 / 0.059 / 0.054 V (CI run of
commit fa66ba5). Making VNC follow the code would widen the window further, but needs the code in the
cascode bias, on a rail no trim switch may touch (R15).

# Output bank: provisional 20u/4u sinks missed the output-to-output mismatch row

What failed: with the provisional sizes of the shared contract (MNR and every MO_k at W=20u L=4u, W/L 5),
ten mismatch seeds at tt (mos_tt_mismatch, seeds 1 to 10, settled transient values) gave an
output-to-output sigma of (I1-I2)/mean of 0.84%, against the 0.5% stretch limit and its 0.4% budget. The
same devices also gave 3.5 pA/rtHz of bank-only output current noise at 10 kHz, more than the whole
generator's 3 pA/rtHz stretch limit, mostly flicker.

Cause: the kit's HV NMOS threshold mismatch is 7 mV·um over the square root of the gate area, so an 80 um2
device has about 0.78 mV of sigma; at 0.21 V of overdrive the current sensitivity gm/I is about 8 per volt,
which puts each output near 0.6% and the difference of two near 0.85%. The cascodes add almost nothing.

Fix: MNR and the four MO_k grown at the same W/L to W=50u L=10u (500 um2). The current and overdrive are
unchanged (VNB 0.773 V at tt instead of 0.782 V). Ten seeds now give 0.33% and thirty give 0.37%; noise
at 10 kHz falls to 2.3 pA/rtHz. 40u/8u was also tried: 0.42%, inside the limit but outside the budget on
a ten-seed estimate. The cost is gate capacitance on VNB: about 9.1 pF in all (five gates of 1.42 pF plus
the 2 pF cmim) instead of about 3.2 pF, so the bank's own settling after its copy current appears grows
from 0.54 us to 1.08 us at slow_cold (stand-in rails), which the start-up budget has to carry.

Figures here come from the output bank's block bench (plain ngspice decks with stand-in rails, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.

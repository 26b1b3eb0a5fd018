# pudgem_lv output bank: trim segment cascodes in triode at slow_cold

**Seen.** Segment cascodes at the fixed part's density, steering pairs 8u/0.5u for segment 3 (scaled, bulk
VDD), on stand-ins of the core and the cascode bias: at slow_cold every segment cascode had |vds| - |vdss| = -0.05 V at code 7
(xmsc3..xmsc0; the first cut's stand-in decks (not kept), v1_slow_cold.sp; denser switches, draft/v3_slow_cold.sp, -0.08 V).

**Cause.** A segment is copy + cascode (gate VPC) + the conducting switch (gate at VSS) + VNB, in 1.08 V. The
stand-in's VPC at slow_cold is 32 mV (VPG 0.587 V less the vsg of the 1/8-MP1C diode), so a cascode at the
copy's density reaches only ~0.44 V at its drain, while the switch's source DSk sits at its vsg, 0.54-0.60 V.
Making the switch wide lowers DSk at slow_cold, but its vsg falls ~0.26 V from slow_cold to fast_hot (more
than VNB, ~0.08 V), and at fast_hot it must still clear VNB + vdss + 50 mV. The plan's budget line (unit
0.15 V + cascode 0.15 V + switch 0.5 V) took the unit at its saturation edge; R22's VPC puts it at vsg(MP2),
0.49 V at slow_cold, and 0.49 + 0.15 + 0.5 > 1.08 V.

**Fix.** The segment cascodes are dense and short: 0.30u/0.13u per 4/33 (~4 uA/um; the 0.13u halo raises
|vt|, so the reach at slow_cold rises to ~0.58 V, the highest found over L 0.13-0.5u), which puts the
segments' copy 0.13 V (slow_cold) to 0.05 V (fast_hot) under MP2's vsd, -1.5 to -0.5 % of a segment, taken up in
the unit width. Switches 6u/0.5u per unit, bulk on VDD (the least cold-to-hot drop of DSk - vdss found, ~0.265
V), the same density in every segment; series stacks of unit switches and cascodes for segments 0 and 1 lost
~30 mV (draft/v4_*.sp), so those are single narrower devices (segment 0's cascode two in series).
headroom_slow_cold.sp: segment cascodes 0.050 V at codes 0, 7, 15 (segment 0's).

**Not met.** headroom_fast_hot.sp: the conducting steer switches have 0.055 V at code 7 but 0.034-0.041 V at
code 15 (VNB is higher there). Closing it needs ~15 mV more: VPC ~50 mV higher at slow_cold from the cascode
bias, or a lower VNB at fast_hot, which the sinks' headroom forbids (doc/notes/lv-outbank-sink-length.md).

**Superseded on the whole generator.** The real cascode bias gives VPC 0.35 V at slow_cold (one strongly
inverted diode: doc/notes/lv-casbias-vpc-single-diode.md), not the stand-in's 32 mV. With the dense segment
cascodes the `headroom` row on the whole generator (`signoff sim signoff/pudgem_lv.toml headroom --samples 0`,
schematics, 2026-12-26) read -0.029 V at slow_cold (XMS0A) and 0.013 V at tt: the cascodes took 0.32-0.37 V of
margin and left the segments' units in triode. Fix: the segment cascodes at XMPOC's density (4.85u/0.5u per
4/33, half and two halves in series for segments 1 and 0), as the plan's budget line had them; the least
margin of the whole generator is then 0.066 / 0.065 / 0.061 V (the cascode bias's PMOS copy), every segment
unit and cascode above it, and the conducting switches are not stacked devices of the row (a switch's
saturation does not set the segment's current, its cascode's does).

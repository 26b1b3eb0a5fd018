# Reasons behind pudgem's netlist sizes, too long for a comment

The netlists keep each size's reason beside its device in a few words; the longer reasons stand here.

## pudgem_outbank
- The copy: a fixed part of 26/33 of the 10 uA copy and segments of 1, 2, 4 and 8 x 1/33 (the step is 1/33,
  3.03 % of the code-7 current). Code 7 (0111) steers 26 + 7 = 33/33 into MNR, the untrimmed 1:2 copy; codes
  0..15 span 26/33..41/33, -21.2 % to +24.2 %. Every part is always on (design review R15): the copy draws
  41/33 x 10 uA = 12.4 uA from VDD at any code, and no switch touches VPG or VPC.
- The segments: one unit finger carries 4/33 of the copy (segment 2); segment 3 is two units in parallel,
  segment 1 two in series, segment 0 four in series, so every segment is made of the same finger. By width
  alone the unit would be 2.909u (4/33 of 24u), but a finger that narrow carries ~3.5 % more than its share
  against the fixed part's 9.45u fingers (narrow-width effect), which put code 7 0.75 % high; 2.80u brings code
  7 back to the untrimmed 1:2 copy (the bank alone: -0.04 / +0.13 / -0.22 % at tt / slow_cold / fast_hot;
  doc/notes/outbank-trim-unit-width.md).
- The steering: each pair is a PMOS differential pair whose common source is the segment's cascode drain DSk.
  Current can only leave DSk, so a pin between the levels splits the segment between VNB and VSS and never
  opens a path from VNB to VSS (an NMOS pass pair did: both half on, it drained VNB through DSk;
  doc/notes/outbank-trim-steering.md). DSk sits ~1.3 V either way.
- The inverters: TkB from the pin's one threshold, Tk from TkB, so a segment's two switches never see different
  thresholds; a pin between the levels only splits that segment's current.
- MNRC at 0.85 of MOC_k: MNR sits ~8 mV under the outputs' Vds, so MNRC keeps 50 mV of margin at code 0,
  fast_hot (R17; doc/notes/outbank-trim-mnrc-headroom.md).
- VNB carries ~12 pF (the 2 pF cmim and five 60u/12u gates of ~2 pF each), all charged by the copy: the bank's
  share of the start-up time.
- Wiring: the block's own comes from its extracted layout (layout/pudgem_outbank.py); the runs between blocks
  belong to the level above.

## pudgem_casbias
- Each diode's size is the middle of a saturation window, not a ratio: a smaller XMPV pushes MP2C out of
  saturation at fast_hot, a larger one starves MP1/MP2; XMND's l=4.5u balances MO_k (slow_cold) against MNRC
  (fast_hot) (doc/notes/casbias-diode-density.md).
- MP1C -> VNG -> XMNV -> VPC is a positive loop, so the core's start-up also drags VPC low (R5, R8).
- No wire loads: the block is drawn (layout/pudgem_casbias.py) and simulated extracted; its runs to the core
  and the bank are the level above's.

## pudgem_core
- MP1/MP2 are drawn in four 12u fingers, as the layout draws them: the narrow-width effect follows the finger,
  so a schematic in other fingers reads apart from the extracted core (doc/notes/core-schematic-mirror-fingers.md).

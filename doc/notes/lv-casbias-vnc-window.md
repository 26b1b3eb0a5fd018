# lv casbias: VNC from diodes at MNR's and MOC's densities was too low and moved with temperature

What failed: the planned VNC (a diode at MNR's density under one at MOC's) would sit at ~0.59 V at slow_cold
and ~0.29 V at fast_hot (char.sp diode figures). The shared rail also holds MN2K: MN2 needs n2 >= ns + vdss +
50 mV, ~0.21 V cold and ~0.32 V hot, where PSP's vdss of the weakly inverted pair grows to 0.2 V.

Cause: VNC must sit about flat, 0.60-0.77 V at slow_cold (MN2 below, the PMOS copy and its cascode above in
1.08 V) and >= ~0.45 V at fast_hot, while weakly inverted diodes fall ~0.3 V over the range.

Fix: a strongly inverted lower diode (2u/4u, rises with T) under a weakly inverted upper one (40u/0.5u ng=4,
falls with T): VNC 0.71 V cold, 0.59 V tt, 0.49 V hot. The copy cascode XMPCC 3u/1u splits the 0.37 V left at
slow_cold (copy 0.077 V, cascode 0.065 V above vdss). A source-tied upper diode worked better but needs an
isolated p-well, so it was not kept. The bank's MO_k sees Vds 0.38-0.44 V at VNC 0.71 V (slow_cold), so the
bank's 0.4 V compliance row will be short there: for the outbank to weigh.

On the whole generator (CI run of commit aabbb91) the compliance row holds at this VNC: -0.82 / -0.90 / -0.75 %
with the pins at 0.4 V (limit 1 %), slow_cold the closest.

# lv core: the pull-down at fast, hot, high R

What failed: at ff, 1.32 V, 125 C with resistors wcs (ff_highv_hot_rcwcs) the pulldown bench read 40.9 nA
(limit 50, the plan's budget 10 nA; fast_hot, the same point with resistors bcs, reads 4.0 nA). With the flatter
VPC of note "VPC's spread over the crossings" it read 63.9 nA, over the limit.

Cause (operating points at that point, wcs against bcs): RS 15 % higher gives 24.6 uA of core current, not
32.7 uA (I ~ 1/R^2). The sense copy MSP, in triode under MSPC, follows: 1.99 uA, not 2.60 uA. MSN is strongly
inverted, so its Vgs falls with sqrt(I): 0.607 V, not 0.687 V, and VX is 0.755 V, not 0.851 V. MP2 at less
current puts VPG 26 mV higher (0.969 V), so MPD's Vsg is 0.214 V, not 0.093 V: 38.7 nA against 1.9 nA.

Why not in the cascode bias: VX rises with VDD - VPC only through MSP's Vsd. With VPC forced from an ideal
source at this point, MPD reads 38.7 / 17.5 / 10.7 / 7.8 nA at VDD - VPC = 0.674 / 0.72 / 0.76 / 0.80 V, and
MSPC leaves saturation at fast_hot from 0.76 V on. VDD - VPC must stay <= 0.80 V at 1.08 V, 125 C on slow PMOS
(XMNV), and the PMOS diode puts slow PMOS 0.10-0.16 V above fast PMOS when hot: both can't hold.

Fix (core, one width): MSNB 4u/1u -> 1u/1u. A weakly inverted diode at a quarter of the width adds n*Ut*ln 4 to
VX, ~60 mV hot and ~35 mV cold: 7.2 nA at ff, 1.32 V, 125 C, wcs; 2.4 nA at fast_hot. Tried: MSNB 2u (20.7 nA),
1.5u (13.1 nA), 1.2u (9.3 nA); MPD 4u/2u at the same W/L (no gain); MSPC 2u/2u (14.2 nA); MSPC longer or narrower
(less sense current: 63-119 nA).

Cost, for review: at fast_hot VX (0.937 V) now sits at MSPC's ceiling, MSPC 36 mV into triode, where R23 asks
VX >= 0.78 V with MSPC saturated; VX is 0.16 V above that and MPD's Vsg is 7 mV. MSNB 1.5u keeps MSPC at the
edge (-4.5 mV) with 13.1 nA. The start-up rows at the locked corners hold (startup_step at slow_cold 2.33 us
before and after, 10 seeds).

Runs: `signoff sim` pulldown on a copy of the configuration with each trial cell, at ff_highv_hot_rcwcs, fast_hot
and tt; transient decks with VPC from an ideal source (outside the repository, not kept).

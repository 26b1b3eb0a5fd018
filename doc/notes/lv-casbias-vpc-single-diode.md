# lv casbias: two stacked PMOS diodes on VPC could not serve both ends of the range

What failed: VPC from the NMOS copy into two stacked PMOS diodes (MP2's and MP1C's densities, then resized)
gave VDD - VPC = 0.95 V at slow_cold and 0.68 V at fast_hot (20u/2u + 10u/0.5u), or 0.88 / 0.54 V (40u/2u +
20u/0.5u) (op_CORNER.sp runs). The first left the copy XMNV 26 mV above vdss at slow_cold (its drain is VPC);
the second put MP1 at 0 mV at fast_hot.

Cause: the window for VDD - VPC is 0.64-0.91 V at slow_cold (MP1 above, the NMOS copy below) and 0.58-1.07 V
at fast_hot, with more limits inside it: MSPC's VX ceiling (~VPC + |Vtp|) needs VPC >= ~0.5 V at fast_hot for
R23, and the VNC copy's cascode is gated by VPC. Two weakly inverted diodes carry two thresholds and fall 0.27-
0.34 V from cold to hot (as casbias-fasthot-tracking.md found for pudgem); a flat rail is what fits.

Fix: one strongly inverted PMOS diode, 0.25u/1u: VDD - VPC = 0.73 V at slow_cold, 0.72 V at tt, 0.74 V at
fast_hot. MP1 keeps 0.117 V (slow_cold), the copy 0.225 V, VX reaches 0.85 V at fast_hot with MSPC saturated.
VPC no longer tracks VPG - Vsg(cascode); MP1's Vsd differs from MP2's (0.26 V vs 0.48 V at slow_cold), which
the gm*R grid shows is harmless (-2.3..+0.8 %). Change from the first plan: VPC is not VPG - Vsg(cascode).

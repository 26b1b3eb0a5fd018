# lv core: one MSN left the pull-down on at ff, -40 C, 1.32 V (R7)

What failed: with MSN a single strongly inverted diode (0.15u/4.5u) sized for VX >= 0.78 V at ff, 125 C, 1.32 V
(R23), the pull-down grid (the first cut's decks (not kept), pd/pd_ff_-40_1.32.sp) read 117 nA with VX at 0.51 V and VPG at
0.92 V; every other point was below 3.6 nA.

Cause: a strongly inverted diode's Vgs rises with temperature (mobility), and MSP's copy is also smaller when
cold, so VX fell 0.31 V from 125 C to -40 C while VPG stayed near 0.92 V. The cold end is the worst case, as R7
found for pudgem.

Fix: MSN as two stacked diodes, a strongly inverted 0.15u/2.3u on a weakly inverted 4u/1u whose Vgs falls with
temperature: VX 0.75 V at ff/-40/1.32 and 0.85 V at ff/125/1.32 with MSPC saturated (0.03 V). Pull-down
after settling is now 0.04-4.0 nA over tt/ss/ff x -40/125 C x 1.08/1.32 V (pulldown.sp grid, worst ff/125/1.32).
MSPC is 1u/2u: in strong inversion VX's ceiling with MSPC saturated is about VPC + |Vtp|, so it is set by VPC,
not by MSPC's size (vxsweep.sp at fast_hot).

# lv core + casbias: line regulation and 1 MHz ripple over budget at slow_cold (open)

Seen: sink current from 1.08 to 1.32 V: +0.66 % tt, +0.77 % slow_cold, +0.56 % fast_hot (linereg.sp; budget
0.5 %, limit 1 %); 100 mVpp 1 MHz ripple: 1.00 / 1.60 / 0.61 % (psr.sp; budget 1 %, limit 2 %).

Cause (lsens.sp, psr_ac.sp at slow_cold): with I*RS only 47 mV, MN2's drain moving 8 mV over the range (MN2K's
DIBL, its drain on VPG) gives ~0.45 %; the casbias copy XMNV, whose drain is VPC, gained 12 % over the range at
5u/4u and moved VDD - VPC by 14 mV, which moved MP1's and the bank copy's Vsd (~0.5 %). For the ripple, VPC
lags VDD by 3.2 mV and VNC picks up 1.6 mV through MN2K's gate-drain overlap to VPG.

Done: XMNV at l=16u (gain 6 %), MN2K at l=1u: 1.20 % -> 0.77 % at slow_cold. Tried without effect: a weaker
VPC diode; 2 pF extra on VPC and VNC (ripple 1.60 -> 1.37 %). Not done: a cascode on XMNV (no room at
slow_cold: VPC 0.35 V), a longer MN2K (its Vgs raises VNC into the copy stack's limit).

On the whole generator (the three cells together, CI run of commit aabbb91): linereg 0.64 / 0.74 / 0.56 % and
psr 0.81 / 1.30 / 0.48 % at tt / slow_cold / fast_hot, inside the limits (1 % and 2 %) and over the plan's
budgets (0.5 % and 1 %) at tt and slow_cold.

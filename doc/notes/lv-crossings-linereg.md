# lv: line regulation at fast, hot, high R

What failed: at ff, 125 C, resistors wcs (ff_highv_hot_rcwcs) OUT1 moved 0.88 % from 1.08 to 1.32 V (linereg;
limit 1 %, the plan's budget 0.5 %); 0.56 % at fast_hot (resistors bcs).

Cause, taken apart at that corner (OUT1 follows the core current to 0.03 %):
- MPD's leakage grows from 0.2 nA at 1.08 V to 38.7 nA at 1.32 V (note "The pull-down at fast, hot, high R") and
  is taken from VPG inside the positive loop: ~0.3 % (a test cell with MPD at a tenth: 0.585 %).
- VPC follows VDD through XMNV, whose drain is VPC: its current gains 4 % over the range, VDD - VPC 9 mV, and MP1's
  Vsd moves against MP2's: 0.16-0.17 % (VPC from an ideal source: 0.88 -> 0.71 %, and 0.58 -> 0.42 % after the fix).
- The rest, ~0.4 %, is the core's: n2 rises 8-9 mV (MN2K's DIBL) while MN2 sits 66-74 mV above its knee.

Fix: the pull-down's (MSNB 1u/1u): 0.58 % at ff_highv_hot_rcwcs, inside the limit, 0.08 % over the budget.
Tried without effect: XMNV 15u/24u (0.579 %: its current gain comes with VNG, not from its length); VNC 30 mV
higher (-0.055 %). MN2K at l = 1.5u / 2u gives 0.553 / 0.536 % and costs MN2 ~15 mV of headroom: not kept.

Open: the budget at this corner, as at tt (0.65 %) and slow_cold (0.77 %), which note "lv core + casbias: line
regulation and 1 MHz ripple over budget at slow_cold (open)" already records.

Runs: `signoff sim` linereg on a copy of the configuration with each trial cell, at ff_highv_hot_rcwcs, fast_hot,
tt and slow_cold; operating points at 1.08 and 1.32 V (outside the repository, not kept).

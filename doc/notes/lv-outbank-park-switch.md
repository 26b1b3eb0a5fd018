# pudgem_lv output bank: a long park switch let VNB up against a live copy

**Seen.** XMEN at 0.5u/2u (tried to cut its off-current at fast_hot from 21 nA to 10 nA), ENB high with the
stand-in's VPG still live (a partial enable; the first cut's stand-in decks (not kept), park/park_F_*.sp): VNB held only at
0.08 / 0.12 / 0.15 V at slow_cold / tt / fast_hot, OUT1 8.5 uA at fast_hot.

**Cause.** The copy pushes 12-20 uA into VNB until VPG is parked; a 0.5u/2u NMOS at vgs = VDD sinks it only
with ~0.1 V across it, above MO_k's threshold at fast_hot.

**Fix.** XMEN back at 1u/0.5u: VNB 11 / 17 / 35 mV with the copy live (slow_cold / tt / fast_hot), OUT1 at most
1.4 uA (fast_hot, mostly the sinks' own leakage: 0.5 uA with every rail parked); its 21 nA off-current while
running is 0.13 % of the output at fast_hot, inside the code-7 figure (park_*.sp, code7_fast_hot.sp).

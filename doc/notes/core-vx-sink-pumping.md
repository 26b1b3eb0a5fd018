# Core: the EN-gated weak sink pumped VX up

What failed: an earlier core held VX low with an EN-gated weak sink made as the plan describes it,
four series NMOS of W=0.45u L=100u with their gates on EN (about 0.35 uA at tt). At slow_cold
(ss, 3.0 V, -40 C) the 1 ns supply step and the enable edge took 2.8 us to settle the core
current into 1%, against a 3.5 us budget for the whole chain.

Cause: the stack's 180 um2 of gate sits on EN, which rises with VDD (or by itself at enable).
The inversion charge it draws is taken partly from VX, so every edge pumped VX up to about 1.4 V.
MSN is too weak to pull VX back below its threshold quickly, and the 0.3 uA sink took about 1.5 us
to do it, while MPD, gated by VX, pulled only 1-2 uA. The start waited for VX to come down: the
very case R6 describes, now caused by the sink itself.

Fix: no gate area on EN or VDD touches VX any more. The sink XMKS is a small NMOS (0.45u/5u)
that mirrors, at about 1:20, the pull-down current through the diode XMKD in the pull-downs'
return path to SUD. While the core is off, the pull-downs conduct and the sink drags VX to VSS
(positive feedback). Once MSP's copy lifts VX, the pull-downs turn off and the sink takes
nothing, so VX keeps its full shut-off margin. The sink is EN-gated through MSW, which opens the
pull-down path when EN is low. Release is still certain in DC: MSP carries (I_MN2 + I_MPD)/10
against a sink of about I_MPD/20. A hold capacitor on VX to VSS (see core-early-release.md)
also keeps supply steps from coupling VX up. After the fix, a 1 ns step at slow_cold settles in
0.85 us, and the forced hold discharges VX from 2.2 V to VSS in about 1 us.

Figures here come from the core's block bench (plain ngspice decks with stand-ins for the other blocks, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.

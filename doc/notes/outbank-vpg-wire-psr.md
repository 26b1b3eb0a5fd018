# Output bank: VPG's wire load to VSS costs supply rejection

What moved: with estimated wire loads on the cascode bias and the output bank, the psr figure rose from
0.571% to 0.722% at tt, 0.725% to 0.910% at slow_cold and 0.414% to 0.523% at fast_hot (limit 2%, budget 1%)
(`signoff sim signoff/pudgem.toml psr --corner tt,slow_cold,fast_hot`, 2026-12-25, against the README's run
of commit 44a142f). Setting every load but VPG's back to 1 aF left 0.722% at tt; setting VPG's alone to 1 aF
gave 0.568% (`signoff sim signoff/pudgem.toml psr --corner tt --samples 0`, same day, edited copies).

Cause: XCPG holds VPG to VDD so that the PMOS copies' Vsg stays still at 1 MHz. VPG's ~31 fF of routing to
the substrate (estimated ~350 um from the core to both blocks) divides that: about 1.5% of the ripple
reaches the copies' Vsg.

Fix: none in the circuit yet; the row still holds with margin. When the blocks are drawn, VPG runs over a
VDD shield (or between VDD lines), so its wire load goes to VDD, where it helps.

Drawn bank (`signoff run signoff/pudgem_outbank.toml`, 2026-12-25): VPG's own track in the bank runs under
XCPG's VDD plate: of its 28 fF of extracted wiring, 16 fF go to VDD, 7 fF to VSS and 3 fF to VPC. With the
bank extracted, psr at slow_cold is 0.83% (`signoff sim -j 1 signoff/pudgem.toml psr --corner slow_cold`,
same day), but the run between the core and the bank (about 200 um, 16 fF by the estimate's rule) is in no
netlist until the top cell carries it; it still wants the VDD shield.

Outcome: the top cell now carries the core-to-bank and core-to-bias runs of VPG and VPC as 28 fF each to
VDD (a VDD shield), and psr reads 0.61 / 0.76 / 0.45 % at tt / slow_cold / fast_hot in the make test run of
commit d3bb35f (all three blocks extracted).

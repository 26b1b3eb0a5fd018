# Output bank drawn: VNB's extracted load is 0.43 pF, not the 26 fF estimated

What moved: with the bank extracted, startup_step at slow_cold went from 1.51 us to 1.58 us (10 seeds,
1.552 to 1.576 us; `signoff sim -j 1 signoff/pudgem.toml startup_step --corner slow_cold`, 2026-12-25),
far inside its 5 us limit. The extracted bank (`signoff run signoff/pudgem_outbank.toml`, same day) puts
433 fF of wiring between VNB and VSS, where the schematic's estimate for the gate rail was 26 fF.

Cause: the kit's extraction rules give every poly area, transistor gates included (their `allpoly` holds
the FET types), 87 aF/um2 of area capacitance to the substrate, besides the 45 aF/um of its edges. The five
60u/12u gates on VNB are 3600 um2, so about 0.31 pF of it is poly over the gates, which the transistor model
already counts as gate capacitance, and about 40 fF more their edges; the rest, about 80 fF, is the
rail's own wiring (about 230 um of metal2 tracks and a 118 um metal3 spine, partly under XCNB's VSS
plate). The core's VNG shows the same (153 fF on its 1250 um2 of gates). VNB, charged by the bank's 10 uA copy, now carries about 12.4 pF in
place of 12 pF, and the bank's share of the start-up grows with it.

Fix: none in the circuit: the rows simulate the netlist that signoff extracts, and this excess errs on the
slow side of start-up.

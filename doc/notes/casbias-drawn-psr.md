# Cascode bias drawn: psr at slow_cold moved with its wire-load estimates

What moved: with pudgem_casbias extracted from its layout in place of its schematic, the psr row at
slow_cold fell from 0.902% to 0.831% (limit 2%, budget 1%). The other rows checked held: headroom at
slow_cold 0.0890 V both ways, startup_step at slow_cold 1.510 us before and 1.507 us after, iout at tt
-0.869% and model at tt 0.537% both ways. Runs: `signoff sim signoff/pudgem.toml BENCH --corner C -j 1`,
one bench a run, 2026-12-25, on the branch casbias before its commit and on a copy of commit 074771c
(its base, the cascode bias a schematic with its estimates).

Cause: the schematic's wire-load estimates went when the block was drawn, and with them their parts that
lie between the blocks: about 150 um each of VPG, VNG and VPC to the core and of EN (the core's ENI) and
ENB from the core's enable buffer, 12 fF each to VSS at the estimates' 0.08 fF/um. No drawn block holds
that wiring, and the top cell carries none yet. VPG's share is the one that costs supply rejection (note
"Output bank: VPG's wire load to VSS costs supply rejection"). The drawn block itself puts only 0.33 fF
from VPG to VSS (and 3.2 fF to VDD); its extracted wiring is 71 fF over all nets.

Check: a copy of the branch's sources outside the repository, with the five between-block loads (12 fF
each) put on the top cell's nets, gave psr 0.895% at slow_cold, startup_step 1.507 us and headroom
0.0890 V (same commands, same day): the between-block loads account for nearly all of the move.

Fix: none in the block. The 0.83% is optimistic by about 0.07 points until the between-block wiring is
carried by the top cell, estimated or drawn; there VPG runs over a VDD shield, as that note asks.

Outcome: the top cell (spice/pudgem.spice) now carries the routes between the blocks as estimates, VPG and
VPC over a VDD shield (28 fF each to VDD) and VNG, VNC, ENI, ENB to VSS. In the make test run of commit
d3bb35f, with all three blocks extracted, psr reads 0.61 / 0.76 / 0.45 % at tt / slow_cold / fast_hot.

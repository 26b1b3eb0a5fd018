# headroom: extracted fingers listed source first were misread (design review R27)

**Seen.** `signoff run signoff/pudgem_lv.toml` on the first extracted lv blocks (a clone of commit acfee2e with the blocks' layout keys added to the configuration,
2026-12-26): the headroom row read -0.143 V at slow_cold and -0.008 V at tt, at the core's x19, the start-up's
sense cascode XMSPC; the bank's "reference and sinks" group held 36 fingers where the sinks have 32. On
pudgem's extracted core the cascode group held 4 of MP1C's and MP2C's 8 fingers.

**Cause.** The bench tells devices apart by their nets, but read a device's drain and source in the order of its
line: a test such as "drain is not VX" (the sense devices are left out) or "drain is not VNB" (a plain diode
drops out) passed for a finger that extraction wrote source first. XMSPC (sx, VPC, vx) and four of MNR's fingers
(VSS, VNB, VNB) were taken in; some of pudgem's cascode fingers were left out.

**Fix.** benches/headroom.py takes either end of a device for every such test (its `ends`), and tells the bank's
series cascode units apart by the nets they share, counting only devices that conduct (not the wire
capacitors). tests/test_headroom_groups.py splits both variants' schematics into fingers, swaps every drain
and source, and finds the same devices finger for finger. On the extracted lv blocks the row then read 0.0659 /
0.0650 / 0.0613 V (before the crossing sizes; 0.0705 / 0.0712 / 0.0816 V in the CI run of commit e9f0ad3), and
pudgem's figures did not move (the fingers added are parallel to ones already read).

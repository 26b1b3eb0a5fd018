# Core layout: 148 ohm of wire in series with RS (design review R29)

What failed: summed from the drawn geometry (the design note on RS's series wires, its section on the drawing
before this fix), the wires in pudgem_core between MN2's sources and RS's head and between RS's foot and the
VSS point that MN1's source shares came to 148 ohm, 2.06 % of RS's 7.2 kohm, against a budget of 0.1 %
(7.2 ohm). MN1's own path to that point was 67 ohm, so the loop saw +81 ohm, +1.1 % of RS and about -2.2 % of
the core's current (constant gm: I goes as 1/RS^2). DRC, LVS and every row passed: extraction is capacitance
only, so no simulation of pudgem saw the wire.

Cause: the core was routed by the row library's defaults alone: every pin a single via stack and a 0.3 um
metal3 drop onto a 0.3 um metal2 track, a net's tracks joined by a metal3 spine at the block's left edge. ns
ran from each unit's one via stack along channel 3, down the ns spine and along channel 2 to RS at the far
right of row 2; the foot ran along channel 2 to the VSS spine, where MN1's source first met it. Nine single
vias (9 ohm each) carried the whole current; RS's strips were joined by 0.3 um jumpers.

Fix: layout/pudgem_core.py draws these wires as the 1.2 V core's are drawn.
- RS moved within row 2 to its end under MN1 (the tap column that stood before it is gone; XMCD's N+ stays
  0.8 um from the tap at its left), between the same dummy strips, its heads facing the matched row. RS's
  table of head nets draws the heads: the foot's (XRS4) and ns's (XRS1) rise into metal1 pads with stacked
  via1 and via2 arrays (36 each), the strips' joins are metal1 plates 2.27 um wide.
- MN2's four source strips are widened to 0.8 um and carry via1 and via2 columns (126 each) into band A, a
  metal3 strap 25.9 um tall across the matched row; a metal3 strap 6.38 um wide drops from it onto ns's pad.
- MN1's source strip is widened too and feeds band B, a metal2 plate over MN1, through a via1 column; the
  foot's metal3 strap (6.29 um) rises onto band B's foot with 60 via2. Band B's only other way out is one drop
  from MN1's source strip to VSS's track: that via pad is the one VSS point of MN1's source and RS's foot.
- ns and MN1's source lose their pins, so ns has no track and no spine; ns keeps its label, on band A.

Every device, its size and its fingers, the common-centroid row with its dummies and taps, the mirror row and
every label stay. The sum is now 2.10 ohm, 0.029 % of RS (3.73 ohm, 0.052 %, at the kit's high-resistance
figures); MN1's path is 0.26 ohm, net 1.85 ohm, 0.026 % (the design note on RS's series wires, its section on
pudgem_core as drawn). The core is 90.66 x 115.00 um (10426 um2), from 91.36 x 116.40 um (10634 um2): two
tracks and a spine fewer.

Checked (2026-12-26): `signoff run -j 2 signoff/pudgem_core.toml` ends SIGNOFF PASS: DRC no violation, LVS
34 devices and 9 ports match, core_startup met at tt (0.666 us), slow_cold (0.639 us) and fast_hot (0.702 us),
and the planted layout fault (a wrong net in RS's table of head nets) caught by LVS. The whole generator with
the new core extracted, `signoff sim -j 2 signoff/pudgem.toml iout startup_step --corner tt`: iout -0.610 %
(-0.610 % with the core before this fix), startup_step 1.171 us at worst over its 10 samples, which span
1.139 to 1.171 us (before: 1.162 us, 1.140 to 1.162 us). Both barely moved, as expected: no simulation
sees the wire that this fix removed; what it sees is the straps' added capacitance (ns 93 fF, from 47 fF).

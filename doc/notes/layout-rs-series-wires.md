# The wires in series with RS, both variants (design review R29)

Extraction is capacitance only, so a wire between MN2's sources and RS, or between RS's foot and the VSS point
that MN1's source shares, is in no simulation, though it adds to RS one for one. The budget is 0.1 % of RS:
3.6 ohm for pudgem_lv (RS 3.6 kohm), 7.2 ohm for pudgem (RS 7.2 kohm).

**Values.** The kit's typical figures, `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf`: Metal1
RPSQ = 0.110 ohm/sq, Metal2 and Metal3 RPSQ = 0.088 ohm/sq, Via1 and Via2 RPV = 9 ohm a via (ContIntActiv 17,
Cont on poly 15). The kit's high-resistance corner, `libs.tech/magic/ihp-sg13g2-extract.tech` (variants hrhc,
hrlc): Metal1 135, Metal2/Metal3 103 mohm/sq, via1/via2 20000 mohm. The heads' contacts belong to the rppd model
(its end resistance rc = rzspec/w, `libs.tech/ngspice/models/resistors_mod.lib`), and the source contacts and
diffusion to the MOS model: neither is counted. A wire is Rsh x length / width along the current. Where the four
MN2 units (or their strips) feed one strap at different places, the figure is the mean over the units of the
drop from each unit's source to the strap's landing: the four units share one gate, so the loop sees their mean
source voltage. An array of N vias is 9/N ohm.

**The point.** With I(MN1) = I(MN2), the loop sees RS + R(MN2's sources to the point through RS) - R(MN1's
source to the point). The table is the first term, as R29 asks; MN1's path is given after it.

## pudgem_lv_core as drawn (layout/pudgem_lv_core.py)

Geometry from the script's printout and its GDS (rows at y 9.5 and 33.5 um; RS at x 57.8 um). Band A and the
straps are drawn after the rows; the VSS point is band B, the metal2 strap over MN1's three source strips, whose
one other way out is a drop to VSS's track.

| wire | length x width | ohm |
|---|---|---|
| MN2 source strips, metal1 widened to 0.8 um, 10 um, taken off along band A | 12 strips | < 0.01 |
| via1 columns on the source strips | 12 x 28 vias | 0.027 |
| via2 columns there (band A's metal2 onto its metal3) | 12 x 28 vias | 0.027 |
| band A, metal2 + metal3 in parallel, 21.97 to 121.97 um, mean over the units to the strap | 100 x 6.0 um | 0.075 |
| ns strap, metal3, band A down to ns's pad | 16.5 x 8.29 um | 0.175 |
| ns's pad, metal3 and metal2 (half its height, where the vias take the current) | 1.7 x 4.26 um | 0.018 |
| ns's pad, via2 | 70 vias | 0.129 |
| ns's pad, via1 | 70 vias | 0.129 |
| ns's pad to strip 1's head, metal1 | ~1.3 x 1.96 um | 0.073 |
| r1 plate under strips 1-2, metal1 (heads 2.3 um apart) | 2.3 x 2.27 um | 0.111 |
| r2 plate over strips 2-3, metal1 | 2.3 x 3.97 um | 0.064 |
| r3 plate under strips 3-4, metal1 | 2.3 x 2.27 um | 0.111 |
| strip 4's head to the foot's pad, metal1 | ~1.3 x 4.88 um | 0.029 |
| the foot's pad, via1 | 84 vias | 0.107 |
| the foot's pad, via2 | 84 vias | 0.107 |
| foot strap, metal3, 5 um at the pad's 4.88 um, then 8.85 um at 15.43 um | 13.85 um | 0.141 |
| onto band B, via2 | 148 vias | 0.061 |
| **sum** | | **1.38 ohm = 0.038 % of 3.6 kohm** |

At the kit's high-resistance figures the sum is 2.26 ohm (0.063 %). MN1's source to the same point (via1
columns 4 + 10 + 10 on its widened strips, the strips themselves) is 0.49 ohm, which the loop subtracts: net
0.89 ohm, 0.025 % of RS. Within 0.1 %.

## pudgem_core as drawn (layout/pudgem_core.py)

Geometry from the script's printout and its GDS (pudgem_core.gds, 90.66 x 115.00 um; rows 2 and 3 at y 22.10
and 43.90 um; RS at x 39.04 um). RS ends row 2 under MN1's right half, the tap column beside it and most of unit
C, its heads facing the matched row: from left to right the looped dummy, XRS4, XRS3, XRS2, XRS1, the other
dummy. The four MN2 units' source strips (x 13.23, 24.51, 55.45, 66.73 um) feed band A, a metal3 strap 25.9
um tall across the row; ns's metal3 strap (x 44.23 to 50.61 um) drops from it between MN1's gate drop and
unit C's onto ns's pad over XRS1. The foot's pad over XRS4 and the looped dummy takes a metal3 strap (x 36.64
to 42.93 um) up onto band B, the metal2 plate over MN1 that its source strip's via1 column feeds. The VSS point
is the via pad of band B's one way out, a drop from MN1's source strip (35.79, 44.65 um) to VSS's track.

Figures: where a wire takes the current off along its length, a third of its end-to-end figure; the vias of
an array share the current evenly, with the pad's metal that carries it to the far vias listed beside them
(an even share is one way the current could flow, so these are upper bounds). Band A with ns's strap, the
foot's strap, and band B are solved as sheets: a 5-point resistor grid (0.1 um; 0.05 um for the foot's strap
and band B), the figure being the mean voltage over the vias that feed the sheet, per ampere, with its far end
(the landing's foot on the pad, or the point's via pad) at 0 V.

| wire | length x width | ohm |
|---|---|---|
| MN2 source strips, metal1 widened to 0.8 um, 30 um, taken off along band A (3.0 to 28.9 um of them) | 4 strips | < 0.01 |
| via1 columns on the source strips | 4 x 126 vias | 0.018 |
| via2 columns there (band A's metal2 onto its metal3) | 4 x 126 vias | 0.018 |
| band A (metal3 12.83 to 67.13 um; metal2 under it between units A and B and between C and D) into ns's strap, 8.5 um of the strap below band A and its landing (1.75 um of the pad), as a sheet, mean over the units | 25.9 um band, 6.38 um strap | 0.257 |
| ns's pad, metal3, from the vias beyond the landing (64 % of the current) | 3.13 x 1.7 um | 0.022 |
| ns's pad, via2 | 36 vias | 0.250 |
| ns's pad, via1 | 36 vias | 0.250 |
| ns's pad, metal1, to the vias beyond XRS1's head (60 % of the current) | 2.92 x 1.7 um | 0.023 |
| XRS1's head up into the pad, metal1 | 0.42 x 1.96 um | 0.024 |
| r1 plate under XRS1 and XRS2, metal1 (heads 2.3 um apart) | 2.3 x 2.27 um | 0.111 |
| r2 plate over XRS2 and XRS3, metal1 | 2.3 x 2.27 um | 0.111 |
| r3 plate under XRS3 and XRS4, metal1 | 2.3 x 2.27 um | 0.111 |
| XRS4's head up into the foot's pad, metal1 | 0.42 x 1.96 um | 0.024 |
| the foot's pad, metal1, to the vias beyond XRS4's head (60 % of the current) | 2.92 x 1.7 um | 0.023 |
| the foot's pad, via1 | 36 vias | 0.250 |
| the foot's pad, via2 | 36 vias | 0.250 |
| the foot's pad, metal3, from the vias beyond the strap (20 % of the current) | 0.99 x 1.7 um | < 0.01 |
| foot strap, metal3: its landing (3.89 um of the pad) and 7.85 um up onto band B's foot, as a sheet | 6.29 um wide | 0.109 |
| onto band B, via2 | 60 vias | 0.150 |
| band B, metal2, from those vias to the point's via pad, as a sheet | 7.54 x 28.55 um plate | 0.103 |
| **sum** | | **2.10 ohm = 0.029 % of 7.2 kohm** |

At the kit's high-resistance figures the sum is 3.73 ohm (0.052 %). What is left is mostly the pads' four
arrays of 36 vias (1.0 ohm) and RS's three plates (0.33 ohm). MN1's source to the same point (its via1 column
of 134 vias, 0.067 ohm; band B from that column down to the point's via pad, as a sheet, 0.189 ohm) is 0.26
ohm, which the loop subtracts: net 1.85 ohm, 0.026 % of RS (3.36 ohm, 0.047 %, at the high-resistance
figures). The table's sum alone is within 0.1 %, so the figure does not rest on MN1's path (whose sheet leaves
out its metal1 strip in parallel with band B).

### The drawing before this fix (91.36 x 116.40 um)

Geometry from its GDS, the script run alone into a scratch folder: the default routing of layout/rows.py,
every wire a 0.3 um track or drop with single vias. Each MN2 unit's one source strip (metal1 0.16 um x 30 um)
rises to a via stack, a metal3 drop and a via2 onto channel 3's ns track (y 78.0 um); that track runs to the
ns spine at x = -9.0 um, down to channel 2 (y 40.8 um), and along to RS's head. The foot rises to channel 2's
VSS track (y 39.4 um) and runs to the VSS spine, where MN1's source (on channel 3's VSS track, y 77.3 um) first
meets it: that via onto the spine is the shared point.

| wire | length x width | ohm |
|---|---|---|
| MN2 source strips, metal1, taken off at the top (mean over the units) | 30 x 0.16 um | 1.72 |
| each unit's via1 + via2 at its strip and via2 at its track (mean) | 3 single vias | 6.75 |
| each unit's drop, metal3 (mean) | 3.65 x 0.3 um | 0.27 |
| channel 3's ns track, metal2, units at 13.2 to 66.7 um to the spine (mean) | to 75.7 x 0.3 um | 10.86 |
| via2 onto the ns spine | 1 via | 9.00 |
| ns spine, metal3 | 37.2 x 0.3 um | 10.91 |
| via2 off the spine | 1 via | 9.00 |
| channel 2's ns track, metal2 | 53.14 x 0.3 um | 15.59 |
| via2 onto RS's drop | 1 via | 9.00 |
| RS's drop, metal3 | 4.82 x 0.3 um | 1.41 |
| via2 + via1 onto strip 1's head | 2 single vias | 18.00 |
| strip 1's head, metal1, taken off at its middle | 1.96 x 0.3 um | 0.06 |
| r1, r2, r3: each two heads (metal1 1.96 x 0.3 um) and a 0.34 um jumper | 3 jumpers | 1.81 |
| strip 4's head | 1.96 x 0.3 um | 0.06 |
| via1 + via2 at the foot | 2 single vias | 18.00 |
| the foot's drop, metal3 | 3.42 x 0.3 um | 1.00 |
| via2 onto channel 2's VSS track | 1 via | 9.00 |
| channel 2's VSS track, metal2, to the VSS spine | 57.94 x 0.3 um | 17.00 |
| via2 onto the VSS spine (the point) | 1 via | 9.00 |
| **sum** | | **148 ohm = 2.06 % of 7.2 kohm** |

**That drawing was over the budget: 148 ohm against 7.2 ohm, twenty times 0.1 % of RS** (266 ohm, 3.7 %, at
the kit's high-resistance figures). What dominates is the single vias: nine of them carry the whole current (81
ohm), and each unit's three more add 6.75 ohm. The longest wire is channel 2's VSS track from RS's foot to the
spine, 57.9 um of 0.3 um metal2 (17.0 ohm), then channel 2's ns track (15.6 ohm). MN1's source to the same
point (its strip, via stack, drop, channel 3's VSS track and the VSS spine between the two tracks) is 67 ohm;
the loop sees the difference, +81 ohm or +1.1 % of RS, about -2.2 % of the core's current (constant gm: I goes
as 1/RS^2), which no simulation of pudgem saw. The fix (the design note on the core's straps in series with
RS) drew the same straps as the 1.2 V core's: the table above.

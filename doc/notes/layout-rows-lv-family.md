# Row library: the first lv drawing failed DRC at its 0.13 um gates (design review R25)

**Seen.** layout/pudgem_lv_casbias.py, drawn on the row library as it then was with the lv family added (nmos/pmos
PCells, no ThickGateOx), `signoff run --only drc,lvs` on its configuration (2026-12-26): LVS matched at once, DRC
failed with three M1.d (metal1 area under 0.09 um2) and three M2.b (metal2 space 0.21 um) errors, at XMNVE,
XMNEN and XMPEN, the 0.13 um gates.

**Cause.** The gate bar's metal1 was as wide as the gate (0.13 um), widened only to the 0.30 um contact head:
0.30 x 0.29 um = 0.087 um2. The via pads on a device's strips were pudgem's 0.39 um squares; a 0.13 um gate's
strips are 0.51 um apart, so two pads came 0.12 um close.

**Fix.** A short gate's head is 0.32 um (metal1 0.093 um2), and the lv family's metal2 pads are 0.29 um wide and
0.50 um tall (M2.d's area kept, 0.22 um apart). The hv family keeps its 0.39 um pads, so pudgem's three GDS are
unchanged (compared shape for shape). Then DRC and LVS passed on the cascode bias, and later on all three lv
blocks (CI run of commit e9f0ad3).

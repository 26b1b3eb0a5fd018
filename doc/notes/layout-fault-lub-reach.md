# Core layout: the first planted fault was not caught (LU.b reaches further than planned)

What failed: the first planted layout fault left out the tap columns between the units of the MN1/MN2
row (its end columns stayed), meant to fail LU.b (N+ active more than 20 um from a substrate tie).
`signoff run signoff/pudgem_core.toml` (2026-12-25) reported 'no item of drc went from pass to fail':
the patched layout passed the kit's DRC.

Cause: the kit's LU.b grows the ties by 20 um and flags only N+ active regions that do not touch the
grown region at all (not_interacting). Each 30 um tall unit's lower edge lies within 20 um of the tap
columns of the row below (the hold capacitor, detector and RS row), so every unit touched it. A
device is flagged only when no part of it comes within 20 um of any tie.

Fix: the planted layout fault is now a wrong head net in RS's table (tests/faults/layout_rs_head.patch),
which bypasses two of RS's four strips; the same run's configuration catches it in LVS ("rppd: 2 in the
layout, 1 in the schematic"). The tap columns between the MN1/MN2 units stay: they are the matching
row's tap pattern, and keep every unit's ties short, whatever LU.b's reach.

# lv core layout: band A and the foot's strap 0.55 um apart, under M3.f

What failed: the same first DRC run (`signoff run signoff/pudgem_lv_core.toml --only drc,lvs`, 2026-12-26)
found one M3.f: metal3 lines of which one is wider than 5 um, with more than 10 um of parallel run, need 0.6 um.

Cause: band A (ns, metal3 6 um wide across the matched row) started 2.9 um above the row's active edge, and
the foot's metal3 strap (15.4 um wide, up to band B's top at 2.35 um) ran 15.4 um along it, 0.55 um below.

Fix: band A starts at 3.0 um (0.65 um clear). The next run: DRC passes; band A's via columns went from 30 to 28
a strip, which leaves band A's share of RS's series wires at 0.027 ohm a via layer (the design note on RS's
series wires).

# Output bank with trim: the copy row had its N-well ties at its ends only (LU.a)

What failed: the first DRC of the redrawn bank (layout/pudgem_outbank.py with the trim segments, before commit
b524367; `signoff run signoff/pudgem_outbank.toml --only drc,lvs`, 2026-12-25) reported 7 of LU.a, 'Max. space
from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00', at (45.06, 155.905), (50.54,
155.905), (56.02, 155.905) and four more: the middle units of the copy row.

Cause: the copy row grew from XMPO and XMPOC side by side (about 20 um) to thirteen 4.68 um wide parts
(the fixed part's two fingers, nine segment units and two dummies), about 75 um, and kept the old row's
tap columns, one at each end. The middle units lay more than 20 um from both.

Fix: one tap column each side of the row's middle, between segment 3's unit and segment 1's on each
side (d 0D 0C F 3A | 1B 2 1A | 3B F 0A 0B d). Both columns sit at the same distance from XMS2, so the
mirror symmetry and the coinciding centroids stay; every unit is now within about 14 um of a tie. The
PMOS row of the trim logic got a tap column after each bit for the same rule. The next run had zero
DRC errors.

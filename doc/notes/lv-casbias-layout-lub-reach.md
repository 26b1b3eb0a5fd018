# Cascode bias, 1.2 V: tie strips over XMNV and its dummies (LU.b)

**Failure.** With tap columns alone, the middle of XMNV lies beyond LU.b's 20 um from a substrate tie
(tests/latchup.py on a copy of layout/pudgem_lv_casbias.py without the strips: N+ active from x = 21.00 to
34.24 um, y = 6.70 to 16.70 um, centre 27.62, 11.70 um), while signoff's drc passes the block.

**Cause.** XMNV (10u/16u, one finger) sits between two dummies of its size, and row 1 has tap columns only at its
left end and after the right dummy: each device's active is about 17 um long, so XMNV's middle lies about 25 um
from either column. The kit's KLayout deck keeps under LU.b only the N+ areas that do not touch the ties grown by
20 um at all; XMNV's ends touch them, so the deck passes it.

**Fix.** A substrate tie strip (ptap1, the row library's `tap` over a long device) 1 um above each of the three
devices, alike so that the matched device and its dummies keep the same surroundings; row 1 is 2.2 um taller and
the block 76.09 x 41.10 um. tests/latchup.py, run by `make test`, reads every part of every N+ area of the six
drawn blocks.

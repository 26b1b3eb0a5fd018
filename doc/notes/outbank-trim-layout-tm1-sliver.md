# Output bank with trim: a TopMetal1 tab along a plate's edge (TM1.a)

What failed: the same first DRC of the redrawn bank (before commit b524367, 2026-12-25) reported 2 of TM1.a, 'Min. TopMetal1
width: 1.64 um', at (80.76, 122.695): where the tab from VPC's island met XCPC's top plate.

Cause: XCPC was stacked on XCNC, which put VPC's track (the island's height) 0.3 um under the top of
XCPC's MIM. The 1.64 um tab ran into the plate with its upper part above the plate's TopMetal1, and the
merged shape kept a step of TopMetal1 under 1.64 um wide there.

Fix: XCPC is centred on VPC's track (it still clears XCNC below and channel 4 above), and the script
asserts that the track lies at least 1 um inside the plate's TopMetal1. The next run had zero DRC errors.

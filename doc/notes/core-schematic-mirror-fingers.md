# Core schematic: MP1/MP2 as one finger where the layout draws four

**Seen.** With the model reading every finger as drawn (doc/notes/model-trim-segments.md), the trim sweep on
all-schematic cells put the model 0.43 / 0.46 / 0.42 % below the transistors at tt / slow_cold / fast_hot,
against 0.04 % with every block extracted (2026-12-25, commit afa0ddf with the model's changes).

**Cause.** spice/pudgem_core.spice gave XMP1, XMP2 (48u/4u) and their cascodes (40u/1u) without a finger
count, so the kit's wrapper simulated one 48u finger, while layout/pudgem_core.py draws four 12u (and 10u)
fingers. The HV PMOS's current per um depends on the finger's width (four 12u fingers carry 0.45 % more than
one 48u at the same bias), so the schematic core and the drawn one differ by that much; LVS matches both.

**Fix.** ng=4 on the four devices (commit f7dac20), as drawn. The extracted runs, on which every row is
judged, are unchanged.

# Output bank with trim: a plate's via stack beside a drop of its own net (M3.b)

What failed: the same first DRC of the redrawn bank (before commit b524367, 2026-12-25) reported 1 of M3.b, 'Min. Metal3 space
or notch: 0.21 um', at (15.965, 77.201): the stack that takes XCNB's bottom plate down to VSS's metal2
track in channel 2.

Cause: the script looks for a place on the track where the stack's 0.4 um metal3 pad keeps clear of
metal3, and skipped the pad's own net, since touching a drop of the same net is no short. A pad closer
than 0.21 um to a VSS drop from the sink row below is, though, a metal3 notch narrower than M3.b allows.

Fix: the search for a stack's place keeps clear of every net's metal3, its own included (free_x in
layout/pudgem_outbank.py); the placing check (stack's assert) still reports only other nets. The next
run had zero DRC errors.

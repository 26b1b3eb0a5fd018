# Core layout: a one-pin metal2 track under M2.d's minimum area

What failed: the first DRC of the core's layout (`signoff run signoff/pudgem_core.toml --only drc,lvs`,
first build of layout/pudgem_core.py, 2026-12-25) reported one error, M2.d (metal2 area at least
0.144 um2) at (54.03, 13.4). LVS matched on the same run (34 devices, 9 ports).

Cause: a net met in one channel by one pin gets a metal2 track that runs only from that pin's drop to
itself: 0.3 um wide and 0.4 um long, 0.12 um2. SUD (XMKD's source alone) is such a net.

Fix: every track is drawn at least 0.8 um long (0.24 um2). The next run had zero DRC errors.

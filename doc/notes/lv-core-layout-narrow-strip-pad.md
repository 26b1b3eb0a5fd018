# lv core layout: the via pad on a 0.15 um device's strip met the gate bar's corner (M1.b, then M1.d)

What failed: the first `signoff run signoff/pudgem_lv_core.toml --only drc,lvs` (2026-12-26) found eight M1.b
(metal1 space 0.18 um) corners at XMSN (0.15u/2.3u) and XMDP (0.15u/10u), 0.163 um apart.

Cause: a strip of a 0.15 um wide device is only 0.26 um tall, so the row library's via pad, 0.25 um under the
strip's top, hangs 0.12 um below the active area, within M1.b of the corner of the gate bar's metal1 (whose
poly head is widened for the contact). Raising the pins alone then left a pad of 0.087 um2 with the strip, under
M1.d's 0.09 um2.

Fix: in the core's script, those two devices' strip pins sit 0.15 um higher and each strip gets a metal1 pad
0.29 um wide from its foot to 0.1 um above the via's pad (`raised()`), 0.28 um clear of the gate bar. The next
run: DRC and LVS pass. The row library is unchanged (the 3.3 V blocks have no device this narrow).

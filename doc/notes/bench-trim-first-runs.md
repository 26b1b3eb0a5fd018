# Trim benches: three faults of their first runs

All on the first cut of the trim benches (2026-12-25, the cells as schematics, `signoff sim
signoff/pudgem.toml BENCH --corner tt --schematic`), before commit b3fe8b3 that added them.

**trim_change held every code at 15.** The held runs read 10.36 uA at code 0 and 12.54 uA at code 7, and the
changing run sat at code 15 throughout. Cause: the bit sources were B-sources written
`v={held*hb0} + {1-held}*v(s0)`; ngspice took a B-source expression that begins with a brace as one
parameter expression and gave 1 whatever the terms (a five-line deck showed it: `v(b0) = 1` where 0.3 was
due). Fix: the parameters are written bare in the expression (`v=held*hb0 + (1-held)*v(s0)`), which ngspice
substitutes; the same deck then gave 0.3, and trim_change settled each change against its own code's held
run. trim_dc's B-sources got the same change.

**trim_dc: "the pin rises before its low plateau".** benches/measure/trim.py took the first sample over 1 mV
as the ramp's start, and the supply's 1 ns step at 0.2 us kicks the pin, behind its 2 kohm, to 42 mV for a
moment. Fix: the ramp starts at the last sample under 1 mV before the pin reaches half its top; the
known-answer case tests/cases/trim_dc_0.dat carries such a kick.

**trim walk: a code's window read the next code.** The walk's known-answer case switches its code column at
exactly the end of each hold, and the window closed on that sample. Fix: each window closes 10 ns before the
next code's edge (as a 1 ns edge in the deck starts there), and the script still refuses a window whose code
column differs from the schedule (tests/cases/trim_walk_skew.dat).

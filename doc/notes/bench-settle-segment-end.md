# Start-up bench: the brown-out's falling edge was read as a supply still moving

What failed: a signoff run of startup_step at tt gave no figure in any of its 10 seeds: the settle
script reported that the stimulus still moved in the last 10 us of the power-on segment, so the final value
would be taken mid-ramp.

Cause: a segment ran from the supply reaching min(3.0 V, vdd) to its next fall below that level. The 1 ns
brown-out edge from 3.3 V passes through 3.3-3.0 V in a fraction of a nanosecond, and the simulator's first
samples on it were still above the level, so they closed the segment and looked like supply movement.

Fix: in benches/measure/settle.py a segment now closes at the end of the stimulus's plateau, its last sample
at the segment's top value. The brown-out known-answer case (tests/cases/settle_brownout.dat) still gives
3 tau ln 100, and the moving-ramp case is still refused. startup_step then gave 0.90-0.93 us at tt (`signoff sim signoff/pudgem.toml startup_step --corner tt`, 10 seeds, 2026-12-25).

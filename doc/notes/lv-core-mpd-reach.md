# lv core: a W/L 1 pull-down reached too little at slow_cold

What failed: with MPD 1u/1u, EN rising at slow_cold (startup_enable, dbg_enable.sp) took 2.4-2.5 us: VPG was
pulled only to 0.67 V (MP2 then carries ~3 uA), VNC charged slowly through the cascode bias's copy and VNG
took 2 us to reach its level. The 1 ns supply step took 2.0 us.

Cause: at 1.08 V and -40 C MPD's |Vth| is ~0.55 V, so with VX at 0 its reach ends near 0.67 V. Widening MKD
and MSW (the return path) changed nothing; MPDC alone (2u) changed nothing.

Fix: MPD 2u/1u (W/L 2). Slow_cold now 1.42 us (step), 1.69 us (enable), 1.62 us (forced); the pull-down after
settling is 4.0 nA at ff/125/1.32, the worst point of the grid (limit 10 nA).

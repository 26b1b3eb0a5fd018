# Core: the detector's output node stalled ngspice on 1 ns supply steps

What failed: after the dead-core detector was added, startup_step at fast_hot (8 of 10 seeds) and later
at tt (7 of 10) stopped with "Timestep too small ... trouble with node xdut.xcore.dead" at the brown-out
restart, where VDD returns in 1 ns (signoff sim startup_step, one corner at a time).

Cause: `dead` had only junction and gate-edge capacitance (a few fF) between a long, weak pull-up and the
gate of XMXR; on a 1 ns supply edge the node moved by volts in picoseconds.

Fix: XMCD, an NMOS gate capacitor of 4u x 4u (~40 fF) from `dead` to VSS. A 2u x 2u one still failed at
tt. The detector's rise time grows to about 0.1 us, which the start-up rows absorb (startup_step 1.14 us
at slow_cold after the fix, same runs).

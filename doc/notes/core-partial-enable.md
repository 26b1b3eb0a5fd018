# Core: a partial EN level parked the rails without resetting VX (R12)

What failed: the park switches on VPG and VPC took EN directly, VX's reset and VNG's park took ENB from
the input inverter. An EN level between that inverter's threshold and the PMOS switches' threshold
parked the rails and left VX high: at slow_cold an EN dip from 3.0 V to 1.8 V for 200 ns took 5.23 us
to settle after EN returned (design review R12).

Cause: two thresholds on one input.

Fix: EN goes through the input inverter (ENB) and a buffer (ENI); every PMOS park switch, here and in
pudgem_casbias, takes ENI, every NMOS one takes ENB, so all of them act at the input inverter's single
threshold. The dead-core detector of core-vx-memory.md also resets VX whenever the core dies, whatever EN
did. Runs: the whole generator with EN dipping to 0, 1.5, 1.8 and 2.0 V for 1 ns, 20 ns and 200 ns from
the running state at tt, slow_cold, fast_hot and tt at -40 C/3.0 V (plain ngspice decks outside the
repository): worst 1.11 us. The extended startup_enable row repeats the case in signoff.

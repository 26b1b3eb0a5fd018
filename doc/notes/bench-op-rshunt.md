# loop_gain and noise: the 1.2 V generator's operating point at slow_cold

**Seen.** `signoff run signoff/pudgem_lv.toml` (schematics, 2026-12-26): loop_gain and noise gave no figure at
slow_cold. The deck's own check printed "OUT1: 6.42819 uA settled in the transient, 0.00014391 uA at the
operating point": Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice's
transient fallback landed on the zero-current state.

**Cause.** In the running state some nodes carry no current and are held by leakage alone, at ss and -40 C
(femtoamperes): the start-up's return kd (MKD, a diode with nothing through it once the pull-downs are off),
the pull-downs' drains. With the PSP devices compiled by OpenVAF, no gmin reaches those nodes, so the
Jacobian is singular there and every stepping method fails; the fallback has no start-up kick and stays at
zero current. `.nodeset` on the four rails did not help (run by hand on the same deck); nor did ngspice's
optran with its own times.

**Fix.** Both decks set `.option rshunt=1e12`: 1 Tohm from every node to ground, 1 pA at 1 V against the uA of
every branch. Source stepping then converges on the running state (OUT1 6.42819 uA at the operating point and
in the transient) and loop_gain reads 0.546 at slow_cold. The deck's own check (the operating point's OUT1
within 1 % of the transient's) still decides whether a figure is printed. On pudgem the two rows gave the same
figures with and without it (loop_gain 0.5983..0.6153, noise 3.49..5.42 pA/rtHz over the three corners).

# Benches: operating points reached only by ngspice's transient fallback

## Forced-rail benches
What failed: startup_forced and startup_forced_vpc asked for an operating point with VDD up and the rails
held by bench switches; Newton, gmin stepping and source stepping failed (a singular matrix at an rppd inner
node of RS, which carries nothing there), and ngspice fell back to its transient operating point.

Cause: the held state of a self-biased core is a hard DC problem, and the default iteration limits ran out.

Fix: the decks never ask for that point. The supply starts at 0 V and the rails are held while it steps up,
so the transient reaches the held state itself; itl1 and itl2 are 500 ([spice] options in pudgem.toml).

## startup_dc
What failed: `signoff sim signoff/pudgem.toml startup_dc --corner slow_cold` (10 seeds, 2026-12-25) logged
"Transient op started" 3 to 8 times in each seed's run.log, and tt did in 8 of 10 seeds. Traced point by point
(slow_cold seed 5), the fallbacks sat at VPG = 2.13 and 2.22 V, where the start-up latch (VX, MPD, the MKS
sink) flips; at 2.5-2.6 V, where VNG collapses and VNB floats with VNC at 0 V; at the first point of the down
sweep (VPG = VDD); and, forcing VPC, at 2.29, 2.63 and 3.42 V. Steps of 1 mV instead of 5 mV left them.

Cause: the bench, not ngspice. Through 1 ohm the probe held VPG (or VPC) stiff, and the rest of the circuit
has its own positive loops, so the forced characteristic is S-shaped: at a fold the branch being followed
ends, Newton from the last point has nothing near to converge to, and ngspice restarts the point from
scratch (gmin, source stepping, transient). Finer steps can't cross a fold.

Fix: each probe drives its rail through 25 kohm. Along the characteristic the probe's own voltage,
V + R·I, then rises monotonically, so the sweep follows the whole curve, middle branch included, with no
fold; the operating points are where the probe's current is zero, which a series resistor does not move.
The resistance must exceed 1/|dI/dV| on the latch's middle branch and stay below 1/|dI/dV| where the
current falls as the rail rises: 10.5-62 kohm at slow_cold (seed 5), 5-69 kohm at tt and 3-70 kohm at fast_hot
(seed 1). In all 30 runs of `signoff sim signoff/pudgem.toml startup_step startup_ramp10 startup_ramp100
startup_forced_vpc startup_dc --corner tt,slow_cold,fast_hot` (2026-12-25) no run.log holds "Transient op",
and a point-by-point trace of each run (libngspice, outside the repository) shows every point converging by Newton from the one before, except
the first point of each sweep: that is an operating point from scratch, which ngspice reaches by gmin
stepping (Newton on a circuit with a shunt conductance that it lowers to nothing). op_count is 1 in all 30.

## startup_dc with the drawn core
What failed: with the core that carries the dead-core detector (drawn, extracted), the same bench logged no
transient fallback in its 30 runs, but the trace showed 3 to 6 points a seed at slow_cold, 0 to 2 at tt and
none at fast_hot where Newton from the point before failed and ngspice solved the point afresh by gmin
stepping (`signoff sim signoff/pudgem.toml startup_forced startup_enable startup_upset startup_dc --corner
tt,slow_cold,fast_hot`, 2026-12-25, after `make layout`). They sit where VPG's probe reaches 2.14-2.15 V and
VPC's 2.19-2.44 V (slow_cold seed 7): the detector's output `dead` jumps from 0.14 to 0.75 V and VX from 1.62
to 1.0 V between two points, after which VNG is held at the detector's threshold and VPG at 2.079 V.

Cause: a fold of the circuit, not of the simulator: the detector resets VX, and VX's own latch (MKS mirrors
the pull-down current back onto VX) snaps; the probe's current hardly changes across it, so no probe
resistance parametrizes it. Steps of 0.2 mV and probe resistances of 10, 15, 40 and 60 kohm left the fold
in place (slow_cold seed 7, VPG up).

Fix: none yet. op_count stays 1 in all 30 runs, and the point found at each fold lies on the branch the
sweep goes on to follow (seed 7, VPG up).

# Benches: operating points reached only by ngspice's transient fallback

What failed: signoff noted that startup_forced, startup_forced_vpc and startup_dc reached an operating point
only by ngspice's transient fallback (after Newton, gmin stepping and source stepping failed), so a node could
float or be unsettled. In the forced benches it was the first point, with VDD up and the rails held by bench
switches; the logs showed a singular matrix at an rppd internal node of RS, which carries no current there.

Cause: the held state of a self-biased core is a hard DC problem: MN1/MN2 and RS carry nothing, the start-up
pull-downs fight the bench switches, and the default iteration limits (itl1, itl2) ran out before Newton
converged.

Fix: the forced benches no longer ask for that point. They hold the rails from t = 0 with the supply at 0 V,
step VDD up in 1 ns at 0.2 us, hold to 5 us and then release, so the held state is reached by the transient
itself; no run of either bench falls back at any corner since. The configuration also raises itl1 and itl2 to
500 ([spice] options).
startup_dc still falls back. In the whole signoff run named in README.md, this happened at 3 to 8 sweep
points in each of the 10 slow_cold seeds, at 1 to 3 points in 8 of the 10 tt seeds, and at none at
fast_hot. In tt seed 1 the fallback is at the first point of the VPG-down sweep (VPG = VDD). In a rerun of
slow_cold seed 1's deck, the VPC-forced sweep also switches between two branches at VPC = 2.57-2.65 V (states
1.36 V apart, cascodes barely on, a non-zero forcing current on both).
A fallback's state is only the starting guess for the next sweep point, which Newton solves in the ordinary
way. benches/measure/opcount.py checks that each sweep covers its whole range and refuses one that stopped
early. In that run all 120 sweeps (4 at each of 30 corner-seeds) cross zero exactly once, at the running
point. The signoff note stays on record for this bench; a sweep that needs no fallback is still open work.

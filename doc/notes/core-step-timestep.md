# Core bench: the 1 ns supply step aborted and read as a dead core

What failed: the first tt run of the 1 ns supply step printed a settled current of 0.6 nA, which
looked like a core stuck at zero. fast_hot's step, and the forced-low release with 10 ohm bench
switches, also stopped.

Cause: ngspice stopped with 'Timestep too small' (trouble at VPC, later at the MSP/MSPC join)
just after the edge, and the measurement read the truncated waveform as a final value. The
kit's cap_cmim has a 55 mohm series resistor, so its time constant is femtoseconds. Stiff
nodes like this, with a 20 ns maximum step and a 1 ns edge (or an ideal switch closing onto a
rail through 10 ohm), leave the step control no room.

Fix: in the core's block bench, not the circuit: tran with a 0.1 ns print step and a 10 ns maximum step.
Bench switches of 200 ohm. The core's own bench script rejected any run whose log said 'aborted' or
'Timestep too small' rather than reading its last sample; the project's measurement scripts
(benches/measure/settle.py, ripple.py) likewise refuse a waveform that ends before the deck's
stop time. Every run since has gone to its stop
time at tt, slow_cold and fast_hot.
The project's start-up benches (benches/startup_*.sp: gear, a 20 ns maximum step, 10 ohm bench
switches) have run to their stop times at tt, slow_cold and fast_hot in every signoff run so far.

Figures here come from the core's block bench (plain ngspice decks with stand-ins for the other blocks, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.

# startup_dc on pudgem_lv: every sweep began from ngspice's transient fallback at slow_cold

**Seen.** In `make test` on the schematics (CI run of commit 91e9198), startup_dc of pudgem_lv at slow_cold gave
op_count = 1 in all 10 seeds, but every DC sweep's first operating point came from ngspice's transient fallback,
which signoff notes as a node that may float or be unsettled. Rerun by hand on the deck of
`signoff sim signoff/pudgem_lv.toml startup_dc --corner slow_cold --samples 2` (seed 1, ngspice-45, one
thread, 2026-12-26): at the first point of the first sweep (VPG forced towards 0 V through 25 kohm) dynamic gmin
stepping, true gmin stepping and source stepping all failed, and the rppd model warned at every RS strip that
its internal voltages V(i1,c) and V(i2,c) passed its vmax, which the kit sets at 9.9e9 V: Newton's iterate had
run away to gigavolts. pudgem's lost seed 231 of startup_enable showed the same signature at RS
(doc/notes/bench-enable-parked-op.md).

**Cause.** Nodes held by leakage alone, with no gmin. The kit's MOS (PSP) and rppd models are compiled by
OpenVAF and add no gmin to their junctions, as SPICE's own models do. At ss and -40 C, the start-up's return kd
(MKD, a diode with nothing through it once the pull-downs are off) and the pull-downs' common drain pd (joined to
kd by MSW) carry nothing in the running state; their only conductance is femtoamperes of junction leakage, so
a Newton step there (residual over conductance) is enormous, and the runaway reaches every node the step
touches, RS's internal nodes among them. The state is legal and the circuit is right: a disconnecting start-up
carries no current once the core runs, so these nodes have no current to hold them.

**Fix, in the bench.** benches/startup_dc.sp sets `.option rshunt=1e12`: 1 Tohm from every node to ground, the
1e-12 S that SPICE's gmin puts across every junction, 1 pA at 1 V against the 1 nA within which the count takes
the forcing current as zero. loop_gain and noise set the same for the same nodes (doc/notes/bench-op-rshunt.md).
The circuit is unchanged: a bleed into kd would be a start-up current that flows while the core runs.

**Runs** (the deck of this fix, signoff 1.6c, ngspice-45, 2026-12-26):
- seed 1 at slow_cold by hand, as above with the option: dynamic and true gmin stepping fail, source stepping
  completes, no transient fallback; the sweep's values are those of the fallback's run (VPG 0.5147 V at the
  first point in both).
- `signoff sim -j 2 signoff/pudgem_lv.toml startup_dc` (schematics, the row's 10 seeds at tt, slow_cold and
  fast_hot): 30 runs, op_count = 1 in each, no run log with "Transient op started"; vpg_op_v 0.7633..0.7657 /
  0.5947..0.5972 / 0.9427..0.945 V.
- `signoff sim -j 2 signoff/pudgem.toml startup_dc` (pudgem, its blocks extracted): 30 runs, op_count = 1, no
  transient fallback; vpg_op_v 2.2994..2.3027 / 1.9531..1.9561 / 2.6267..2.6309 V.
The run on pudgem_lv's extracted blocks is `make test`'s (README, results of the 1.2 V variant).

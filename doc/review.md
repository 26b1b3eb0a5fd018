# Pudgem design-review table

The project's own record of the findings of the plan's design review (R1-R10), of a later review of the
plan (P1) and of the review of the landed netlists (R11-R14). Each row names the test or run that shows the finding closed, and the figure it gave. Unless a
row says otherwise, figures come from the whole `signoff run signoff/pudgem.toml` of 2026-12-25 (signoff 1.6c,
ngspice-45, the design sources and benches of commit 44a142f), the same run as README.md's table. They are
on the schematic: no block is drawn yet. "Closed" means the named run met the row; the extracted core still
has to repeat each row once it is drawn.

| id | finding (in short) | test or run | figure | closed |
|---|---|---|---|---|
| R1 | cascode-bias diodes scaled twice, leaving MO_k, the bank reference and MP1/MP2 in triode | row `headroom` (project row, >= 50 mV): \|Vds\| - \|Vdsat\| from the PSP model's vds and vdss for every stacked device, at every corner; diodes at 1/17 (VPC) and 1/22 (VNC) of the biased device's density | least margin 109 mV tt (xoutbank.xmnr), 89 mV slow_cold (xmnr), 93 mV fast_hot (xmnrc) | yes |
| R2 | MN2's drain is VPG, so its DIBL and CLM reach the core current; line regulation and the model's K | row `linereg` at all three corners (MN1/MN2 at L = 8 um); the model's share comes with the model (pending) | 0.61% tt, 0.70% slow_cold, 0.47% fast_hot (limit 1%; the architecture's 0.5% budget is exceeded at tt and slow_cold) | yes for line regulation; model part pending |
| R3 | overdrives grow ~1.6x at fast_hot while Vth falls: headroom sized at tt fails there | row `headroom` at every corner; row `gmr` at fast_hot | headroom 93 mV at fast_hot, 89 mV at slow_cold; gm·R at fast_hot -2.6% to +3.0% | yes |
| R4 | the noise bench could not measure current noise, and its .op could leave the core off | bench `noise`: a noiseless CCVS (hsense) reads the load source's current; the .op OUT1 current must match the transient's within 1% or no figure is printed. Known answers (tests/test_noise_path.py, in ngspice): a 99 k + 1 k resistor loop gives 4kT/R; the kit's rppd makes thermal noise | op and transient OUT1 agree to the printed digits at every corner (9.9576, 7.6506, 14.6121 uA); resistor case 0.407137 pA/rtHz against 0.407137 expected; rppd case 1.4246 against 1.4244 pA/rtHz (pytest runs of 2026-12-25) | yes (method); the stretch row itself is missed, see R10 |
| R5 | start-up budget counted small-signal C/gm only, not the slews of decoupled rails; VPC starts at VDD and blocks the cascodes | the five start-up rows at slow_cold, 10 seeds each; cmim 2 pF on VPG and VNB, 0.39 pF on VPC and VNC; MPDC also drags VPC low | slow_cold worst: step 1.40 us, ramp10 0, ramp100 0, enable 1.41 us, forced 1.41 us (limit 5) | yes |
| R6 | VX starts high after EN, a forced hold or a 1 ns step, so MPD has little overdrive left | rows `startup_enable`, `startup_forced`, `startup_step` at slow_cold. The plan's EN-gated weak sink pumped VX up on every edge (doc/notes/core-vx-sink-pumping.md). It is replaced by a sink that mirrors the pull-down's own current, plus a hold capacitor on VX (doc/notes/core-early-release.md) | 1.41, 1.41, 1.40 us at slow_cold | yes |
| R7 | shut-off margin is smallest at ff, -40 C, 3.6 V, not at fast_hot | row `pulldown` at -40 and 125 C, 3.0 and 3.6 V at every corner; `gmr`'s ff/-40 C/3.6 V point | pull-down 0.0129 nA at fast_hot/-40 C/3.6 V, worst 0.0604 nA at fast_hot/125 C/3.6 V (limit 50); gm·R at ff/-40/3.6 +3.01% | yes |
| R8 | a one-way VPG sweep misses a blocked state held by the MP1C -> VNG -> casbias copy -> VPC loop | row `startup_dc`: VPG forced and swept up and down, then VPC forced and swept up and down with VPG free; benches/measure/opcount.py merges the zero crossings. Known answers (tests/test_measure.py): one, two and three crossings, a zero at the sweep's end, one point seen by three sweeps, a sweep that stopped early (refused) | op_count = 1 at every corner and seed (30 runs); all 120 sweeps cross once. Since then the probes drive through 25 kohm, and every sweep point converges by Newton with no transient fallback (doc/notes/bench-transient-op.md): op_count = 1 in all 30 runs of `signoff sim signoff/pudgem.toml startup_step startup_ramp10 startup_ramp100 startup_forced_vpc startup_dc --corner tt,slow_cold,fast_hot` (2026-12-25), VPG at the point 2.299-2.304 V tt, 1.952-1.957 V slow_cold, 2.626-2.633 V fast_hot. With the drawn core (R11-R14 runs below): op_count 1 in all 30, no transient fallback, but its dead-core detector adds a fold that ngspice crosses by gmin stepping at 0-6 points a seed | yes |
| R9 | t_settle's reference and final value were fragile (touch-only supply, moving ramp, wrong state) | benches/measure/settle.py, known-answer waveforms in tests/cases/: touch-only supply, late start after a touch, moving ramp (refused), wrong non-zero state (refused), stuck at zero (refused), never settles (refused), brown-out (worse start), a run cut short (refused) | 32 unit tests pass (`make test`); the slow_cold ramp rows read 0 us with vdd = 3.0 V only touched | yes |
| R10 | the core's thermal noise at 10 uA with a 1:1 copy is above the 3 pA/rtHz stretch limit | bench `noise` (stretch) and row `iq`; core at 20 uA a branch with a 2:1 copy | iq 56.6 uA at tt (limit 70); noise 4.27 pA/rtHz tt, 3.54 slow_cold, 5.50 fast_hot (limit 3). The bank alone gives 2.33 pA/rtHz at tt (output bank's block bench, doc/notes/outbank-mismatch-area.md) | no: the stretch row is missed and stands in signoff/pending |
| P1 | start-up can shut itself off while the cascode rail still holds the core at zero current (MSP gated by VPG alone raises VX though the core carries nothing) | MSP has its own series cascode on VPC (XMSPC in pudgem_core), so VX rises only when the core can conduct. Project row `startup_forced_vpc`: VPG forced low, VPC at VDD, VNG at VSS, then released, 10 seeds at every corner. On the core's block bench, with that cascode removed, the forced-low release at slow_cold stayed at zero current (VX 2.97 V, VPC at VDD) | 0.92 us tt, 1.02 us slow_cold, 0.86 us fast_hot (limit 5) | yes |

Rows R11-R14 come from the review of the landed netlists (design-review.md). Their figures are from
`signoff sim signoff/pudgem.toml startup_forced startup_enable startup_upset --corner tt,slow_cold,fast_hot`
(2026-12-25, worst over the 10 seeds), first with the core of commit 55c5502 on the schematic, then with the
drawn core (extracted, after `make layout`) that carries the re-arm and the buffered enable, with startup_dc
in the same command; R14's from `signoff sim signoff/pudgem.toml startup_step startup_ramp10 startup_ramp100
startup_forced_vpc pulldown gmr linereg psr iq headroom noise mismatch iout loop_gain --corner
tt,slow_cold,fast_hot` of the same day. The benches feed VDD through 1 ohm, drive EN from a logic output and
carry the wire loads of the cascode bias and the output bank.

| id | finding (in short) | test or run | figure | closed |
|---|---|---|---|---|
| R11 | after the core collapses from the running state, VX keeps its charge and the start-up waits for it | row `startup_upset` (project row): VPG, VNG, VPC forced alone and all three together for 50 ns, 300 ns and 1 us from the running state, each release a start; row `startup_forced` also forces VPG and VNG for 0.3 us at 20 us. Fix: the core's dead-core detector resets VX (doc/notes/core-vx-memory.md) | before the fix: upset 3.24 us tt, 8.18 us slow_cold (all three rails, 50 ns), 2.28 us fast_hot; forced 3.00, 8.00, 2.05 us. Drawn core with the fix: upset 1.21, 1.29, 1.26 us; forced 1.12, 1.21, 1.11 us (limit 5) | yes |
| R12 | park switches gated by EN, VX's reset by ENB: an EN level between the two thresholds parks the rails without resetting VX | row `startup_enable`: EN dips from the running state to 1.8 V, 2.0 V and 0 V, each 1 ns, 20 ns and 200 ns at its floor, timed from EN's return. Fix: one buffered enable for every park switch (doc/notes/core-partial-enable.md) | before the fix: 2.51 us tt, 5.50 us slow_cold (1.8 V for 200 ns), 1.87 us fast_hot. Drawn core with the fix: 1.12, 1.13, 1.15 us (limit 5) | yes |
| R13 | the forced-rail rows held the rails from t = 0, so VX was never charged when the core died | as R11 | as R11 | yes |
| R14 | an ideal 0 V source in the top cell | the top cell returns SUD to VSS by a wire; the pulldown bench wires the leaf cells with its own probe | pull-down 0.122 nA worst (slow_cold, 125 C, 3.6 V; limit 50), drawn core | yes |

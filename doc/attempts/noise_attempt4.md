# Output current noise at 10 kHz, attempt 4: PMOS and bank-sink degeneration within the trim's headroom, a quarter-W/L core pair, half the plates

Stretch row `noise` (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). The breakdown of the
design it starts from, the trade over all five attempts and the decision stand in the summary beside this
record (doc/attempts/noise.md).

## Run

Bounds of these attempts: every start-up row (startup_step, _ramp10, _ramp100, _enable, _forced,
_forced_vpc, _upset) at most 3.0 us at every corner over its 10 fixed seeds (three fifths of the 5 us limit),
every other row met (headroom at codes 0, 7 and 15, linereg, psr, iq at most 70 uA at tt, loop_gain, pulldown,
gmr). Each design was run on schematics, copies of the three leaf cells, with
`sh sweeps/noise_attempt.sh DIR OUT full` (every row of sweeps/noise_attempt.toml at every corner of its row,
start-up rows with their 10 fixed seeds, three runs at a time, one ngspice thread a run), on 2026-12-25,
signoff 1.6c, ngspice-45. "Before" is the same record on the cells of commit 4b29349 (`git show
4b29349:spice/...` into build/noise/head; run 2026-12-25, same tools). The benches are those of the tree
while the runs went (commits 4b29349 to ce02c13 landed meanwhile); of the benches these runs use, only
benches/gmr.py changed (5fd6e4d: MN1's own current instead of twice OUT1), and the "before" gmr row rerun on
it gives the same figures (-3.91 % .. +2.98 %). The attempt folders are build/noise/a4, build/noise/a5 and
build/noise/keep (not committed).

Two tools were added for these runs. sweeps/noise_headroom.py is benches/headroom.py with one change: a
PMOS on VPG whose source reaches VDD through an rppd counts as "on VDD" (the bench otherwise finds no core
mirror once it is degenerated and stops); on undegenerated cells it finds the same devices and the same figure
(0.0715 / 0.0573 / 0.0539 V "before"). sweeps/noise_op.py gives the noise bench's figure where its .op falls on
the zero-current state: on the schematics of 4b29349 at slow_cold gmin and source stepping stop at a singular
rppd inner node, ngspice's transient fallback lands on the dead core, and the bench rightly prints nothing.
The script reruns the same deck with the transient's settled rails as .nodeset; the bench's own check (the
operating point's OUT1 within 1 % of the transient's) still decides. "Before" at slow_cold is 3.533 pA/rtHz
by it (OUT1 7.748 uA in both).

## Design, change and result

Change, device by device (cells in build/noise/a4):
- pudgem_core: XMP1 and XMP2 sources on s1, s2, each through rppd w=1u l=97u (25 kohm, XRD1, XRD2) to VDD;
  start-up sense copy XMSP through rppd w=0.5u l=486u (250 kohm, XRDS). XMN1, XMN2A-D w=15u l=16u (was
  30u/8u); RS strips XRS1-4 w=2u l=24.2u (was 13.6u; OUT1 9.99 uA at tt); XMDN w=3u l=16u (1/5 of MN1).
- pudgem_casbias: XMPCP through rppd w=0.5u l=389u (200 kohm, XRPC); the VPC diode XMPV through rppd w=0.5u
  l=466.8u (240 kohm, XRPV; 200 kohm left MP1 and the series segments 0.047 V at slow_cold); XMNV w=1.875u
  l=16u (1:8 of MN1); the VNC diode XMND through rppd w=0.5u l=56.3u (29 kohm, XRND).
- pudgem_outbank: XMPO through rppd w=1u l=246.5u (63.5 kohm, XRPO); every unit finger of the segments over
  its own rppd w=0.5u l=801u (412.5 kohm; nine: segment 3 two, segment 2 one, segment 1 two in series, segment
  0 four in series); XMNR and each XMO_k over rppd w=1u l=38.8u (10 kohm, XRNR, XRO1-4); XMOC1-4 w=60u l=1u
  (was 20u), XMNRC w=51u (0.85 x); XCPG and XCNB w=l=25.8u (1.0 pF, was 2.0).
- Every added rppd has its substrate terminal on VSS, as RS does.

Area: gate +194 um² (the cascodes), rppd +5020 um² (the segments' 3600), cmim -1330 um².

| row | tt | slow_cold | fast_hot | before (4b29349): tt / slow_cold / fast_hot |
|---|---|---|---|---|
| noise, pA/rtHz (at most 3) | **2.51** | **2.01** | **3.32** | 4.25 / 3.53 / 5.48 |
| headroom, V (at least 0.05; codes 0, 7, 15) | 0.072 | 0.056 | 0.056 | 0.072 / 0.057 / 0.054 |
| linereg, % (at most 1) | 0.22 | 0.23 | 0.35 | 0.61 / 0.70 / 0.47 |
| psr, % (at most 2) | 0.53 | 0.70 | 0.28 | 0.52 / 0.66 / 0.38 |
| loop_gain (at most 0.8) | 0.63 | 0.61 | 0.65 | 0.60 / no figure / 0.62 |
| iq, uA (at most 70; tt) | 60.03 | | | 60.26 |
| pulldown, nA (at most 50; -40 and 125 C, 3.0 and 3.6 V) | | | 0.053 (worst) | 0.060 |
| gmr, % (within 10) | | -4.23 .. +3.42 | | -3.91 .. +2.98 |
| startup_dc, points (1) | 1 | 1 | 1 | 1 / 1 / 1 |
| startup_step, us | 1.88 | 2.40 | 1.89 | 1.10 / 1.52 / 1.12 |
| startup_ramp10, us | 0.22 | 0.63 | 0.12 | 0 / 0 / 0 |
| startup_ramp100, us | 0 | 0 | 0 | 0 / 0 / 0 |
| startup_enable, us | no figure (5 of 10 seeds) | 2.41 | 1.85 | no figure (3 of 10) / 1.53 / 1.17 |
| startup_forced, us | no figure (10 of 10) | no figure (10 of 10) | no figure (10 of 10) | 1.20 / 1.51 / 1.17 |
| startup_forced_vpc, us | 2.27 | **2.66** | 1.98 | 1.06 / 1.15 / 1.00 |
| startup_upset, us | no figure (10 of 10) | no figure (10 of 10) | no figure (10 of 10) | 1.23 / 1.29 / no figure (6 of 10) |

Start-up is the worst of the 10 seeds. "No figure": ngspice stopped ("timestep too small") in that many
seeds, and the row is not met until it runs. In startup_forced and startup_upset every seed stops within 1 ns
of the bench's 10 ohm switch closing on VNG from the running state (20.0006 us, 57.0006 us); "before" stops
the same way in 6 seeds of startup_upset at fast_hot (at 155.001 us), and both designs' startup_enable at tt
stop in the transient operating point at t = 0. Each of the attempt's changes alone, the PMOS degeneration or
the new pair, makes the VNG switch fail; the sinks' degeneration and the smaller plates alone do not
(single-seed reruns, build/noise/tst). A diagnostic, not the rows: the same decks with the bench's switch at
100 ohm instead of 10 run in every seed and give 1.84 / 2.40 / 1.82 us (startup_forced) and 1.92 / 2.36 /
2.06 us (startup_upset), under 3.0 us. The trim's range holds with the per-unit resistors: codes 0 / 15 at
-21.45 % / +24.50 % of code 7 at tt (before -21.63 % / +24.64 %), -21.42 % / +24.47 % at fast_hot.

What is left at fast_hot (11.0 pA²/Hz): MN1 2.56 (56 % flicker), RS 1.74, XRD2 + XRD1 2.05, the sinks'
resistors 1.45, MNR + MO1 1.10, MN2 0.85, MP2 + MP1 0.83, XRPO 0.24. The row needs 2.0 more.

# Output current noise at 10 kHz, attempt 5: attempt 4 with the PMOS cascodes in their own wells, 0.7 V of PMOS drop, a higher-overdrive pair and quartered plates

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

Hand analysis. The PMOS resistors (2.05) and the mirrors (0.83) fall by ~0.7 with 0.7 V of drop instead of
0.5, which attempt 4's headroom at fast_hot (MP1 against XMNV through VPC) does not allow; the cascodes' wells
on their sources give it (~0.5 V of VPC). A pair at 13u/18.5u (the same area as 15u/16u, W/L 0.70 against
0.94) takes ~0.5 from MN1, RS and MN2 at a further ~0.2 V of VNG. Quartered plates pay for the start-up.
Estimate ~9.2 pA²/Hz (3.03 pA/rtHz) at fast_hot.

Change from attempt 4 (cells in build/noise/a5):
- PMOS drop 0.7 V: XRD1, XRD2 l=135.8u (35 kohm), XRDS l=679.5u (350 kohm), XRPC l=543.6u (280 kohm), XRPO
  l=345u (88.9 kohm), the nine segment units l=1121u (577.5 kohm).
- Each PMOS cascode's bulk on its source (its own n-well): XMP1C, XMP2C, XMSPC (core), XMPCC (casbias),
  XMPOC, XMSC0-3 (bank); the VPC diode XMPV's bulk on its source spv.
- XMN1, XMN2A-D w=13u l=18.5u, RS strips l=27.5u; XMDN w=2.6u l=18.5u; XMNV w=1.625u l=18.5u.
- XCPG and XCNB w=l=18.25u (0.5 pF).

Area: as attempt 4 plus rppd 1820 um², cmim -670 um², and nine n-wells.

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| noise, pA/rtHz | **2.36** | **1.88** | **3.11** |
| headroom, V | 0.073 | 0.056 | 0.054 |
| linereg, % | 0.25 | 0.23 | **11.07 (missed)** |
| psr, % | 0.71 | 1.01 | 0.41 |
| loop_gain | 0.63 | 0.61 | 0.66 |
| iq, uA | 59.87 | | |
| pulldown, nA | | | 0.050 (worst) |
| gmr, % | | -7.64 .. +3.57 | |
| startup_step, us | 2.13 | 2.58 | no figure (7 of 10) |
| startup_ramp10, us | 0.87 | 0.84 | 1.54 |
| startup_ramp100, us | 0 | 0 | **10.25 (missed)** |
| startup_enable, us | no figure (1 of 10) | no figure (6 of 10) | 2.19 |
| startup_forced_vpc, us | 2.06 | 2.41 | 1.66 |
| startup_forced, startup_upset | no figure (10 of 10 at each corner) | | |

Result: 3.11 at fast_hot, 9.7 pA²/Hz against the estimated 9.2 (the drop took 0.66 of attempt 4's 11.0, the
pair 0.57); and the design fails at fast_hot's process and temperature at 3.0 V: linereg 11.1 %, and on the 100 us ramp the
outputs are within 1 % only 10.3 us after VDD crosses 3.0 V. The headroom row runs each corner at its own
supply (3.6 V at fast_hot) and does not see it: at 3.0 V the 0.95 V of PMOS drop at fast_hot leaves MN2 and
MP1C out of saturation. gm·R also moves further over temperature (-7.6 % at slow_cold, 125 C, 3.0 V).
Not a design; recorded for the trade.

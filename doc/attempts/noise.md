# Output current noise at 10 kHz: five recorded attempts

Stretch row `noise` (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). Design sources of commit
9d7622e: 4.27 pA/rtHz at tt, 3.54 at slow_cold, 5.50 at fast_hot. Three attempts were made on copies of
the three leaf cells (made in build/noise/a1..a3 and not kept: each change is given below device by
device), each run through `sweeps/noise_attempt.toml` (the benches of signoff/pudgem.toml on
the cells in the folder given by `-D cells=`), with `sh sweeps/noise_attempt.sh DIR OUT`, on 2026-12-25
(signoff 1.6c, ngspice-45). Each cost figure is signoff's own for that row; start-up is the worst of the
rows' 10 fixed seeds at slow_cold. The "before" figures are the same record on spice/ as it stands
(`sh sweeps/noise_attempt.sh spice OUT`, same day).

Attempts 4 and 5 (below, in their own section) were made on the design with trim pins, commit 4b29349,
under a tighter bound: every start-up row at most 3.0 us at every corner over its 10 seeds, every other row
met, headroom at codes 0, 7 and 15.

**Outcome of attempts 1-3: no attempt meets 3 pA/rtHz at all three corners.** The best is attempt 3: 2.43 (tt), 1.99
(slow_cold), **3.14 pA/rtHz (fast_hot)**, with every row that was run still met. Attempt 2 meets the row at
tt (2.77) and slow_cold (2.28) but not at fast_hot (3.52). The netlists in spice/ are unchanged.

The five attempts are each their own record, beside this summary: doc/attempts/noise_attempt1.md to
noise_attempt5.md (the design, the change device by device, its table, its run). The locked limits mark the
row out of reach on the records of attempts 3, 4 and 5; it stays printed with its figure.

## Where the noise comes from (design of 9d7622e)

Per-device breakdown at OUT1, 10 kHz (`python3 sweeps/noise_breakdown.py OUT CORNER` on the run of
`signoff sim -j 1 signoff/pudgem.toml noise --corner CORNER --out OUT`: the same deck with ngspice's
per-device noise summary; its total equals the bench's figure). Shares are of the noise power.

| device | tt, pA/rtHz | share | flicker / thermal / igig | fast_hot, pA/rtHz | share |
|---|---|---|---|---|---|
| core MP2 (mirror, diode side) | 2.40 | 31.6% | 51 / 40 / 9% | 3.16 | 32.9% |
| core MN1 (NMOS diode) | 1.58 | 13.7% | 64 / 30 / 6% | 2.05 | 13.9% |
| core MP1 (mirror) | 1.45 | 11.5% | 51 / 40 / 9% | 1.95 | 12.5% |
| bank MPO (PMOS copy) | 1.34 | 9.9% | 51 / 40 / 9% | 1.72 | 9.7% |
| bank MO1 (sink) | 1.34 | 9.9% | 38 / 50 / 12% | 1.65 | 9.0% |
| bank MNR (NMOS reference) | 1.34 | 9.9% | 38 / 50 / 12% | 1.65 | 9.0% |
| core RS (four strips) | 4 x 0.63 | 8.8% | 3 / 96 / - | 4 x 0.79 | 8.0% |
| core MN2 (four units) | 4 x 0.47 | 4.8% | 42 / 46 / 12% | 4 x 0.60 | 4.8% |
| core / bank / casbias | 3.58 / 2.33 / 0.00 | 70.3 / 29.7 / 0% | | 4.68 / 2.90 / 0.00 | 72.2 / 27.8 / 0% |

Two corrections to the breakdown the work started from: at 10 kHz flicker is about as large as channel
thermal noise (46% and 46% of the power at tt, 50% and 42% at fast_hot), so the leading devices are not
thermal-limited alone; and MNR, MO1 and MPO give 1.34 pA/rtHz each at tt, not 1.7. Thermal noise of a
device scales with gm (2I/Vov), its flicker with gm²/(W·L) = 2·µCox·I/L² at a given current: a longer
channel lowers both, a narrower one at the same L only the thermal part.

Why the core weighs so much: the beta multiplier is a positive loop of gain T = (gm2/gm1)/(1 + gm2·RS).
With K = 4 and gm1·RS = 1 (so gm2 = 2·gm1), T = 2/3, and a noise current i_n injected in the PMOS mirror
appears in the branch as i_n/(1 - T) = 3·i_n; the 1:2 copy halves it, so each core device reaches OUT1
at 1.5 times its own noise current. MP2's thermal part checks this: gm = 108 uS at 19.9 uA, (2/3)·4kT·gm
gives 1.09 pA/rtHz, x1.5 = 1.64; the breakdown gives 1.52.

## What would close the row

What is left at fast_hot after attempt 3 is spread over the core's NMOS side, the degeneration resistors
themselves (4kT/R) and the bank's sinks; each further step is the same trade again: larger drops on the
PMOS and NMOS resistors (the sinks' drop is bounded by MOC_k's 0.07 V at fast_hot, the PMOS drop by the
casbias copies' resistor area), or a longer core pair (start-up at slow_cold, now 3.4 us of 5). A rail
filter between core and bank does not fit: attenuating 10 kHz needs a time constant over 16 us on VPG,
against the 5 us start-up limit.

## Attempts 4 and 5: the design with trim pins (commit 4b29349)
**Outcome: neither attempt meets 3 pA/rtHz at fast_hot within the bounds.** Attempt 4 gives 2.51 / 2.01 /
**3.32** pA/rtHz (tt / slow_cold / fast_hot) with every start-up row that gave a figure under 3.0 us (worst
2.66 us, startup_forced_vpc at slow_cold) and every other row met; startup_forced and startup_upset give no
figure on its cells (ngspice stops, below). Attempt 5 gives 2.36 / 1.88 / **3.11** and breaks two rows at
fast_hot (linereg 11.1 %, startup_ramp100 10.3 us). A smaller change (bank sinks degenerated, their
cascodes widened, two decoupling plates quartered) lowers the noise by 4 % at every corner with every row met
and start-up no slower at slow_cold; it is given last, device by device.

### Where the noise comes from (4b29349)

Breakdown at OUT1, 10 kHz (`python3 sweeps/noise_breakdown.py OUT CORNER` on the record's noise runs; shares
of the noise power):

| device | tt, pA/rtHz | share | flicker / thermal / igig | fast_hot, pA/rtHz | share | flicker / thermal / igig |
|---|---|---|---|---|---|---|
| core MP2 (mirror, diode side) | 2.43 | 32.5 % | 51 / 40 / 9 % | 3.19 | 33.9 % | 58 / 34 / 7 % |
| core MN1 (NMOS diode) | 1.60 | 14.1 % | 64 / 30 / 6 % | 2.07 | 14.3 % | 65 / 28 / 6 % |
| core MP1 (mirror) | 1.46 | 11.8 % | 51 / 40 / 9 % | 1.96 | 12.8 % | 58 / 34 / 7 % |
| bank MNR (reference) | 1.27 | 8.9 % | 30 / 57 / 13 % | 1.56 | 8.1 % | 31 / 56 / 13 % |
| bank MO1 (sink) | 1.27 | 8.9 % | 30 / 57 / 13 % | 1.56 | 8.1 % | 31 / 56 / 13 % |
| bank MPO (fixed part of the copy) | 1.20 | 8.0 % | 51 / 40 / 9 % | 1.53 | 7.8 % | 58 / 34 / 7 % |
| core RS (four strips) | 4 x 0.64 | 8.8 % | 3 / 96 / - | 4 x 0.79 | 8.4 % | 4 / 94 / - |
| core MN2 (four units) | 4 x 0.48 | 5.2 % | 42 / 46 / 12 % | 4 x 0.60 | 4.8 % | 43 / 45 / 11 % |
| bank segment 2 (the largest seen) | 0.48 | 1.3 % | | 0.61 | 1.2 % | |
| core / bank / casbias | 3.62 / 2.23 / 0.01 | 72.5 / 27.5 / 0 % | | 4.72 / 2.78 / 0.01 | 74.3 / 25.7 / 0 % | |

Total 4.254 (tt), 5.477 (fast_hot): 18.1 and 30.0 pA²/Hz. The row asks for 9.0 pA²/Hz at fast_hot, so 70 %
of the power has to go there, where OUT1 itself is 14.7 uA (47 % over tt) and the noise with it.

### Hand analysis

Weights. With T = (gm2/gm1)/(1 + gm2·RS) = 2/3, a noise current in MP2 reaches OUT1 at 0.5/(1 - T) = 1.5
times itself, MP1 and MN1 at 0.5·T/(1 - T) = 1.0, RS at 1.0 (4kT/RS, times gm2·RS/(1 + gm2·RS)); the bank's
devices at 1.0. The specification fixes the 1:4 pair, so T stays. MN1's and RS's power both go as
gm1 = 1/RS: at a fixed current only a larger overdrive (a smaller W/L, a larger RS) lowers them; MN1's flicker
(gm²/(W·L), 2·µCox·I/L² in the square law) only a longer channel. Degeneration by R divides a device's own
power by (1 + gm·R)² and adds 4kT/R·(gm·R/(1 + gm·R))².

What each lever buys at fast_hot, pA²/Hz, and what it costs:
- PMOS degeneration, 0.5 V at tt (attempt 1's): the four PMOS groups on VPG (17.3) fall to ~3.2, of which
  2.3 is the resistors' own noise (attempt 4's run). Costs 0.5 V of VPG and VPC (0.7 V at fast_hot, and ~0.3 V more Vsg from
  the body effect of a source 0.7 V below its well), and start-up: the diode's conductance falls by
  1 + gm·R = 3.7 while CPG, which no source follows, stays, so VPG's time constant CPG·(1 + gm·R)/gm grows
  3.7 times (slow_cold: 1.52 -> 2.97 us, first screen with attempt 2's 20 kohm sinks).
- The bank's copy degenerated needs one resistor per unit finger (R16), 412.5 kohm each at 1.21 uA: nine
  units, 3.6 mm of 0.5 um rppd. The range holds (below).
- The bank's sinks degenerated: MNR + MO1 (4.9) fall to ~1.7 with 20 kohm, ~2.5 with 10 kohm. The headroom
  row at codes 0 and 15 bounds it (R17). In the reference stack MNR's margin plus MNRC's is
  Vgs(MNR) - Vdsat(MNR) - Vdsat(MNRC), with no term in R: the resistor's drop moves both window edges, but it
  moves with the code (-0.22·I·R and +0.25·I·R from code 7 to codes 0 and 15) while VNC, from the cascode bias, does not.
  4b29349 keeps 7 mV over 50 mV for MNR at code 15, slow_cold, and 4 mV for MNRC at code 0, fast_hot; the code
  spread of a 20 kohm drop (~0.1 V at fast_hot) does not fit: 0.021 / 0.041 V (MNR at slow_cold code 15 /
  MOC_k at fast_hot code 0). Widening MOC_k and MNRC (w/l 20 -> 60, 17u -> 51u) lowers MNRC's Vdsat and its
  Vgs's spread over the codes: at 10 kohm, with VNC set to balance the two ends, 0.041 V at 20u/17u and
  0.056 V at 60u/51u. So 10 kohm fits once VNC is raised to the
  middle (29 kohm under the VNC diode): 0.0556 / 0.0559 V. 14 kohm did not (0.042 at slow_cold).
- A pair of the same gate area at a quarter of the W/L (30u/8u -> 15u/16u, RS 13.6u -> 24.2u strips): gm1
  falls by ~1.7 and MN1's flicker by ~2.5; MN1 + RS + MN2 (8.2) fall to ~5.1 measured. VNG's capacitance
  stays; its level rises (0.91 -> 1.40 V at fast_hot) and with it the floor under VPC, since the cascode
  bias's copy of VNG (XMNV, drain on VPC) needs VPC at its own saturation voltage, MN1's overdrive (0.69 V of
  Vdsat at fast_hot), plus 0.05 V.
- Longer channels at the same W/L (pair area x2.25): MN1's flicker by ~2.25, ~1.0 at fast_hot; VNG's
  capacitance x2.25: start-up 4.1 us at slow_cold (tried with 0.7 V of PMOS drop on the way to attempt 5,
  not kept).
- Decoupling: halving CPG and CNB (2 -> 1 pF) gave back 0.6 us at slow_cold (3.20 -> 2.61 us) at no noise
  cost, psr 0.58 % at slow_cold (limit 2); with the sinks degenerated VNB's ripple moves them 1 + gm·R less.

Start-up of 4b29349 at slow_cold (startup_step, seed 6, rails traced): the core is settled 1.2 us after the
step; VNB, ~12 pF (five 60u/12u gates and the 2 pF cmim) on MNR's 84 uS, settles last, with a tail of ~0.2 us.
The slews C·dV/I: VPG ~3.7 pF x 1.0 V / ~10 uA (the pull-down) ~0.4 us, VPC ~0.75 pF x 1.4 V / 2.4 uA
~0.4 us, VNB 12 pF x 0.8 V / 10 uA ~1 us, VNC ~0.6 pF x 1.1 V / 2.5 uA ~0.26 us; VNB's and VPG's tails set
the figure. Every degeneration slows the node whose diode it degenerates unless the plate on that node,
which nothing bootstraps, shrinks with it.

Headroom of the core at fast_hot sets the end. VPG falls with the PMOS drop (and the body effect it brings),
VNG rises with the pair's overdrive, and MN2 (drain on VPG), MP1C (drain on VNG), MP1 (Vsd set by VPC) and
XMNV (drain on VPC) share what is left. Tying the PMOS cascodes' wells to their sources (each its own
n-well) gives back ~0.5 V of VPC at fast_hot and opens the window for XMNV; tying the degenerated mirrors'
wells gives VPG back ~0.4 V at fast_hot but weakens the degeneration (gm·R without gmb·R): 3.07 against 3.02 pA/rtHz at
fast_hot with the same drop. Both were tried on the way to attempt 5; the cascodes' wells were kept there.

### A change that lowers the noise with every row met

The sinks' degeneration of attempt 4 alone, with its wider cascodes and raised VNC, and CPG and CNB at
0.5 pF (cells in build/noise/keep; not applied to spice/):
- pudgem_outbank: XMNR and each XMO_k over rppd w=1u l=38.8u (10 kohm); XMOC1-4 w=60u (was 20u), XMNRC
  w=51u (was 17u); XCPG, XCNB w=l=18.25u (0.5 pF, was 2.0).
- pudgem_casbias: the VNC diode XMND over rppd w=0.5u l=56.3u (29 kohm).

Area: rppd +220 um², gate +194 um², cmim -2000 um².

| row | tt | slow_cold | fast_hot | before (4b29349) |
|---|---|---|---|---|
| noise, pA/rtHz | **4.07** | **3.38** | **5.25** | 4.25 / 3.53 / 5.48 |
| headroom, V | 0.0705 | 0.0548 | 0.0625 | 0.0715 / 0.0573 / 0.0539 |
| linereg, % | 0.61 | 0.70 | 0.47 | 0.61 / 0.70 / 0.47 |
| psr, % | 0.525 | 0.666 | 0.378 | 0.524 / 0.658 / 0.381 |
| loop_gain | 0.60 | 0.60 | 0.62 | 0.60 / no figure / 0.62 |
| iq, uA | 60.26 | | | 60.26 |
| pulldown, nA | | | 0.060 (worst) | 0.060 |
| gmr, % | | -3.91 .. +2.98 | | -3.91 .. +2.98 |
| startup_step, us | 1.03 | 1.47 | 1.08 | 1.10 / 1.52 / 1.12 |
| startup_enable, us | no figure (2 of 10) | 1.46 | 1.19 | no figure (3 of 10) / 1.53 / 1.17 |
| startup_forced, us | 1.16 | 1.45 | 1.17 | 1.20 / 1.51 / 1.17 |
| startup_forced_vpc, us | 1.01 | 1.01 | 0.98 | 1.06 / 1.15 / 1.00 |
| startup_upset, us | 1.20 | 1.19 | no figure (9 of 10) | 1.23 / 1.29 / no figure (6 of 10) |
| startup_ramp10, _ramp100, _dc | 0 us, 0 us, 1 point at every corner | | | the same |

It is not free of cost to the last digit: the headroom falls by 2.5 mV at slow_cold and 1 mV at tt (MNR at
code 15), psr at
slow_cold rises by 0.008 points, startup_enable at fast_hot by 19 ns, and startup_upset at fast_hot stops in 9
seeds instead of 6. Two further tries moved the cost without removing it: CPG left at 2 pF (CNB 0.5 pF)
gives psr 0.596 % at slow_cold but startup_enable 1.26 us at fast_hot; CNB at 0.25 pF gives startup_enable
1.175 us at fast_hot but psr 0.682 % at slow_cold. The range of the trim is unchanged (codes 0 / 15 at
-21.63 % / +24.62 % of code 7 at tt). The outbank and the cascode bias are drawn: the layouts would need the
resistors, the wider cascodes and the smaller plates. Not run: extracted, mismatch, iout, model, the trim rows.

The same change on the cells of commit ce02c13 (the tree when these runs ended: the core's mirrors in four
fingers, the bank's PMOS steering pairs and 2.80u units), a shorter record (2026-12-25, same tools; the change
applies to those cells as it stands):

| row | ce02c13: tt / slow_cold / fast_hot | with the change |
|---|---|---|
| noise, pA/rtHz | 4.21 / 3.49 / 5.42 | **4.02 / 3.34 / 5.20** |
| headroom, V | 0.0730 / 0.0586 / 0.0543 | 0.0736 / 0.0574 / 0.0627 |
| linereg, % | 0.613 / 0.697 / 0.470 | 0.613 / 0.697 / 0.470 |
| psr, % | 0.502 / 0.631 / 0.365 | 0.503 / 0.640 / 0.362 |
| iq, uA (tt) | 60.01 | 60.01 |
| startup_step, us (slow_cold / fast_hot) | 1.53 / 1.12 | 1.48 / 1.06 |
| startup_enable, us | 1.54 / 1.17 | 1.47 / 1.19 |
| startup_forced, us | 1.52 / 1.17 | 1.46 / 1.16 |
| startup_forced_vpc, us (slow_cold) | 1.15 | 0.98 |

### The trade, noise against start-up

| design | noise tt / slow_cold / fast_hot, pA/rtHz | worst start-up, slow_cold | worst start-up, fast_hot |
|---|---|---|---|
| 9d7622e (before attempts 1-3) | 4.27 / 3.54 / 5.50 | 1.14 us (step, forced) | not run |
| attempt 1 (9d7622e) | 3.17 / 2.62 / 4.01 | 2.31 us (step, forced) | not run |
| attempt 2 (9d7622e) | 2.77 / 2.28 / 3.52 | 2.61 us (step, forced) | not run |
| attempt 3 (9d7622e) | 2.43 / 1.99 / 3.14 | 3.38 us (step, forced) | not run |
| 4b29349 (before attempts 4-5) | 4.25 / 3.53 / 5.48 | 1.53 us (enable) | 1.17 us (forced) |
| the bank-only change (4b29349) | 4.07 / 3.38 / 5.25 | 1.47 us (step) | 1.19 us (enable) |
| attempt 4 (4b29349) | 2.51 / 2.01 / 3.32 | 2.66 us (forced_vpc); forced, upset no figure | 1.98 us (forced_vpc); forced, upset no figure |
| attempt 5 (4b29349) | 2.36 / 1.88 / 3.11 | 2.58 us (step); enable, forced, upset no figure | 10.25 us (ramp100, missed) |

Attempts 1-3 ran startup_step and startup_forced at slow_cold only; attempts 4-5 ran every start-up row at
every corner. Within 3.0 us of start-up and the headroom at codes 0, 7 and 15, the floor at fast_hot found
here is ~3.3 pA/rtHz (attempt 4). Each further ~1 pA²/Hz costs either core headroom at fast_hot and 3.0 V
(more PMOS drop, more pair overdrive) or VNG capacitance (a longer pair: 4.1 us at slow_cold for x2.25 the
area). The bank's sinks could take 20 kohm (1.2 pA²/Hz less than 10 kohm) if VNC followed the trimmed current
(R17's second fix), which needs the code in the cascode bias or a VNC made in the bank.

### Decision: nothing is kept; the row stays pending

The bank-only change is not kept. The rule for keeping a change here is that it lowers the noise without
costing any other row, and this one costs a little in three: the headroom row at slow_cold (-1.2 mV on the
cells of ce02c13), psr at slow_cold (+0.008 points) and startup_enable at fast_hot (+21 ns), with more
startup_upset runs stopping on the schematics at fast_hot. Its gain, 4 % of the noise at each corner (5.42 to
5.20 pA/rtHz at fast_hot), leaves the row as far from 3 pA/rtHz as before, and it would redraw two blocks
(the sinks' resistors and wider cascodes in the bank, a resistor under the cascode bias's VNC diode). The
design in spice/ is unchanged by attempts 4 and 5. The noise row stays in signoff/pending with the figures
of the extracted design (the README's results table); the best within the bounds found here is attempt 4's
2.51 / 2.01 / 3.32 pA/rtHz on the schematics.

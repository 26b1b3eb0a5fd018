# pudgem_lv output current noise at 10 kHz: three recorded attempts

Stretch row `noise` of the 1.2 V variant (at most 3 pA/rtHz at 10 kHz at every corner, from .noise; the
locked row of lock/signoff/pudgem_lv.limits.toml). Design sources of commit 50f6b6b (the lv cells in spice/
are the same at d73d5f6): 10.15 pA/rtHz at tt, 7.87 at slow_cold, 14.13 at fast_hot, every other row of
signoff/pudgem_lv.toml met at every corner (signoff run, 2026-12-26; least margins: headroom 0.061 V at
fast_hot, compliance -0.90 % at slow_cold, linereg 0.74 % at slow_cold, psr 1.30 % at slow_cold,
startup_enable 2.71 us at slow_cold, pulldown 4.0 nA).

Three attempts were made on copies of the project (the three lv leaf cells changed; attempt 3 also points the
headroom bench at sweeps/noise_headroom.py, below), each run from the copy's root on every bench of
signoff/pudgem_lv.toml but `model` (no bench on this variant), every row at its own corners and seeds, on
schematics, 2026-12-26 (signoff sim, ngspice-45, one ngspice thread a run):

    signoff sim -j 2 signoff/pudgem_lv.toml startup_step startup_ramp10 startup_ramp100 startup_enable \
        startup_forced startup_forced_vpc startup_upset startup_dc loop_gain iout pulldown gmr linereg psr iq \
        headroom noise trim_walk trim_change gmr_trim trim_dc mismatch compliance --schematic --out OUT

(attempts 2 and 3 ran side by side with -j 1 each). The copies are not kept; each record gives its change
device by device: doc/attempts/lv_noise_attempt1.md to lv_noise_attempt3.md.

**Outcome: no attempt meets 3 pA/rtHz at any corner, and none is kept.** The best figure is attempt 3's, 5.65 /
4.53 / 7.39 pA/rtHz (tt / slow_cold / fast_hot), 42-48 % below the design, with every other row met at every
corner except one: startup_dc gives no figure in one seed of ten at slow_cold (ngspice stops in the bench's
first sweep; the same deck in 1 mV steps finds one operating point). Attempts 1 and 2 have the same stop;
attempt 2 also misses headroom. No figure within every other row met was found below the design's own
10.15 / 7.87 / 14.13. The netlists in spice/ are unchanged.

## Where the noise comes from (design of 50f6b6b)

Per-device breakdown at OUT1, 10 kHz: the run of `signoff sim -j 2 signoff/pudgem_lv.toml noise --corner
CORNER --schematic --out OUT`, its deck rerun with ngspice's per-device noise summary, as
sweeps/noise_breakdown.py does for pudgem: `python3 sweeps/noise_breakdown.py OUT CORNER` (it reads either
variant's device names; its total equals the bench's figure, or it prints nothing). Shares are of the noise power;
flicker / channel thermal (idid; body thermal for rppd) / igig, the PSP model's induced-gate term.

| device | tt, pA²/Hz | share | flicker / thermal / igig | fast_hot, pA²/Hz | share | flicker / thermal / igig |
|---|---|---|---|---|---|---|
| core MP2 (diode on VPG) | 50.73 | 49.3 % | 82 / 14 / 4 % | 101.38 | 50.8 % | 85 / 12 / 3 % |
| core MP1 (mirror) | 15.21 | 14.8 % | 82 / 14 / 4 % | 31.41 | 15.7 % | 85 / 12 / 3 % |
| bank MPO (fixed part of the copy) | 14.34 | 13.9 % | 83 / 14 / 4 % | 26.24 | 13.1 % | 85 / 12 / 3 % |
| core MN1 (NMOS diode) | 6.71 | 6.5 % | 78 / 17 / 5 % | 11.62 | 5.8 % | 79 / 16 / 4 % |
| bank MO1 (sink) | 2.56 | 2.5 % | 26 / 57 / 18 % | 3.94 | 2.0 % | 27 / 57 / 16 % |
| bank MNR (reference) | 2.49 | 2.4 % | 26 / 57 / 18 % | 3.74 | 1.9 % | 26 / 58 / 16 % |
| casbias MPVA (VPC diode) | 2.49 | 2.4 % | 99 / 0 / 0 % | 5.81 | 2.9 % | 100 / 0 / 0 % |
| bank segments at code 7 (MS2, MS1A-B, MS0A-D) | 2.83 | 2.7 % | 76 / 20 / 4 % | 5.14 | 2.6 % | 79 / 18 / 3 % |
| core RS (four strips) | 2.65 | 2.6 % | 2 / 94 / 0 % | 4.38 | 2.2 % | 4 / 92 / 0 % |
| core MN2 (four units) | 2.03 | 2.0 % | 56 / 32 / 12 % | 3.48 | 1.7 % | 59 / 30 / 11 % |
| casbias MPCP (VNC copy) | 0.67 | 0.7 % | 82 / 14 / 4 % | 1.71 | 0.9 % | 84 / 12 / 3 % |
| total | 103.0 (10.15 pA/rtHz) | 100 % | core 75 / bank 22 / casbias 3 % of the power | 199.6 (14.13 pA/rtHz) | 100 % | core 76 / bank 20 / casbias 4 % of the power |
| all devices, flicker / thermal / igig | | | 77 / 18 / 5 % | | | 80 / 16 / 4 % |

Five facts set the problem:
- The PMOS on VPG give 81 % of the power at tt and 83 % at fast_hot (MP2 alone half), and 82-85 % of their
  power is flicker. At 10 kHz the whole is 77 % flicker at tt, 80 % at fast_hot. The lv PMOS at 80u/2u
  (160 um² each) carry 20 uA in moderate inversion (MP2: Vsg 0.436 V, |Vth| 0.348 V, gm 286 uS, gm/I
  14.9 /V at tt), and their flicker current goes as gm²/(W·L).
- The loop's weight. The beta multiplier is a positive loop of gain T = (gm2/gm1)/(1 + gm2·RS). A noise current
  i_n in MP2 appears in the branch as i_n/(1 - T) and reaches OUT1 through the 1:2 copy at 0.5/(1 - T); MP1
  and MN1 at 0.5·T/(1 - T). The breakdown gives MP2 / MP1 = 7.12 / 3.90 pA/rtHz = 1/T, so T = 0.55 at tt
  (0.56 at fast_hot): MP2 reaches OUT1 at 1.11 times its own noise current, MP1 and MN1 at 0.61, RS and
  MN2 through the same loop, the bank's MPO, MNR and MO1 at 1.0. T is lower than pudgem's 2/3, which helps; the
  1:4 pair is the specification's.
- MP2's thermal part checks the weight: 6.89 pA²/Hz at OUT1 is 5.6e-24 A²/Hz at the device, against 2qI =
  6.2e-24 for 19.2 uA: a device near weak inversion gives about the shot noise of its current, whatever its
  size.
- The thermal floor. Thermal and igig together are 23.6 pA²/Hz at tt (4.86 pA/rtHz) and 39.5 at fast_hot
  (6.29 pA/rtHz). The row allows 9.0 pA²/Hz. With every flicker source removed the row is still missed by
  2.6 times the power at tt and 4.4 at fast_hot, so flicker alone cannot close it: the thermal part has to
  fall too.
- Fast_hot carries the untrimmed current: OUT1 is 17.25 uA at fast_hot (ff, 125 C, resistors bcs) against
  9.94 uA at tt, and the noise power is 1.94 times tt's. The row asks for 9.0 pA²/Hz there out of 199.6.

## Hand analysis: what each lever buys at 1.08-1.32 V, and what it costs

Each lever at the corner that bounds it; figures at tt unless named. The margins quoted are attempt 1's run
(the design's bias; the headroom bench's per-device list): at slow_cold XMPCC 0.0585 V, XMPCP 0.080 V, the
segment unit XMS0A 0.112 V, MP1 0.120 V, MN2K 0.120 V; at fast_hot XMPCP 0.091 V, MN2 0.096 V.

- Longer channels at the same W/L (more area). Flicker current at a fixed density goes as gm²/(W·L), and the
  bias does not move: every Vsg, Vdsat and copy ratio stays, so no stack loses margin. Four times the area on
  every PMOS on VPG takes their flicker (69 of 103 pA²/Hz) to a quarter: ~51 pA²/Hz, ~7.2 pA/rtHz (attempt 1:
  7.03). The same on the NMOS pair takes ~4.7 more (attempt 2: 6.66). The cost is gate capacitance (VPG
  +~10 pF on ~5 pF; VNG +~10 pF) and start-up time (startup_enable at slow_cold 2.71 -> 2.96 -> 3.09 us), and
  area (+1519 and +2460 um² of gate). It cannot reach the thermal part: a second factor of four on the PMOS
  (16 times the area of the design, ~40 pF on VPG) would leave ~35 pA²/Hz at tt, 5.9 pA/rtHz.
- Lower gm/I (longer L at the same W). Both parts fall (thermal with gm, flicker with gm²/(W·L)), but every
  PMOS on VPG shares one Vsg, so each copy's Vdsat rises with it and VPG falls: the cascode bias's copy
  (0.080 V at slow_cold, its cascode 0.0585 V), MP1 (0.120 V) and MN2K (0.120 V, drain on VPG) pay it. Halving
  MP2's thermal part takes gm/I from 15 to ~7 /V, a Vov near 0.3 V, ~0.2 V more Vsg: no stack has it at
  1.08 V. Not tried.
- Degeneration. A resistor under each PMOS on VPG with drop V_R gives, in weak inversion with x = gm·R =
  V_R/(n·Ut), a device noise of S_mos/(1 + x)² plus 4kT·I/V_R·(x/(1 + x))²: flicker falls as (1 + x)², thermal
  only as (1 + 2x/n)/(1 + x)² (0.63 at x = 1, 0.44 at x = 2). Every PMOS copy loses V_R of Vsd (MP1, the
  segments, the cascode bias's copy) and MN2K loses it too (VPG falls), so V_R is bounded near 50 mV at
  slow_cold, where it is smallest (the current is lowest); at fast_hot it is ~1.6 times larger, and so are the
  margins there. A constant-gm core holds x about constant over corners (gm·R_deg tracks R_deg/RS), so an
  undegenerated device can stand in for a degenerated one with its width divided by exp(x): attempt 3 does
  this for the cascode bias's copy, which has the least room. The first cut (rppd 8u/61u under MP1 and MP2,
  ~65 mV at tt) put that copy at 0.011-0.016 V at every corner and the segment unit XMS0A at 0.047 V at
  slow_cold; attempt 3 takes ~27 mV at tt (19 mV at slow_cold, 42 mV at fast_hot, VPG's fall in the start-up
  DC runs). Cost: VPG's conductance falls by 1 + x, so the start-up's VPG and VX settle later; ~900 um² of
  rppd in nine resistors; the headroom bench finds the core mirror by its source on VDD and needs
  sweeps/noise_headroom.py (pudgem's record's tool: a source reaching VDD through one rppd also counts).
- The bank's copy ratio. OUT1 is fixed at 10 uA. With the core at I_c and a copy of 10/I_c, a core device's
  flicker (gm² ∝ I_c² in weak inversion, at fixed area) reaches OUT1 independent of I_c, its thermal noise
  (∝ I_c) as 1/I_c: a core at 30 uA would take a third off the core's thermal part (~14 pA²/Hz at tt after
  attempt 1) at ~+20 uA of supply current (57 -> ~77 uA, limit 70). A 2:1 NMOS reference (MNR at 20 uA) would
  halve MNR's 2.5 pA²/Hz at +10 uA. Not tried: the iq row, for ~1 pA/rtHz at most.
- Degeneration of the bank's sinks (pudgem's attempt 4): compliance at 0.4 V is -0.90 % at slow_cold (limit 1 %)
  and MO_k sits near its knee at fast_hot (doc/notes/lv-outbank-sink-length.md): no drop fits in that stack.
  MNR + MO1 are 5.1 pA²/Hz, 57 % thermal. Not tried.
- The plates. The poles on VPG (gm of MP2 on ~5 pF, ~9 MHz) and VNB (MNR's 159 uS on ~30 pF, ~0.8 MHz) are far
  above 10 kHz: resizing CPG or CNB changes nothing at 10 kHz. Filtering the core, MPO and MNR at 10 kHz
  takes an RC on VNB with its pole below ~3 kHz: ~1.9 Mohm into the sinks' ~28 pF of gate, a 53 us time
  constant against 5 us of start-up and of trim change, and a bypass for both that the specification's plain
  bank does not have (pudgem's record found the same on VPG). Not tried.

What bounds the row: with every flicker source gone, thermal and igig alone are 23.6 pA²/Hz at tt and 39.5
at fast_hot (4.86 and 6.29 pA/rtHz), against 9.0. Their largest parts are the PMOS near weak inversion
(2qI-like: MP2 6.9 pA²/Hz at tt), RS (2.7), MNR and MO1 (2.9) and MN1 (1.1); lowering them takes gm/I down
or degeneration up by several times, i.e. a few hundred mV more in every stack, which 1.08 V does not have.
The row is out of reach for this topology at 1.2 V.

## The trade

| design | noise tt / slow_cold / fast_hot, pA/rtHz | least headroom, V | worst start-up at slow_cold | rows not met | area added |
|---|---|---|---|---|---|
| 50f6b6b (the design) | 10.15 / 7.87 / 14.13 | 0.061 (fast_hot) | 2.71 us (enable) | none | - |
| attempt 1: PMOS on VPG at 4x area, same W/L; VPC diode 16x | 7.03 / 5.57 / 9.42 | 0.0585 (slow_cold, XMPCC) | 2.96 us (enable) | startup_dc: no figure in 1 of 10 seeds at slow_cold | gate +1519 um² |
| attempt 2: attempt 1 and the NMOS pair at 4x area | 6.66 / 5.28 / 8.93 | **0.0427** (slow_cold, XMPCP) | 3.09 us (enable) | headroom; startup_dc as attempt 1 | gate +3979 um² |
| attempt 3: attempt 2 and ~27 mV of PMOS degeneration (XMPCP plain, narrowed) | 5.65 / 4.53 / 7.39 | 0.0573 (slow_cold, XMS0A) | 4.03 us (enable) | startup_dc as attempt 1 | gate +3946 um², rppd +908 um² |

Every other row of signoff/pudgem_lv.toml is met in each attempt at every corner with its seeds (the tables in
each record): iq 57.2 / 56.4 / 55.7 uA, linereg at most 0.63 %, psr at most 1.20 %, compliance at most
-0.91 %, pulldown at most 3.7 nA, loop gain at most 0.57, mismatch sigma 0.27-0.31 %, gm·R within -3.4 ..
+1.7 %, the trim rows as the design's. Each step bought less and cost more start-up at slow_cold: 3.1 pA/rtHz
at tt for 0.25 us, then 0.37 for 0.13 us, then 1.0 for 0.94 us. What is left at tt after attempt 3 (31.9
pA²/Hz) is half thermal: the PMOS near weak inversion, RS, MNR and MO1, MN1 and the new resistors.

## Decision

Nothing is kept. The rule for keeping a change is that it lowers the noise with every other row met at every
corner, and each attempt leaves startup_dc without a figure in one seed at slow_cold (attempt 2 also misses
headroom). Attempt 1's change is the nearest to a keepable one: it moves no bias point (least headroom 0.0585 V at slow_cold,
XMPCC; compliance -0.907 %) and lowers the noise by 29-33 % at every corner for 0.25 us of start-up; before it could be kept, startup_dc has to
give a figure on its cells (the stop is in the bench's 5 mV VPG sweep at ss, -40 C; the 1 mV sweep finds one
point), which is a bench question and not one this record answers. Attempt 3's degeneration costs start-up
(4.0 us of 5 at slow_cold) and a headroom bench that reads through a resistor.

The row itself is out of reach on this topology at 1.2 V: thermal and igig noise alone are 4.9 pA/rtHz at tt
and 6.3 at fast_hot in the design, and 4.4 / 5.6 after attempt 3 (60 % of its 31.9 and 54.6 pA²/Hz), each
above 3 pA/rtHz; lowering them needs several hundred mV more in stacks that have ~0.06-0.12 V. The row stays
printed with its figure, pending; pudgem_lv's locked limits do not mark it out of reach (pudgem's do).

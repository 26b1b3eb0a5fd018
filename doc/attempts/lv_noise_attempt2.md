# pudgem_lv output current noise at 10 kHz, attempt 2: attempt 1, and the core's NMOS pair at four times its area at the same W/L

Stretch row `noise` of pudgem_lv (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). The breakdown
of the design it starts from, the hand analysis, the trade over the three attempts and the decision stand in
the summary beside this record (doc/attempts/lv_noise.md).

## Run

Design sources of commit 50f6b6b (the cells in spice/ are the same at d73d5f6): 10.15 pA/rtHz at tt, 7.87 at
slow_cold, 14.13 at fast_hot, every other row of signoff/pudgem_lv.toml met at every corner (signoff run,
2026-12-26). The attempt was made on a copy of the project (the three lv leaf cells changed, nothing else;
the copy is not kept: the change is given below device by device) and run from the copy's root on
2026-12-26 (signoff sim, ngspice-45, schematics; side by side with attempt 3, so with -j 1 each) on every
bench of the configuration except `model`, which has no bench on this variant, each row at its own corners
and seeds:

    signoff sim -j 2 signoff/pudgem_lv.toml startup_step startup_ramp10 startup_ramp100 startup_enable \
        startup_forced startup_forced_vpc startup_upset startup_dc loop_gain iout pulldown gmr linereg psr iq \
        headroom noise trim_walk trim_change gmr_trim trim_dc mismatch compliance --schematic --out OUT

"Before" is the design's own figures (the least margin of each row, as given with the signoff run); the
attempt's table gives each corner's worst value over its seeds.

## Design, change and result

Hand analysis. After attempt 1 the core's NMOS pair is the next source that its size alone sets: MN1 6.62
pA²/Hz at tt (78 % flicker) and the four MN2 units 2.04 (56 %), 17 % of the power. At W/L 10 the pair is in
weak to moderate inversion (MN1: Vgs 0.276 V, gm 285 uS at 18.9 uA, tt), so four times the area at the same
W/L (40u/4u -> 80u/8u) keeps the bias and takes their flicker to a quarter: ~4.7 pA²/Hz less, ~44.7 pA²/Hz,
6.69 pA/rtHz at tt (8.97 at fast_hot). The dead-core detector XMDN follows MN1 (1/8). Cost: ~10 pF more
gate on VNG (MN1's cgg is 0.94 pF, an MN2 unit's 0.64 pF at 40u/4u), which the core's current charges at
start-up and the start-up's VX delay (XMCX) was sized against; area. The cascode bias's copy XMNV (10u/16u)
stays: it was expected to follow MN1's Vgs.

Change from attempt 1, device by device:
- pudgem_lv_core: XMN1 and XMN2A-D w=80u l=8u ng=8 (was 40u/4u ng=4); XMDN w=10u l=8u ng=2 (was 5u/4u).

Area: as attempt 1, plus gate +2460 um² (the pair +2400, XMDN +60).

| row (limit) | tt | slow_cold | fast_hot | before: the design's own figure |
|---|---|---|---|---|
| noise, pA/rtHz (at most 3) | 6.66 | 5.28 | 8.93 | 10.15 / 7.87 / 14.13 |
| headroom, V (at least 0.05; codes 0, 7, 15) | 0.0511 | 0.0427 | 0.0719 | 0.061 (fast_hot) |
| compliance, % (within 1) | -0.815 | -0.905 | -0.753 | -0.90 (slow_cold) |
| linereg, % (at most 1) | 0.494 | 0.587 | 0.428 | 0.74 (slow_cold) |
| psr, % (at most 2) | 0.627 | 1.10 | 0.366 | 1.30 (slow_cold) |
| iq, uA (at most 70; tt) | 56.44 |  |  | met |
| iout, % (within 2; tt) | 0.253 |  |  | met |
| loop_gain (at most 0.8) | 0.553 | 0.544 | 0.567 | met |
| pulldown, nA (at most 50; -40 and 125 C, 1.08 and 1.32 V) | 0.847 | 0.474 | 3.68 | 4.0 (worst) |
| gmr, % (within 10) | -2.42 .. 0.900 | -2.10 .. 1.14 | -2.97 .. 0.697 | met |
| startup_step, us (at most 5) | 1.17 | 2.69 | 1.16 | met |
| startup_ramp10, us (at most 5) | 0.0767 | 1.76 | 0 | met |
| startup_ramp100, us (at most 5) | 0 | 0 | 0 | met |
| startup_enable, us (at most 5) | 1.19 | 3.09 | 1.21 | 2.71 (slow_cold) |
| startup_forced, us (at most 5) | 1.18 | 2.70 | 1.23 | met |
| startup_forced_vpc, us (at most 5) | 1.09 | 2.17 | 1.24 | met |
| startup_upset, us (at most 5) | 1.07 | 2.18 | 1.45 | met |
| startup_dc, points (1) | 1 | 1 (no figure in 1 of 10) | 1 | 1 at every corner and seed |
| mismatch, % (sigma at most 0.5; tt, 30 seeds) | 0.308 |  |  | met |
| trim_range_0, % (at most -19) | -20.58 | -20.62 | -20.30 | met |
| trim_range_15, % (at least 22) | 23.20 | 23.24 | 22.97 | met |
| trim_step, steps (0.5 to 1.5) | 0.921 .. 1.07 | 0.907 .. 1.11 | 0.928 .. 0.979 | met |
| trim_change, us (at most 5) | 0.624 | 0.627 | 0.634 | met |
| trim_change_pd, nA (at most 50) | 10.48 | 6.36 | 17.47 | met |
| trim_dc_core, mV (at most 1) | 0.013 | 0.00545 | 0.0656 | met |
| trim_dc_monotonic, % (at most 1) | 0.079 | 0.387 | 0.0235 | met |
| gmr_trim, % (within 10; codes 0, 15) | -2.42 .. 0.900 | -2.10 .. 1.14 | -2.97 .. 0.697 | met |

Result: 6.66 / 5.28 / 8.93 pA/rtHz (estimate 6.69 and 8.97), 5 % below attempt 1, and two rows not met:
- headroom: 0.0427 V at slow_cold and 0.0511 V at tt, both XMPCP (the cascode bias's PMOS copy; 0.0797 and
  0.0788 V in attempt 1). The longer pair sits 16 mV lower on VNG at slow_cold (0.300 against 0.317 V;
  0.262 against 0.275 V at tt, the start-up DC runs' operating point), so XMNV, still at l=16u and fed VNG,
  carries less, the VPC diode's drop falls and VPC rises by 43 mV at slow_cold (0.392 against 0.349 V) and
  32 mV at tt. XMPCP's drain follows VPC through its cascode XMPCC and loses the same. XMNV's width (or
  XMPCC's, as attempt 3 does) would have to follow the pair's length.
- startup_dc: no figure in one seed of ten at slow_cold (seed 7 here, seed 1 in attempt 1), the same stop in
  the first sweep near VPG = 0.7 V.

Start-up at slow_cold: 3.09 us (startup_enable), 0.13 us over attempt 1. What is left at tt (44.3 pA²/Hz) and
fast_hot (79.8), breakdown of the attempt's noise runs:

| device | tt, pA²/Hz | share | flicker / thermal / igig | fast_hot, pA²/Hz | share | flicker / thermal / igig |
|---|---|---|---|---|---|---|
| core MP2 (diode on VPG) | 19.51 | 44.0 % | 54 / 35 / 10 % | 36.84 | 46.2 % | 58 / 33 / 9 % |
| core MP1 (mirror) | 5.83 | 13.1 % | 54 / 35 / 10 % | 11.39 | 14.3 % | 58 / 33 / 9 % |
| bank MPO (fixed part of the copy) | 5.55 | 12.5 % | 54 / 35 / 10 % | 9.62 | 12.1 % | 58 / 33 / 9 % |
| core MN1 (NMOS diode) | 2.77 | 6.3 % | 48 / 40 / 12 % | 4.66 | 5.8 % | 49 / 40 / 11 % |
| bank MO1 (sink) | 2.58 | 5.8 % | 26 / 56 / 18 % | 3.94 | 4.9 % | 27 / 57 / 16 % |
| bank MNR (reference) | 2.51 | 5.7 % | 26 / 56 / 18 % | 3.75 | 4.7 % | 26 / 58 / 16 % |
| casbias MPVA (VPC diode) | 0.08 | 0.2 % | 90 / 9 / 2 % | 0.14 | 0.2 % | 93 / 6 / 1 % |
| bank segments at code 7 (MS2, MS1A-B, MS0A-D) | 1.23 | 2.8 % | 45 / 46 / 9 % | 2.11 | 2.6 % | 49 / 43 / 8 % |
| core RS (four strips) | 2.66 | 6.0 % | 2 / 94 / 0 % | 4.36 | 5.5 % | 4 / 92 / 0 % |
| core MN2 (four units) | 1.18 | 2.7 % | 25 / 55 / 20 % | 1.94 | 2.4 % | 27 / 54 / 19 % |
| casbias MPCP (VNC copy) | 0.21 | 0.5 % | 54 / 36 / 10 % | 0.50 | 0.6 % | 58 / 33 / 9 % |
| total | 44.3 (6.66 pA/rtHz) | 100 % | core 72 / bank 27 / casbias 1 % of the power | 79.8 (8.93 pA/rtHz) | 100 % | core 74 / bank 24 / casbias 1 % of the power |
| all devices, flicker / thermal / igig | | | 47 / 42 / 11 % | | | 51 / 39 / 10 % |

MN1 fell from 6.62 to 2.77 pA²/Hz, now half thermal; the PMOS on VPG are again 73 % of the power.

## Not run

Extracted views (the lv blocks are not drawn yet) and the model row (no bench on this variant). The headroom
miss was not corrected within the attempt (a corrected XMNV would be a fourth design).

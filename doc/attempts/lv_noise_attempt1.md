# pudgem_lv output current noise at 10 kHz, attempt 1: four times the gate area of every PMOS on VPG at the same W/L

Stretch row `noise` of pudgem_lv (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). The breakdown
of the design it starts from, the hand analysis, the trade over the three attempts and the decision stand in
the summary beside this record (doc/attempts/lv_noise.md).

## Run

Design sources of commit 50f6b6b (the cells in spice/ are the same at d73d5f6): 10.15 pA/rtHz at tt, 7.87 at
slow_cold, 14.13 at fast_hot, every other row of signoff/pudgem_lv.toml met at every corner (signoff run,
2026-12-26). The attempt was made on a copy of the project (the three lv leaf cells changed, nothing else;
the copy is not kept: the change is given below device by device) and run from the copy's root on
2026-12-26 (signoff sim, ngspice-45, schematics) on every bench of the configuration except `model`, which has
no bench on this variant, each row at its own corners and seeds:

    signoff sim -j 2 signoff/pudgem_lv.toml startup_step startup_ramp10 startup_ramp100 startup_enable \
        startup_forced startup_forced_vpc startup_upset startup_dc loop_gain iout pulldown gmr linereg psr iq \
        headroom noise trim_walk trim_change gmr_trim trim_dc mismatch compliance --schematic --out OUT

"Before" is the design's own figures (the least margin of each row, as given with the signoff run); the
attempt's table gives each corner's worst value over its seeds.

## Design, change and result

Hand analysis. At 10 kHz 77 % of the output noise power at tt is flicker, and 81 % of the power comes from the
PMOS on VPG (MP2 49 %, MP1 15 %, MPO 14 %), 82 % of it flicker. The PMOS sit in moderate inversion (MP2:
Vsg 0.436 V, |Vth| 0.348 V, gm/I 14.9 /V at 19.2 uA, tt). At a fixed current density their flicker current
goes as gm²/(W·L): four times the area at the same W/L (L 2u -> 4u, W x 2) keeps every Vsg, Vdsat and copy
ratio, so every stack keeps its margin, and takes the PMOS flicker to a quarter: ~69 of the 103 pA²/Hz at tt
become ~17, so ~51 pA²/Hz, ~7.2 pA/rtHz at tt (~9.8 at fast_hot). Every PMOS on VPG changes together, so the
core mirror, the cascode bias's copy, the start-up's sense copy, the bank's fixed copy and each trim unit keep
their ratios. The VPC diode XMPVA (0.25u/1u, 2.4 % of the power at tt, all flicker, reaching the outputs
through the cascodes' gates) goes to 16 times its area at the same W/L. Cost: ~10 pF more gate on VPG (MP2's
cgg is 1.07 pF at 80u/2u), which the start-up pull-down and the core's own current charge.

Change, device by device (W/L unchanged on every device; fingers at most 10 um):
- pudgem_lv_core: XMP1, XMP2 w=160u l=4u ng=16 (was 80u/2u ng=8); XMSP w=16u l=4u ng=2 (was 8u/2u).
- pudgem_lv_casbias: XMPCP w=20u l=4u ng=2 (was 10u/2u); XMPVA w=1u l=4u (was 0.25u/1u).
- pudgem_lv_outbank: XMPO w=63.04u l=4u ng=8 (was 31.52u/2u ng=4, the fingers stay 7.88u); each of the nine
  segment units XMS3A, XMS3B, XMS2, XMS1A, XMS1B, XMS0A-D w=9.56u l=4u ng=2 (was 4.78u/2u, the fingers stay
  4.78u).

Area: gate +1519 um² (MP1 and MP2 +960, the segments +258, XMPO +189, XMPCP +60, XMSP +48, XMPVA +4).

| row (limit) | tt | slow_cold | fast_hot | before: the design's own figure |
|---|---|---|---|---|
| noise, pA/rtHz (at most 3) | 7.03 | 5.57 | 9.42 | 10.15 / 7.87 / 14.13 |
| headroom, V (at least 0.05; codes 0, 7, 15) | 0.0788 | 0.0585 | 0.0911 | 0.061 (fast_hot) |
| compliance, % (within 1) | -0.815 | -0.907 | -0.754 | -0.90 (slow_cold) |
| linereg, % (at most 1) | 0.547 | 0.628 | 0.480 | 0.74 (slow_cold) |
| psr, % (at most 2) | 0.682 | 1.20 | 0.406 | 1.30 (slow_cold) |
| iq, uA (at most 70; tt) | 57.19 |  |  | met |
| iout, % (within 2; tt) | 0.958 |  |  | met |
| loop_gain (at most 0.8) | 0.551 | 0.542 | 0.566 | met |
| pulldown, nA (at most 50; -40 and 125 C, 1.08 and 1.32 V) | 0.841 | 0.474 | 3.16 | 4.0 (worst) |
| gmr, % (within 10) | -2.44 .. 1.06 | -2.15 .. 1.34 | -2.92 .. 0.794 | met |
| startup_step, us (at most 5) | 1.13 | 2.58 | 0.794 | met |
| startup_ramp10, us (at most 5) | 0 | 1.65 | 0 | met |
| startup_ramp100, us (at most 5) | 0 | 0 | 0 | met |
| startup_enable, us (at most 5) | 1.14 | 2.96 | 1.04 | 2.71 (slow_cold) |
| startup_forced, us (at most 5) | 1.14 | 2.59 | 1.00 | met |
| startup_forced_vpc, us (at most 5) | 1.01 | 2.04 | 1.08 | met |
| startup_upset, us (at most 5) | 1.02 | 1.69 | 1.09 | met |
| startup_dc, points (1) | 1 | 1 (no figure in 1 of 10) | 1 | 1 at every corner and seed |
| mismatch, % (sigma at most 0.5; tt, 30 seeds) | 0.307 |  |  | met |
| trim_range_0, % (at most -19) | -20.57 | -20.60 | -20.30 | met |
| trim_range_15, % (at least 22) | 23.21 | 23.25 | 22.97 | met |
| trim_step, steps (0.5 to 1.5) | 0.924 .. 1.07 | 0.915 .. 1.12 | 0.930 .. 0.981 | met |
| trim_change, us (at most 5) | 0.624 | 0.627 | 0.633 | met |
| trim_change_pd, nA (at most 50) | 10.66 | 6.58 | 18.51 | met |
| trim_dc_core, mV (at most 1) | 0.012 | 0.00812 | 0.0732 | met |
| trim_dc_monotonic, % (at most 1) | 0.0786 | 0.382 | 0.0235 | met |
| gmr_trim, % (within 10; codes 0, 15) | -2.44 .. 1.06 | -2.15 .. 1.34 | -2.92 .. 0.794 | met |

Result: 7.03 / 5.57 / 9.42 pA/rtHz at tt / slow_cold / fast_hot (estimate ~7.2 and ~9.8), 29-33 % below
the design at every corner, and 3 pA/rtHz still missed at each. Every stack kept its margin (headroom 0.0585 V
at slow_cold, XMPCC; every bias point is the design's), psr and linereg improved (the larger gates to VDD
hold VPG to VDD), and start-up at slow_cold grew by 0.25 us (startup_enable 2.71 -> 2.96 us). iout moved to
+0.96 % at tt (the copy ratio at L = 4u against the core's; was -0.56 %).

One row is not met: startup_dc gives no figure in one seed of ten at slow_cold (seed 1): ngspice stops in the
deck's first sweep (VPG forced up through 25 kohm) at 0.70 V with "timestep too small" after gmin and source
stepping fail, so the sweep covers 0 to 0.695 V and opcount prints nothing. The three other sweeps of that
seed complete, and every other seed and corner finds one operating point. The design's own run finds one point
in all ten seeds at slow_cold (rerun on 50f6b6b's cells, `signoff sim -j 2 signoff/pudgem_lv.toml startup_dc
--corner slow_cold --schematic`, 2026-12-26). A diagnostic, not the row: the same deck with that one sweep in
1 mV steps instead of 5 mV completes, and opcount finds one operating point (VPG 0.598 V), so the stop is the
solver, not a second state (the run's OUT/spec/startup_dc/slow_cold_sample_1/run.sp with `dc vfpg 0 $&vtop 5m`
made 1m, run with ngspice -b beside the run's .spiceinit; not kept). A run that stops is not met until the
bench's own sweep runs, so the attempt is not a design as it stands.

What is left at tt (49.4 pA²/Hz) and fast_hot (88.8), breakdown of the attempt's noise runs:

| device | tt, pA²/Hz | share | flicker / thermal / igig | fast_hot, pA²/Hz | share | flicker / thermal / igig |
|---|---|---|---|---|---|---|
| core MP2 (diode on VPG) | 19.74 | 39.9 % | 54 / 35 / 10 % | 37.24 | 42.0 % | 58 / 33 / 9 % |
| core MP1 (mirror) | 5.78 | 11.7 % | 54 / 35 / 10 % | 11.32 | 12.8 % | 58 / 33 / 9 % |
| bank MPO (fixed part of the copy) | 5.60 | 11.3 % | 55 / 35 / 10 % | 9.67 | 10.9 % | 58 / 32 / 9 % |
| core MN1 (NMOS diode) | 6.62 | 13.4 % | 78 / 17 / 5 % | 11.38 | 12.8 % | 79 / 16 / 4 % |
| bank MO1 (sink) | 2.59 | 5.2 % | 26 / 56 / 18 % | 3.96 | 4.5 % | 27 / 57 / 16 % |
| bank MNR (reference) | 2.53 | 5.1 % | 26 / 56 / 18 % | 3.76 | 4.2 % | 26 / 58 / 16 % |
| casbias MPVA (VPC diode) | 0.06 | 0.1 % | 91 / 7 / 1 % | 0.13 | 0.1 % | 93 / 6 / 1 % |
| bank segments at code 7 (MS2, MS1A-B, MS0A-D) | 1.24 | 2.5 % | 45 / 46 / 9 % | 2.12 | 2.4 % | 49 / 43 / 8 % |
| core RS (four strips) | 2.68 | 5.4 % | 2 / 94 / 0 % | 4.39 | 4.9 % | 4 / 92 / 0 % |
| core MN2 (four units) | 2.04 | 4.1 % | 56 / 32 / 12 % | 3.48 | 3.9 % | 59 / 30 / 11 % |
| casbias MPCP (VNC copy) | 0.26 | 0.5 % | 54 / 35 / 10 % | 0.64 | 0.7 % | 58 / 33 / 9 % |
| total | 49.4 (7.03 pA/rtHz) | 100 % | core 75 / bank 24 / casbias 1 % of the power | 88.8 (9.42 pA/rtHz) | 100 % | core 76 / bank 22 / casbias 2 % of the power |
| all devices, flicker / thermal / igig | | | 52 / 38 / 10 % | | | 56 / 36 / 9 % |

The PMOS are now 54-58 % flicker; MP2's thermal and igig parts (6.97 and 2.03 pA²/Hz) did not move, as the
bias did not.

## Not run

Extracted views (the lv blocks are not drawn yet) and the model row (no bench on this variant). The noise at
slow_cold was not broken down by device.

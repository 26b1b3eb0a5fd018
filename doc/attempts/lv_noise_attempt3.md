# pudgem_lv output current noise at 10 kHz, attempt 3: attempt 2, and source degeneration of the PMOS on VPG within the 1.08 V stacks

Stretch row `noise` of pudgem_lv (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). The breakdown
of the design it starts from, the hand analysis, the trade over the three attempts and the decision stand in
the summary beside this record (doc/attempts/lv_noise.md).

## Run

Design sources of commit 50f6b6b (the cells in spice/ are the same at d73d5f6): 10.15 pA/rtHz at tt, 7.87 at
slow_cold, 14.13 at fast_hot, every other row of signoff/pudgem_lv.toml met at every corner (signoff run,
2026-12-26). The attempt was made on a copy of the project (the three lv leaf cells changed, and one line of
the configuration, below; the copy is not kept: the change is given below device by device) and run from the
copy's root on 2026-12-26 (signoff sim, ngspice-45, schematics; side by side with attempt 2, so with -j 1
each) on every bench of the configuration except `model`, which has no bench on this variant, each row at its
own corners and seeds:

    signoff sim -j 2 signoff/pudgem_lv.toml startup_step startup_ramp10 startup_ramp100 startup_enable \
        startup_forced startup_forced_vpc startup_upset startup_dc loop_gain iout pulldown gmr linereg psr iq \
        headroom noise trim_walk trim_change gmr_trim trim_dc mismatch compliance --schematic --out OUT

"Before" is the design's own figures (the least margin of each row, as given with the signoff run); the
attempt's table gives each corner's worst value over its seeds.

This attempt needs one change outside spice/: the headroom bench finds the core's PMOS mirror by its source
on VDD, and a degenerated mirror's source is on a resistor, so the bench stops with no figure. In the copy's
signoff/pudgem_lv.toml the `headroom` bench's command is `python3 sweeps/noise_headroom.py` (pudgem's noise
record's tool: the same bench, where a source reaching VDD through one rppd also counts as on VDD; on
undegenerated cells it finds the same devices and figure).

## Design, change and result

Hand analysis. After attempt 2 the PMOS on VPG are 73 % of the power at tt and 35 % of theirs is thermal,
which no area reaches. A source resistor with drop V_R (x = gm·R = V_R/(n·Ut) in weak inversion) divides a
device's own noise by (1 + x)² and adds 4kT·I/V_R·(x/(1 + x))². Every PMOS on VPG needs the same drop or its
copy ratio moves: MP1, MP2, the start-up sense copy, the bank's fixed copy and each trim unit (one resistor a
unit, a series stack's resistor at its VDD end, in proportion). At slow_cold the copies keep 0.08-0.12 V
(attempt 1's run: XMPCP 0.080, XMS0A 0.112, MP1 0.120, MN2K 0.120 V), so ~40 mV at tt (x ~0.6) was the aim:
PMOS power / 2.6, plus ~2.6 pA²/Hz of the resistors, ~5.5 pA/rtHz at tt. A first cut (unit rppd l=61u, ~65 mV
at tt: the rppd strips are ~1.6 times the resistance per square estimated from RS) gave 5.21 / 6.72 pA/rtHz
(tt / fast_hot) but put XMPCP at 0.011-0.016 V at every corner and XMS0A at 0.047 V at slow_cold (`signoff
sim -j 2 signoff/pudgem_lv.toml headroom --schematic`). The recorded design takes l=37u and leaves XMPCP
undegenerated: a constant-gm core holds x about constant over corners, so a plain copy at the width divided
by exp(x) (20u -> 11u) carries the same current; its higher Vdsat is paid by a wider cascode XMPCC (3u -> 6u),
which moves XMPCC's 0.11 V of room at slow_cold to XMPCP (without it XMPCP kept 0.044 V there). It also
makes up for attempt 2's VPC rise (that record). Cost: VPG's conductance falls by 1 + x while its
capacitance stays, so the start-up slows; ~900 um² of rppd.

Change from attempt 2, device by device (every added rppd has its substrate terminal on VSS, as RS):
- pudgem_lv_core: XMP1 source on sp1, XMP2 on sp2, each through rppd w=8u l=37u to VDD (XRP1, XRP2); the
  start-up sense copy XMSP through rppd w=0.8u l=37u (XRSP, 1:10).
- pudgem_lv_casbias: XMPCP w=11u l=4u ng=2, source on VDD (was 20u/4u in attempts 1-2); XMPCC w=6u l=1u
  (was 3u/1u).
- pudgem_lv_outbank: XMPO through rppd w=3.25u l=37u (XRPO, its 26/33 share); XMS3A, XMS3B and XMS2 each
  through its own rppd w=0.5u l=37u (XRD3A, XRD3B, XRD2); segment 1's unit at VDD XMS1B through w=0.5u l=74u
  (XRD1B); segment 0's XMS0D through w=0.5u l=148u (XRD0D).
- signoff/pudgem_lv.toml (the copy's): the headroom bench's command, above.

The drop, from VPG at the start-up DC runs' operating point against attempt 2: 27 mV at tt (0.740 against
0.767 V), 19 mV at slow_cold, 42 mV at fast_hot; x ~0.4, less than the 0.6 aimed at.

Area: as attempt 2, gate -33 um² (XMPCP -36, XMPCC +3), rppd +908 um².

| row (limit) | tt | slow_cold | fast_hot | before: the design's own figure |
|---|---|---|---|---|
| noise, pA/rtHz (at most 3) | 5.65 | 4.53 | 7.39 | 10.15 / 7.87 / 14.13 |
| headroom, V (at least 0.05; codes 0, 7, 15) | 0.0741 | 0.0573 | 0.0674 | 0.061 (fast_hot) |
| compliance, % (within 1) | -0.789 | -0.857 | -0.699 | -0.90 (slow_cold) |
| linereg, % (at most 1) | 0.483 | 0.557 | 0.429 | 0.74 (slow_cold) |
| psr, % (at most 2) | 0.613 | 1.13 | 0.359 | 1.30 (slow_cold) |
| iq, uA (at most 70; tt) | 55.73 |  |  | met |
| iout, % (within 2; tt) | -0.272 |  |  | met |
| loop_gain (at most 0.8) | 0.555 | 0.546 | 0.570 | met |
| pulldown, nA (at most 50; -40 and 125 C, 1.08 and 1.32 V) | 0.837 | 0.474 | 2.89 | 4.0 (worst) |
| gmr, % (within 10) | -2.74 .. 1.28 | -2.33 .. 1.65 | -3.39 .. 0.949 | met |
| startup_step, us (at most 5) | 1.31 | 3.36 | 1.11 | met |
| startup_ramp10, us (at most 5) | 0.433 | 2.43 | 0 | met |
| startup_ramp100, us (at most 5) | 0 | 0 | 0 | met |
| startup_enable, us (at most 5) | 1.35 | 4.03 | 1.20 | 2.71 (slow_cold) |
| startup_forced, us (at most 5) | 1.31 | 3.37 | 1.22 | met |
| startup_forced_vpc, us (at most 5) | 1.39 | 2.08 | 1.40 | met |
| startup_upset, us (at most 5) | 1.24 | 2.33 | 1.62 | met |
| startup_dc, points (1) | 1 | 1 (no figure in 1 of 10) | 1 | 1 at every corner and seed |
| mismatch, % (sigma at most 0.5; tt, 30 seeds) | 0.269 |  |  | met |
| trim_range_0, % (at most -19) | -20.66 | -20.70 | -20.36 | met |
| trim_range_15, % (at least 22) | 23.29 | 23.33 | 23.05 | met |
| trim_step, steps (0.5 to 1.5) | 0.894 .. 0.986 | 0.871 .. 1.01 | 0.910 .. 0.978 | met |
| trim_change, us (at most 5) | 0.625 | 0.626 | 0.636 | met |
| trim_change_pd, nA (at most 50) | 9.96 | 6.18 | 17.43 | met |
| trim_dc_core, mV (at most 1) | 0.0139 | 0.00783 | 0.069 | met |
| trim_dc_monotonic, % (at most 1) | 0.0787 | 0.378 | 0.0234 | met |
| gmr_trim, % (within 10; codes 0, 15) | -2.74 .. 1.28 | -2.33 .. 1.65 | -3.39 .. 0.949 | met |

Result: 5.65 / 4.53 / 7.39 pA/rtHz, 42-48 % below the design (15-17 % below attempt 2) and still 1.9 to 2.5
times the row. Headroom holds (0.0573 V at slow_cold, XMS0A; 0.0674 V at fast_hot), compliance and psr
improve a little, the trim's range and steps hold (codes 0 / 15 at -20.66 % / +23.29 % of code 7 at tt). The
cost is start-up: startup_enable at slow_cold 4.03 us (2.71 in the design, 3.09 in attempt 2), startup_step
3.36 us, startup_ramp10 2.43 us, all under 5 us.

One row is not met: startup_dc gives no figure in one seed of ten at slow_cold (seed 6), the stop of attempts
1 and 2 (first sweep, VPG forced up, near 0.7 V). A diagnostic, not the row: attempt 1's stopping deck
(slow_cold, seed 1) with that one sweep in 1 mV steps instead of 5 mV completes, and opcount finds one
operating point (VPG 0.598 V); so the stop there is the solver, not a second state (attempt 1's
OUT/spec/startup_dc/slow_cold_sample_1/run.sp with `dc vfpg 0 $&vtop 5m` made 1m, run with ngspice -b beside
the run's .spiceinit; not kept). This attempt's seed 6 was not rerun so. The row is still not met until the bench's own sweep runs.

What is left at tt (31.9 pA²/Hz) and fast_hot (54.6):

| device | tt, pA²/Hz | share | flicker / thermal / igig | fast_hot, pA²/Hz | share | flicker / thermal / igig |
|---|---|---|---|---|---|---|
| core MP2 (diode on VPG) | 10.19 | 32.0 % | 54 / 35 / 10 % | 18.21 | 33.4 % | 58 / 33 / 9 % |
| core MP1 (mirror) | 3.05 | 9.6 % | 54 / 35 / 10 % | 5.64 | 10.3 % | 58 / 33 / 9 % |
| bank MPO (fixed part of the copy) | 2.81 | 8.8 % | 55 / 35 / 10 % | 4.57 | 8.4 % | 58 / 33 / 9 % |
| core MN1 (NMOS diode) | 2.87 | 9.0 % | 48 / 40 / 12 % | 4.85 | 8.9 % | 49 / 40 / 11 % |
| bank MO1 (sink) | 2.56 | 8.0 % | 26 / 56 / 18 % | 3.90 | 7.1 % | 27 / 57 / 16 % |
| bank MNR (reference) | 2.49 | 7.8 % | 26 / 56 / 18 % | 3.70 | 6.8 % | 26 / 58 / 16 % |
| casbias MPVA (VPC diode) | 0.06 | 0.2 % | 90 / 9 / 2 % | 0.10 | 0.2 % | 93 / 6 / 1 % |
| bank segments at code 7 (MS2, MS1A-B, MS0A-D) | 0.63 | 2.0 % | 45 / 46 / 9 % | 1.01 | 1.9 % | 49 / 43 / 8 % |
| core RS (four strips) | 2.78 | 8.7 % | 2 / 94 / 0 % | 4.55 | 8.3 % | 4 / 92 / 0 % |
| core MN2 (four units) | 1.24 | 3.9 % | 25 / 55 / 20 % | 2.04 | 3.7 % | 27 / 54 / 19 % |
| casbias MPCP (VNC copy) | 0.25 | 0.8 % | 61 / 30 / 8 % | 0.62 | 1.1 % | 66 / 27 / 7 % |
| PMOS degeneration resistors | 2.73 | 8.6 % | 0 / 99 / 0 % | 4.80 | 8.8 % | 0 / 99 / 0 % |
| total | 31.9 (5.65 pA/rtHz) | 100 % | core 70 / bank 28 / casbias 2 % of the power | 54.6 (7.39 pA/rtHz) | 100 % | core 72 / bank 26 / casbias 2 % of the power |
| all devices, flicker / thermal / igig | | | 39 / 50 / 10 % | | | 42 / 48 / 9 % |

The resistors add 2.7 pA²/Hz and the PMOS fell by 16.9 (tt). Half of what is left is thermal; the row needs
22.9 pA²/Hz less at tt and 45.6 at fast_hot.

## Not run

Extracted views (the lv blocks are not drawn yet) and the model row (no bench on this variant). No larger
drop was run on every row: the first cut's 65 mV failed headroom on the cascode bias's copy.

# Crossings outside the locked corners

What ran: `make crossings` (sh sweeps/crossings.sh) on 2026-12-25 from 12:32 UTC, design sources and benches
of commit 0b7452e (the core extracted from its layout; the cascode bias and the output bank schematic with
estimated wire loads; VDD through 1 ohm, EN from a logic output), signoff 1.6c, ngspice-45. Each run is

    signoff sim -j 1 sweeps/crossings.toml BENCH --corner CROSSING

where sweeps/crossings.toml is signoff/pudgem.toml with the crossings below added as [[corner]] entries
(`signoff validate` passes on it). The benches are the shortest of each block: startup_step (the core's
start-up and the whole chain), pulldown (the start-up's shut-off), linereg and psr (the mirrors and the
bank), headroom (every stacked device) and gmr (the core's law). startup_step runs with its row's 10 fixed
mismatch seeds (signoff leaves a sampled row out under --samples 0, so it would judge nothing); the others
have no seeds and run once without a mismatch draw. The verdicts are signoff's own lines ("row ..., met").

| crossing | process | VDD | temp | res/cap | why |
|---|---|---|---|---|---|
| slow_cold | ss | 3.0 V | -40 C | wcs | the locked corner, for comparison |
| ff_lowv_hot | ff | 3.0 V | 125 C | bcs | fast and hot at the low supply |
| ss_rcbcs_cold | ss | 3.0 V | -40 C | bcs | passives against transistors: low R (more current), small caps |
| ff_rcwcs_hot | ff | 3.6 V | 125 C | wcs | passives against transistors: high R (less current), large caps |
| sf_typ, fs_typ | sf, fs | 3.3 V | 27 C | typ | skewed mirrors (NMOS against PMOS) |
| sf_lowv_cold, fs_lowv_cold | sf, fs | 3.0 V | -40 C | wcs | skewed, with the largest Vgs stacks and the slowest start |
| sf_lowv_hot, fs_lowv_hot | sf, fs | 3.0 V | 125 C | bcs | skewed, with the largest overdrives against the 1.0 V pin and the least supply |

pulldown and gmr keep their rows' own points at every crossing (pulldown: -40 and 125 C at 3.0 and 3.6 V;
gmr: 3.0/3.3/3.6 V at -40/27/125 C), and linereg sweeps 3.0 to 3.6 V itself, so for those three a crossing
changes only the process and the passives: pulldown and gmr at ff_lowv_hot repeat fast_hot's figures.

## Result: every row is met at every crossing

No block stops working and no row is missed: 60 runs, 60 verdicts "met", none without a figure.

| bench | least margin over the crossings | where |
|---|---|---|
| startup_step | 1.39 us of 5 | ff_rcwcs_hot (the slowest crossing, above slow_cold's 1.11 us, with 3.6 us to spare) |
| pulldown | 0.124 nA of 50 | sf_typ, 125 C, 3.6 V |
| linereg | 0.78% of 1 | sf_lowv_cold |
| psr | 1.02% of 2 | fs_lowv_cold, slow_cold, sf_lowv_cold |
| headroom | 0.082 V against 0.05 | fs_lowv_cold |
| gmr | -4.40% of -10 | ss_rcbcs_cold, 125 C, 3.0 V |

Beside the rows: the output current moves with the constant-gm law (I proportional to 1/(µ·R²)) from
7.19 uA (fs_lowv_cold, least seed) to 15.29 uA (sf_lowv_hot, greatest seed), against 10 uA at tt; the
column amplifiers see that spread, which the specification does not bound (it holds gm·R instead).

An earlier run of the same target on the schematic core of commit 9d7622e (without wire loads, ideal
sources) also met every row; its least margins were 1.34 us, 0.061 nA, 0.78%, 0.73%, 0.082 V and -4.46%.

## Table (bench, crossing, figure, limit, met)

Figures as signoff printed them: for startup_step the worst of the 10 seeds, for pulldown and gmr the worst
of the row's points.

| bench | crossing | figure (worst) | limit | met |
|---|---|---|---|---|
| startup_step | slow_cold | 1.1135 us (worst seed; 10 seeds from 1.0999 to 1.1135) | <= 5 | yes |
| pulldown | slow_cold | 0.122387 nA at temp=125 vdd=3.6; 4 values from 0.057624 to 0.12239 | <= 50 | yes |
| linereg | slow_cold | 0.696919 % | <= 1 | yes |
| psr | slow_cold | 1.0154 % | <= 2 | yes |
| headroom | slow_cold | 0.0890502 V | >= 0.05 | yes |
| gmr | slow_cold | -3.8485 % at temp=125 vdd=3.0; 9 values from -3.8485 to 1.3762 | >= -10, <= 10 | yes |
| startup_step | ff_lowv_hot | 0.9344 us (worst seed; 10 seeds from 0.9154 to 0.9344) | <= 5 | yes |
| pulldown | ff_lowv_hot | 0.118345 nA at temp=125 vdd=3.6; 4 values from 0.056491 to 0.11835 | <= 50 | yes |
| linereg | ff_lowv_hot | 0.469285 % | <= 1 | yes |
| psr | ff_lowv_hot | 0.6384 % | <= 2 | yes |
| headroom | ff_lowv_hot | 0.0941106 V | >= 0.05 | yes |
| gmr | ff_lowv_hot | 2.9042 % at temp=-40 vdd=3.6; 9 values from -2.5803 to 2.9042 | >= -10, <= 10 | yes |
| startup_step | ss_rcbcs_cold | 0.9674 us (worst seed; 10 seeds from 0.9569 to 0.9674) | <= 5 | yes |
| pulldown | ss_rcbcs_cold | 0.119107 nA at temp=125 vdd=3.6; 4 values from 0.057316 to 0.11911 | <= 50 | yes |
| linereg | ss_rcbcs_cold | 0.600649 % | <= 1 | yes |
| psr | ss_rcbcs_cold | 0.8785 % | <= 2 | yes |
| headroom | ss_rcbcs_cold | 0.10901 V | >= 0.05 | yes |
| gmr | ss_rcbcs_cold | -4.3972 % at temp=125 vdd=3.0; 9 values from -4.3972 to 1.0154 | >= -10, <= 10 | yes |
| startup_step | ff_rcwcs_hot | 1.3853 us (worst seed; 10 seeds from 1.3665 to 1.3853) | <= 5 | yes |
| pulldown | ff_rcwcs_hot | 0.116205 nA at temp=125 vdd=3.6; 4 values from 0.056835 to 0.11621 | <= 50 | yes |
| linereg | ff_rcwcs_hot | 0.592573 % | <= 1 | yes |
| psr | ff_rcwcs_hot | 0.6567 % | <= 2 | yes |
| headroom | ff_rcwcs_hot | 0.117658 V | >= 0.05 | yes |
| gmr | ff_rcwcs_hot | 3.3105 % at temp=-40 vdd=3.6; 9 values from -2.0452 to 3.3105 | >= -10, <= 10 | yes |
| startup_step | sf_typ | 1.0678 us (worst seed; 10 seeds from 1.0531 to 1.0678) | <= 5 | yes |
| pulldown | sf_typ | 0.124265 nA at temp=125 vdd=3.6; 4 values from 0.05707 to 0.12427 | <= 50 | yes |
| linereg | sf_typ | 0.62521 % | <= 1 | yes |
| psr | sf_typ | 0.807 % | <= 2 | yes |
| headroom | sf_typ | 0.112026 V | >= 0.05 | yes |
| gmr | sf_typ | -3.6517 % at temp=125 vdd=3.0; 9 values from -3.6517 to 1.717 | >= -10, <= 10 | yes |
| startup_step | fs_typ | 1.0794 us (worst seed; 10 seeds from 1.0645 to 1.0794) | <= 5 | yes |
| pulldown | fs_typ | 0.117633 nA at temp=125 vdd=3.6; 4 values from 0.057012 to 0.11763 | <= 50 | yes |
| linereg | fs_typ | 0.601579 % | <= 1 | yes |
| psr | fs_typ | 0.8128 % | <= 2 | yes |
| headroom | fs_typ | 0.105386 V | >= 0.05 | yes |
| gmr | fs_typ | -2.7767 % at temp=125 vdd=3.0; 9 values from -2.7767 to 2.5727 | >= -10, <= 10 | yes |
| startup_step | sf_lowv_cold | 1.1025 us (worst seed; 10 seeds from 1.0839 to 1.1025) | <= 5 | yes |
| pulldown | sf_lowv_cold | 0.123977 nA at temp=125 vdd=3.6; 4 values from 0.057153 to 0.12398 | <= 50 | yes |
| linereg | sf_lowv_cold | 0.784273 % | <= 1 | yes |
| psr | sf_lowv_cold | 1.0148 % | <= 2 | yes |
| headroom | sf_lowv_cold | 0.0869189 V | >= 0.05 | yes |
| gmr | sf_lowv_cold | -3.3895 % at temp=125 vdd=3.0; 9 values from -3.3895 to 1.9008 | >= -10, <= 10 | yes |
| startup_step | fs_lowv_cold | 1.1216 us (worst seed; 10 seeds from 1.1025 to 1.1216) | <= 5 | yes |
| pulldown | fs_lowv_cold | 0.117667 nA at temp=125 vdd=3.6; 4 values from 0.057117 to 0.11767 | <= 50 | yes |
| linereg | fs_lowv_cold | 0.751356 % | <= 1 | yes |
| psr | fs_lowv_cold | 1.0208 % | <= 2 | yes |
| headroom | fs_lowv_cold | 0.0821083 V | >= 0.05 | yes |
| gmr | fs_lowv_cold | 2.7583 % at temp=-40 vdd=3.6; 9 values from -2.5173 to 2.7583 | >= -10, <= 10 | yes |
| startup_step | sf_lowv_hot | 0.7975 us (worst seed; 10 seeds from 0.7843 to 0.7975) | <= 5 | yes |
| pulldown | sf_lowv_hot | 0.122415 nA at temp=125 vdd=3.6; 4 values from 0.056951 to 0.12241 | <= 50 | yes |
| linereg | sf_lowv_hot | 0.42744 % | <= 1 | yes |
| psr | sf_lowv_hot | 0.6263 % | <= 2 | yes |
| headroom | sf_lowv_hot | 0.150412 V | >= 0.05 | yes |
| gmr | sf_lowv_hot | -3.9347 % at temp=125 vdd=3.0; 9 values from -3.9347 to 1.5209 | >= -10, <= 10 | yes |
| startup_step | fs_lowv_hot | 0.8899 us (worst seed; 10 seeds from 0.8774 to 0.8899) | <= 5 | yes |
| pulldown | fs_lowv_hot | 0.116887 nA at temp=125 vdd=3.6; 4 values from 0.05684 to 0.11689 | <= 50 | yes |
| linereg | fs_lowv_hot | 0.420124 % | <= 1 | yes |
| psr | fs_lowv_hot | 0.6356 % | <= 2 | yes |
| headroom | fs_lowv_hot | 0.113346 V | >= 0.05 | yes |
| gmr | fs_lowv_hot | -3.0548 % at temp=125 vdd=3.0; 9 values from -3.0548 to 2.3752 | >= -10, <= 10 | yes |

# pudgem_lv: crossings outside its locked corners

What ran: `VARIANT=lv sh sweeps/crossings.sh` (what `make crossings VARIANT=lv` runs) on 2026-12-26 from 09:10
UTC, design sources of commit 5096391 with the three blocks extracted from their layouts as signoff/pudgem_lv.toml
configures them, signoff 1.6c, ngspice-45; then the same loop with `--schematic` (10 min). Each run is

    signoff sim -j 1 sweeps/lv_crossings.toml BENCH --corner CROSSING

where sweeps/lv_crossings.toml is signoff/pudgem_lv.toml with the crossings below (`signoff validate` passes on
it, every corner with vmin = 1.08 and vmax = 1.32). The benches are pudgem's list and the variant's compliance
row (the outputs at 0.4 V); startup_step with its 10 fixed seeds, the others once without a mismatch draw.

| crossing | process | VDD | temp | res/cap | why |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -40 C | wcs | the locked corner, for comparison |
| ss_lowv_hot_rcwcs | ss | 1.08 V | 125 C | wcs | VNC at its highest against the copy stack hot; compliance |
| ss_lowv_cold_rcbcs | ss | 1.08 V | -40 C | bcs | the largest Vgs stacks at the largest current |
| ff_highv_cold_rcbcs, _rcwcs | ff | 1.32 V | -40 C | bcs, wcs | VPC at its highest against the PMOS copies; the shut-off's cold end (R7) |
| ff_highv_hot_rcbcs | ff | 1.32 V | 125 C | bcs | fast_hot's point, run with the crossings |
| ff_highv_hot_rcwcs | ff | 1.32 V | 125 C | wcs | the least core current when fast and hot: VX and the pull-down (R23) |
| ff_lowv_hot | ff | 1.08 V | 125 C | bcs | the largest overdrives at the low supply |
| sf_typ, fs_typ | sf, fs | 1.2 V | 27 C | typ | skewed mirrors |
| sf_lowv_cold, fs_lowv_cold | sf, fs | 1.08 V | -40 C | wcs | skewed, the largest stacks, the slowest start |
| sf_lowv_hot, fs_lowv_hot | sf, fs | 1.08 V | 125 C | bcs | skewed, hot at the low supply: VPC's and VNC's copies |

## Result: 93 of 98 runs met; five missed, at three crossings with slow NMOS at 1.08 V

The first run of the list, on the schematics before the sizes below, missed headroom at seven crossings (least
margin -45 mV at sf_lowv_hot; -20 mV ss_lowv_hot_rcwcs; 16 / 18 / 39 / 46 / 48 mV at fs_lowv_hot,
ss_lowv_cold_rcbcs, ff_highv_cold_rcwcs, ff_highv_cold_rcbcs, ff_highv_hot_rcwcs), compliance at two (-1.075 /
-1.008 %), and read 40.9 nA of pull-down
and 0.88 % of line regulation at ff_highv_hot_rcwcs against the plan's budgets of 10 nA and 0.5 %. Fixed: VPC's
diode (XMPVA 1.3u/4u) and VNC's copy cascode (XMPCC 5u/1u), note "VPC's spread over the crossings"; the sense
stack's lower diode (MSNB 1u/1u), note "The pull-down at fast, hot, high R".

Still missed (note "VNC follows the NMOS corner twice (open)"): headroom at sf_lowv_hot (-33 mV),
ss_lowv_hot_rcwcs (5 mV) and ss_lowv_cold_rcbcs (38 mV), each XMPCC, VNC's copy cascode; compliance at
sf_lowv_hot (-1.077 %) and ss_lowv_hot_rcwcs (-1.008 %). Over the plan's budget but inside the limit: linereg at
ff_highv_hot_rcwcs 0.58 % (note "line regulation at fast, hot, high R").

| bench | least margin over the crossings (extracted) | where |
|---|---|---|
| startup_step | 2.46 us of 5 | slow_cold (the slowest; 2.33 us on the schematics) |
| pulldown | 7.16 nA of 50 (plan's budget 10) | ff_highv_cold_rcwcs and ff_highv_hot_rcwcs, 125 C, 1.32 V |
| linereg | 0.79 % of 1 | ss_lowv_cold_rcbcs |
| psr | 1.88 % of 2 | slow_cold (1.32 % on the schematics: the extracted blocks' coupling) |
| headroom | -0.033 V against 0.05 | sf_lowv_hot (missed) |
| gmr | -2.54 % of -10 | ss_lowv_cold_rcbcs and fs_lowv_hot, 125 C, 1.08 V |
| compliance | -1.077 % of -1 | sf_lowv_hot (missed) |

Schematics and extracted blocks give the same figures to 0.1 % but for psr (+40 to +50 % extracted) and
startup_step (up to +0.13 us).

## Table (bench, crossing, figure on the schematics and extracted, limit, met)

Figures as signoff printed them: for startup_step the worst of the 10 seeds, for pulldown and gmr the worst of
the row's points.

| bench | crossing | schematics | extracted | limit | met |
|---|---|---|---|---|---|
| startup_step | slow_cold | 2.3341 us (worst seed; 10 seeds from 2.2776 to 2.3341) | 2.4598 us (worst seed; 10 seeds from 2.3885 to 2.4598) | <= 5 | yes |
| pulldown | slow_cold | 0.47453 nA temp=125 vdd=1.32 (4 values from 0.030599 to 0.47453) | 0.471456 nA temp=125 vdd=1.32 (4 values from 0.097165 to 0.47146) | <= 50 | yes |
| linereg | slow_cold | 0.769684 % | 0.769571 % | <= 1 | yes |
| psr | slow_cold | 1.3199 % | 1.8837 % | <= 2 | yes |
| headroom | slow_cold | 0.0712087 V | 0.0712089 V | >= 0.05 | yes |
| gmr | slow_cold | -1.5255 % temp=125 vdd=1.08 (9 values from -1.5255 to 0.5046) | -1.5259 % temp=125 vdd=1.08 (9 values from -1.5259 to 0.5043) | >= -10, <= 10 | yes |
| compliance | slow_cold | -0.903574 % | -0.903713 % | >= -1, <= 1 | yes |
| startup_step | ss_lowv_hot_rcwcs | 1.504 us (worst seed; 10 seeds from 1.4922 to 1.504) | 1.5509 us (worst seed; 10 seeds from 1.5319 to 1.5509) | <= 5 | yes |
| pulldown | ss_lowv_hot_rcwcs | 0.47453 nA temp=125 vdd=1.32 (4 values from 0.030599 to 0.47453) | 0.471456 nA temp=125 vdd=1.32 (4 values from 0.097165 to 0.47146) | <= 50 | yes |
| linereg | ss_lowv_hot_rcwcs | 0.654378 % | 0.654377 % | <= 1 | yes |
| psr | ss_lowv_hot_rcwcs | 0.6661 % | 0.9423 % | <= 2 | yes |
| headroom | ss_lowv_hot_rcwcs | 0.00523005 V | 0.0052291 V | >= 0.05 | no |
| gmr | ss_lowv_hot_rcwcs | -1.5255 % temp=125 vdd=1.08 (9 values from -1.5255 to 0.5046) | -1.5259 % temp=125 vdd=1.08 (9 values from -1.5259 to 0.5043) | >= -10, <= 10 | yes |
| compliance | ss_lowv_hot_rcwcs | -1.00757 % | -1.00757 % | >= -1, <= 1 | no |
| startup_step | ss_lowv_cold_rcbcs | 2.132 us (worst seed; 10 seeds from 2.0745 to 2.132) | 2.2621 us (worst seed; 10 seeds from 2.1936 to 2.2621) | <= 5 | yes |
| pulldown | ss_lowv_cold_rcbcs | 0.475098 nA temp=125 vdd=1.32 (4 values from 0.030427 to 0.4751) | 0.471807 nA temp=125 vdd=1.32 (4 values from 0.096282 to 0.47181) | <= 50 | yes |
| linereg | ss_lowv_cold_rcbcs | 0.789582 % | 0.789496 % | <= 1 | yes |
| psr | ss_lowv_cold_rcbcs | 1.1703 % | 1.6601 % | <= 2 | yes |
| headroom | ss_lowv_cold_rcbcs | 0.037863 V | 0.0378623 V | >= 0.05 | no |
| gmr | ss_lowv_cold_rcbcs | -2.5423 % temp=125 vdd=1.08 (9 values from -2.5423 to -0.5439) | -2.5426 % temp=125 vdd=1.08 (9 values from -2.5426 to -0.5442) | >= -10, <= 10 | yes |
| compliance | ss_lowv_cold_rcbcs | -0.954691 % | -0.954797 % | >= -1, <= 1 | yes |
| startup_step | ff_highv_cold_rcbcs | 0.7419 us (worst seed; 10 seeds from 0.6932 to 0.7419) | 0.8312 us (worst seed; 10 seeds from 0.7854 to 0.8312) | <= 5 | yes |
| pulldown | ff_highv_cold_rcbcs | 2.39145 nA temp=125 vdd=1.32 (4 values from 0.18542 to 2.3914) | 2.35344 nA temp=125 vdd=1.32 (4 values from 0.18183 to 2.3534) | <= 50 | yes |
| linereg | ff_highv_cold_rcbcs | 0.701817 % | 0.701636 % | <= 1 | yes |
| psr | ff_highv_cold_rcbcs | 0.9824 % | 1.4782 % | <= 2 | yes |
| headroom | ff_highv_cold_rcbcs | 0.0597387 V | 0.0597397 V | >= 0.05 | yes |
| gmr | ff_highv_cold_rcbcs | -2.1169 % temp=125 vdd=1.08 (9 values from -2.1169 to 0.0592) | -2.1166 % temp=125 vdd=1.08 (9 values from -2.1166 to 0.0595) | >= -10, <= 10 | yes |
| compliance | ff_highv_cold_rcbcs | -0.749092 % | -0.749049 % | >= -1, <= 1 | yes |
| startup_step | ff_highv_cold_rcwcs | 0.9819 us (worst seed; 10 seeds from 0.8705 to 0.9819) | 1.0837 us (worst seed; 10 seeds from 1.0421 to 1.0837) | <= 5 | yes |
| pulldown | ff_highv_cold_rcwcs | 7.20165 nA temp=125 vdd=1.32 (4 values from 0.18513 to 7.2016) | 7.16378 nA temp=125 vdd=1.32 (4 values from 0.18164 to 7.1638) | <= 50 | yes |
| linereg | ff_highv_cold_rcwcs | 0.68491 % | 0.68466 % | <= 1 | yes |
| psr | ff_highv_cold_rcwcs | 1.1101 % | 1.6018 % | <= 2 | yes |
| headroom | ff_highv_cold_rcwcs | 0.0509806 V | 0.0509814 V | >= 0.05 | yes |
| gmr | ff_highv_cold_rcwcs | -1.2669 % temp=125 vdd=1.08 (9 values from -1.2669 to 1.1135) | -1.2664 % temp=125 vdd=1.08 (9 values from -1.2664 to 1.1143) | >= -10, <= 10 | yes |
| compliance | ff_highv_cold_rcwcs | -0.778857 % | -0.778817 % | >= -1, <= 1 | yes |
| startup_step | ff_highv_hot_rcbcs | 0.8159 us (worst seed; 10 seeds from 0.7976 to 0.8159) | 0.7993 us (worst seed; 10 seeds from 0.7562 to 0.7993) | <= 5 | yes |
| pulldown | ff_highv_hot_rcbcs | 2.39145 nA temp=125 vdd=1.32 (4 values from 0.18542 to 2.3914) | 2.35344 nA temp=125 vdd=1.32 (4 values from 0.18183 to 2.3534) | <= 50 | yes |
| linereg | ff_highv_hot_rcbcs | 0.548213 % | 0.547915 % | <= 1 | yes |
| psr | ff_highv_hot_rcbcs | 0.4857 % | 0.7242 % | <= 2 | yes |
| headroom | ff_highv_hot_rcbcs | 0.0816107 V | 0.0816135 V | >= 0.05 | yes |
| gmr | ff_highv_hot_rcbcs | -2.1169 % temp=125 vdd=1.08 (9 values from -2.1169 to 0.0592) | -2.1166 % temp=125 vdd=1.08 (9 values from -2.1166 to 0.0595) | >= -10, <= 10 | yes |
| compliance | ff_highv_hot_rcbcs | -0.75179 % | -0.751725 % | >= -1, <= 1 | yes |
| startup_step | ff_highv_hot_rcwcs | 0.8204 us (worst seed; 10 seeds from 0.7469 to 0.8204) | 0.9438 us (worst seed; 10 seeds from 0.859 to 0.9438) | <= 5 | yes |
| pulldown | ff_highv_hot_rcwcs | 7.20165 nA temp=125 vdd=1.32 (4 values from 0.18513 to 7.2016) | 7.16378 nA temp=125 vdd=1.32 (4 values from 0.18164 to 7.1638) | <= 50 | yes |
| linereg | ff_highv_hot_rcwcs | 0.579741 % | 0.579193 % | <= 1 | yes |
| psr | ff_highv_hot_rcwcs | 0.5353 % | 0.8036 % | <= 2 | yes |
| headroom | ff_highv_hot_rcwcs | 0.0659324 V | 0.0659339 V | >= 0.05 | yes |
| gmr | ff_highv_hot_rcwcs | -1.2669 % temp=125 vdd=1.08 (9 values from -1.2669 to 1.1135) | -1.2664 % temp=125 vdd=1.08 (9 values from -1.2664 to 1.1143) | >= -10, <= 10 | yes |
| compliance | ff_highv_hot_rcwcs | -0.733097 % | -0.732862 % | >= -1, <= 1 | yes |
| startup_step | ff_lowv_hot | 1.0427 us (worst seed; 10 seeds from 1.0347 to 1.0427) | 1.061 us (worst seed; 10 seeds from 1.0513 to 1.061) | <= 5 | yes |
| pulldown | ff_lowv_hot | 2.39145 nA temp=125 vdd=1.32 (4 values from 0.18542 to 2.3914) | 2.35344 nA temp=125 vdd=1.32 (4 values from 0.18183 to 2.3534) | <= 50 | yes |
| linereg | ff_lowv_hot | 0.548213 % | 0.547915 % | <= 1 | yes |
| psr | ff_lowv_hot | 0.55 % | 0.7859 % | <= 2 | yes |
| headroom | ff_lowv_hot | 0.0722944 V | 0.0722987 V | >= 0.05 | yes |
| gmr | ff_lowv_hot | -2.1169 % temp=125 vdd=1.08 (9 values from -2.1169 to 0.0592) | -2.1166 % temp=125 vdd=1.08 (9 values from -2.1166 to 0.0595) | >= -10, <= 10 | yes |
| compliance | ff_lowv_hot | -0.750413 % | -0.750288 % | >= -1, <= 1 | yes |
| startup_step | sf_typ | 1.072 us (worst seed; 10 seeds from 1.0607 to 1.072) | 1.0537 us (worst seed; 10 seeds from 1.0202 to 1.0537) | <= 5 | yes |
| pulldown | sf_typ | 0.637533 nA temp=125 vdd=1.32 (4 values from 0.031786 to 0.63753) | 0.629833 nA temp=125 vdd=1.32 (4 values from 0.088602 to 0.62983) | <= 50 | yes |
| linereg | sf_typ | 0.643881 % | 0.643826 % | <= 1 | yes |
| psr | sf_typ | 0.8404 % | 1.2252 % | <= 2 | yes |
| headroom | sf_typ | 0.0762925 V | 0.0762938 V | >= 0.05 | yes |
| gmr | sf_typ | -1.4418 % temp=125 vdd=1.08 (9 values from -1.4418 to 0.6888) | -1.4418 % temp=125 vdd=1.08 (9 values from -1.4418 to 0.6891) | >= -10, <= 10 | yes |
| compliance | sf_typ | -0.869756 % | -0.86974 % | >= -1, <= 1 | yes |
| startup_step | fs_typ | 1.1928 us (worst seed; 10 seeds from 1.1812 to 1.1928) | 1.1976 us (worst seed; 10 seeds from 1.1806 to 1.1976) | <= 5 | yes |
| pulldown | fs_typ | 1.2454 nA temp=125 vdd=1.32 (4 values from 0.091047 to 1.2454) | 1.22726 nA temp=125 vdd=1.32 (4 values from 0.095767 to 1.2273) | <= 50 | yes |
| linereg | fs_typ | 0.661589 % | 0.661535 % | <= 1 | yes |
| psr | fs_typ | 0.8202 % | 1.2145 % | <= 2 | yes |
| headroom | fs_typ | 0.0650311 V | 0.0650316 V | >= 0.05 | yes |
| gmr | fs_typ | -2.0604 % temp=125 vdd=1.08 (9 values from -2.0604 to -0.0761) | -2.0604 % temp=125 vdd=1.08 (9 values from -2.0604 to -0.0765) | >= -10, <= 10 | yes |
| compliance | fs_typ | -0.779692 % | -0.779649 % | >= -1, <= 1 | yes |
| startup_step | sf_lowv_cold | 1.3896 us (worst seed; 10 seeds from 1.3708 to 1.3896) | 1.3959 us (worst seed; 10 seeds from 1.343 to 1.3959) | <= 5 | yes |
| pulldown | sf_lowv_cold | 0.641358 nA temp=125 vdd=1.32 (4 values from 0.031795 to 0.64136) | 0.633918 nA temp=125 vdd=1.32 (4 values from 0.088875 to 0.63392) | <= 50 | yes |
| linereg | sf_lowv_cold | 0.707879 % | 0.707747 % | <= 1 | yes |
| psr | sf_lowv_cold | 1.2718 % | 1.8272 % | <= 2 | yes |
| headroom | sf_lowv_cold | 0.063666 V | 0.063667 V | >= 0.05 | yes |
| gmr | sf_lowv_cold | 1.2115 % temp=-40 vdd=1.32 (9 values from -0.9517 to 1.2115) | 1.2119 % temp=-40 vdd=1.32 (9 values from -0.9517 to 1.2119) | >= -10, <= 10 | yes |
| compliance | sf_lowv_cold | -0.84893 % | -0.849063 % | >= -1, <= 1 | yes |
| startup_step | fs_lowv_cold | 1.6941 us (worst seed; 10 seeds from 1.672 to 1.6941) | 1.7422 us (worst seed; 10 seeds from 1.7062 to 1.7422) | <= 5 | yes |
| pulldown | fs_lowv_cold | 1.25614 nA temp=125 vdd=1.32 (4 values from 0.09101 to 1.2561) | 1.23816 nA temp=125 vdd=1.32 (4 values from 0.095824 to 1.2382) | <= 50 | yes |
| linereg | fs_lowv_cold | 0.737556 % | 0.737457 % | <= 1 | yes |
| psr | fs_lowv_cold | 1.23 % | 1.8009 % | <= 2 | yes |
| headroom | fs_lowv_cold | 0.0516316 V | 0.0516319 V | >= 0.05 | yes |
| gmr | fs_lowv_cold | -1.6127 % temp=125 vdd=1.08 (9 values from -1.6127 to 0.4396) | -1.6126 % temp=125 vdd=1.08 (9 values from -1.6126 to 0.4392) | >= -10, <= 10 | yes |
| compliance | fs_lowv_cold | -0.801832 % | -0.801878 % | >= -1, <= 1 | yes |
| startup_step | sf_lowv_hot | 1.1599 us (worst seed; 10 seeds from 1.1501 to 1.1599) | 1.199 us (worst seed; 10 seeds from 1.1842 to 1.199) | <= 5 | yes |
| pulldown | sf_lowv_hot | 0.63651 nA temp=125 vdd=1.32 (4 values from 0.031794 to 0.63651) | 0.628526 nA temp=125 vdd=1.32 (4 values from 0.088338 to 0.62853) | <= 50 | yes |
| linereg | sf_lowv_hot | 0.603186 % | 0.603124 % | <= 1 | yes |
| psr | sf_lowv_hot | 0.5928 % | 0.828 % | <= 2 | yes |
| headroom | sf_lowv_hot | -0.033175 V | -0.03318 V | >= 0.05 | no |
| gmr | sf_lowv_hot | -1.9578 % temp=125 vdd=1.08 (9 values from -1.9578 to 0.1539) | -1.9578 % temp=125 vdd=1.08 (9 values from -1.9578 to 0.1538) | >= -10, <= 10 | yes |
| compliance | sf_lowv_hot | -1.07711 % | -1.0771 % | >= -1, <= 1 | no |
| startup_step | fs_lowv_hot | 1.1947 us (worst seed; 10 seeds from 1.1851 to 1.1947) | 1.2381 us (worst seed; 10 seeds from 1.2152 to 1.2381) | <= 5 | yes |
| pulldown | fs_lowv_hot | 1.243 nA temp=125 vdd=1.32 (4 values from 0.091088 to 1.243) | 1.22467 nA temp=125 vdd=1.32 (4 values from 0.095702 to 1.2247) | <= 50 | yes |
| linereg | fs_lowv_hot | 0.606693 % | 0.606633 % | <= 1 | yes |
| psr | fs_lowv_hot | 0.588 % | 0.825 % | <= 2 | yes |
| headroom | fs_lowv_hot | 0.061804 V | 0.0618024 V | >= 0.05 | yes |
| gmr | fs_lowv_hot | -2.5342 % temp=125 vdd=1.08 (9 values from -2.5342 to -0.611) | -2.5346 % temp=125 vdd=1.08 (9 values from -2.5346 to -0.6113) | >= -10, <= 10 | yes |
| compliance | fs_lowv_hot | -0.822409 % | -0.822348 % | >= -1, <= 1 | yes |

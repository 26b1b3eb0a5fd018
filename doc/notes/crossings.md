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

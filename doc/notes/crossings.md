# Crossings outside the locked corners

What ran: `make crossings` (sh sweeps/crossings.sh) on 2026-12-25 from 11:35 UTC, design sources and benches
of commit 9d7622e, signoff 1.6c, ngspice-45, schematic netlists. Each run is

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
| startup_step | 1.34 us of 5 | ff_rcwcs_hot (slowest of all crossings, above slow_cold's 1.14 us; cause not looked into, with 3.7 us to spare) |
| pulldown | 0.061 nA of 50 | ff_lowv_hot (= fast_hot), 125 C, 3.6 V |
| linereg | 0.78% of 1 | sf_lowv_cold |
| psr | 0.73% of 2 | slow_cold, fs_lowv_cold |
| headroom | 0.082 V against 0.05 (MNR) | fs_lowv_cold |
| gmr | -4.46% of -10 | ss_rcbcs_cold, 125 C, 3.0 V |

Beside the rows: the output current moves with the constant-gm law (I proportional to 1/(µ·R²)) from
7.09 uA (fs_lowv_cold, least seed) to 15.32 uA (sf_lowv_hot, greatest seed), against 10 uA at tt; the
column amplifiers see that spread, which the specification does not bound (it holds gm·R instead).

## Table (bench, crossing, figure, limit, met)

Figures as signoff printed them: for startup_step the worst of the 10 seeds, for pulldown and gmr the worst
of the row's points.

| bench | crossing | figure (worst) | limit | met |
|---|---|---|---|---|
| startup_step | slow_cold | 1.1429 us (worst seed; 10 seeds from 1.1325 to 1.1429) | <= 5 us | yes |
| pulldown | slow_cold | 0.0380896 nA at temp=125 vdd=3.6; 4 values from 0.012865 to 0.03809 | <= 50 nA | yes |
| linereg | slow_cold | 0.697579 % | <= 1 % | yes |
| psr | slow_cold | 0.7264 % | <= 2 % | yes |
| headroom | slow_cold | 0.0893473 V | >= 0.05 V | yes |
| gmr | slow_cold | -3.9327 % at temp=125 vdd=3.0; 9 values from -3.9327 to 1.4163 | -10 to 10 % | yes |
| startup_step | ff_lowv_hot | 0.875 us (worst seed; 10 seeds from 0.8426 to 0.875) | <= 5 us | yes |
| pulldown | ff_lowv_hot | 0.0604466 nA at temp=125 vdd=3.6; 4 values from 0.012917 to 0.060447 | <= 50 nA | yes |
| linereg | ff_lowv_hot | 0.469477 % | <= 1 % | yes |
| psr | ff_lowv_hot | 0.466 % | <= 2 % | yes |
| headroom | ff_lowv_hot | 0.0937882 V | >= 0.05 V | yes |
| gmr | ff_lowv_hot | 3.0112 % at temp=-40 vdd=3.6; 9 values from -2.6258 to 3.0112 | -10 to 10 % | yes |
| startup_step | ss_rcbcs_cold | 0.9747 us (worst seed; 10 seeds from 0.9666 to 0.9747) | <= 5 us | yes |
| pulldown | ss_rcbcs_cold | 0.0381416 nA at temp=125 vdd=3.6; 4 values from 0.012833 to 0.038142 | <= 50 nA | yes |
| linereg | ss_rcbcs_cold | 0.601145 % | <= 1 % | yes |
| psr | ss_rcbcs_cold | 0.6307 % | <= 2 % | yes |
| headroom | ss_rcbcs_cold | 0.109383 V | >= 0.05 V | yes |
| gmr | ss_rcbcs_cold | -4.457 % at temp=125 vdd=3.0; 9 values from -4.457 to 1.0845 | -10 to 10 % | yes |
| startup_step | ff_rcwcs_hot | 1.3374 us (worst seed; 10 seeds from 1.3079 to 1.3374) | <= 5 us | yes |
| pulldown | ff_rcwcs_hot | 0.04801 nA at temp=125 vdd=3.6; 4 values from 0.012974 to 0.04801 | <= 50 nA | yes |
| linereg | ff_rcwcs_hot | 0.592964 % | <= 1 % | yes |
| psr | ff_rcwcs_hot | 0.4602 % | <= 2 % | yes |
| headroom | ff_rcwcs_hot | 0.117446 V | >= 0.05 V | yes |
| gmr | ff_rcwcs_hot | 3.395 % at temp=-40 vdd=3.6; 9 values from -2.1137 to 3.395 | -10 to 10 % | yes |
| startup_step | sf_typ | 1.0122 us (worst seed; 10 seeds from 0.9874 to 1.0122) | <= 5 us | yes |
| pulldown | sf_typ | 0.0494776 nA at temp=125 vdd=3.6; 4 values from 0.012821 to 0.049478 | <= 50 nA | yes |
| linereg | sf_typ | 0.625614 % | <= 1 % | yes |
| psr | sf_typ | 0.5702 % | <= 2 % | yes |
| headroom | sf_typ | 0.112399 V | >= 0.05 V | yes |
| gmr | sf_typ | -3.7099 % at temp=125 vdd=3.0; 9 values from -3.7099 to 1.8029 | -10 to 10 % | yes |
| startup_step | fs_typ | 1.0182 us (worst seed; 10 seeds from 0.9951 to 1.0182) | <= 5 us | yes |
| pulldown | fs_typ | 0.0340196 nA at temp=125 vdd=3.6; 4 values from 0.012913 to 0.03402 | <= 50 nA | yes |
| linereg | fs_typ | 0.602033 % | <= 1 % | yes |
| psr | fs_typ | 0.5735 % | <= 2 % | yes |
| headroom | fs_typ | 0.105718 V | >= 0.05 V | yes |
| gmr | fs_typ | -2.8462 % at temp=125 vdd=3.0; 9 values from -2.8462 to 2.6381 | -10 to 10 % | yes |
| startup_step | sf_lowv_cold | 1.0324 us (worst seed; 10 seeds from 0.9989 to 1.0324) | <= 5 us | yes |
| pulldown | sf_lowv_cold | 0.0465489 nA at temp=125 vdd=3.6; 4 values from 0.01284 to 0.046549 | <= 50 nA | yes |
| linereg | sf_lowv_cold | 0.784623 % | <= 1 % | yes |
| psr | sf_lowv_cold | 0.7219 % | <= 2 % | yes |
| headroom | sf_lowv_cold | 0.0872408 V | >= 0.05 V | yes |
| gmr | sf_lowv_cold | -3.4595 % at temp=125 vdd=3.0; 9 values from -3.4595 to 1.9757 | -10 to 10 % | yes |
| startup_step | fs_lowv_cold | 1.0446 us (worst seed; 10 seeds from 1.0143 to 1.0446) | <= 5 us | yes |
| pulldown | fs_lowv_cold | 0.0335763 nA at temp=125 vdd=3.6; 4 values from 0.012933 to 0.033576 | <= 50 nA | yes |
| linereg | fs_lowv_cold | 0.751949 % | <= 1 % | yes |
| psr | fs_lowv_cold | 0.7259 % | <= 2 % | yes |
| headroom | fs_lowv_cold | 0.0823944 V | >= 0.05 V | yes |
| gmr | fs_lowv_cold | 2.8099 % at temp=-40 vdd=3.6; 9 values from -2.5987 to 2.8099 | -10 to 10 % | yes |
| startup_step | sf_lowv_hot | 0.8017 us (worst seed; 10 seeds from 0.7939 to 0.8017) | <= 5 us | yes |
| pulldown | sf_lowv_hot | 0.0513535 nA at temp=125 vdd=3.6; 4 values from 0.012811 to 0.051354 | <= 50 nA | yes |
| linereg | sf_lowv_hot | 0.427627 % | <= 1 % | yes |
| psr | sf_lowv_hot | 0.4579 % | <= 2 % | yes |
| headroom | sf_lowv_hot | 0.150052 V | >= 0.05 V | yes |
| gmr | sf_lowv_hot | -3.9822 % at temp=125 vdd=3.0; 9 values from -3.9822 to 1.6191 | -10 to 10 % | yes |
| startup_step | fs_lowv_hot | 0.892 us (worst seed; 10 seeds from 0.8867 to 0.892) | <= 5 us | yes |
| pulldown | fs_lowv_hot | 0.0346621 nA at temp=125 vdd=3.6; 4 values from 0.012895 to 0.034662 | <= 50 nA | yes |
| linereg | fs_lowv_hot | 0.420349 % | <= 1 % | yes |
| psr | fs_lowv_hot | 0.4656 % | <= 2 % | yes |
| headroom | fs_lowv_hot | 0.113028 V | >= 0.05 V | yes |
| gmr | fs_lowv_hot | -3.1119 % at temp=125 vdd=3.0; 9 values from -3.1119 to 2.4547 | -10 to 10 % | yes |

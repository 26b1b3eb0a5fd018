# Output current noise at 10 kHz: three recorded attempts

Stretch row `noise` (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). Design sources of commit
9d7622e: 4.27 pA/rtHz at tt, 3.54 at slow_cold, 5.50 at fast_hot. Three attempts were made on copies of
the three leaf cells (made in build/noise/a1..a3 and not kept: each change is given below device by
device), each run through `sweeps/noise_attempt.toml` (the benches of signoff/pudgem.toml on
the cells in the folder given by `-D cells=`), with `sh sweeps/noise_attempt.sh DIR OUT`, on 2026-12-25
(signoff 1.6c, ngspice-45). Each cost figure is signoff's own for that row; start-up is the worst of the
rows' 10 fixed seeds at slow_cold. The "before" figures are the same record on spice/ as it stands
(`sh sweeps/noise_attempt.sh spice OUT`, same day).

**Outcome: no attempt meets 3 pA/rtHz at all three corners.** The best is attempt 3: 2.43 (tt), 1.99
(slow_cold), **3.14 pA/rtHz (fast_hot)**, with every row that was run still met. Attempt 2 meets the row at
tt (2.77) and slow_cold (2.28) but not at fast_hot (3.52). The netlists in spice/ are unchanged.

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

## Attempt 1: source degeneration of every PMOS on VPG

Hand analysis. A MOS with rppd degeneration R in its source has an output noise power
S_mos/(1 + gm·R)² + (4kT/R)·(gm·R/(1 + gm·R))². With 0.5 V across R at 20 uA (R = 25 kohm, gm·R = 2.7):
the MOS part falls by 13.7 (thermal and flicker alike), the resistor adds 4kT·2.1e-5 S against the MOS's
~4kT·7.2e-5 S of thermal noise, so MP1, MP2 and MPO (9.65 of 18.2 pA²/Hz at tt) fall to ~19% of their
power: 4.27 -> ~3.2 pA/rtHz at tt. Every PMOS on VPG must carry the same drop or its copy ratio moves, and
VPC must move down with it so the cascodes keep their headroom: the VPC diode gets its own resistor.

Change (netlist diff in words):
- pudgem_core: XMP1 and XMP2 sources go to new nodes s1, s2, each through an rppd w=1u l=97u (25 kohm,
  XRD1, XRD2) to VDD; the start-up sense copy XMSP through rppd w=0.5u l=486u (250 kohm, 10 x) to VDD.
- pudgem_casbias: the VNC copy XMPCP through rppd w=0.5u l=389u (200 kohm, 8 x) to VDD; the VPC diode
  XMPV through the same 200 kohm, so VPC drops by 8 x 25 kohm x 2.4 uA = 0.47 V with the core's sources.
- pudgem_outbank: XMPO through two 25 kohm units in series (50 kohm for the 10 uA copy).
- every added rppd has its substrate terminal on VSS, as RS does.

| row | tt | slow_cold | fast_hot | before: 9d7622e, tt / slow_cold / fast_hot |
|---|---|---|---|---|
| noise, pA/rtHz (at most 3) | **3.17** | **2.62** | **4.01** | 4.27 / 3.54 / 5.50 |
| headroom, V (at least 0.05) | 0.109 | 0.089 | 0.094 | 0.109 / 0.089 / 0.093 |
| linereg, % (at most 1) | 0.54 | 0.62 | 0.49 | 0.61 / 0.70 / 0.47 |
| psr, % (at most 2) | 0.31 | 0.35 | 0.32 | 0.57 / 0.73 / 0.41 |
| iq, uA (at most 70; tt) | 57.31 | | | 57.68 |
| startup_step, us (at most 5; slow_cold, 10 seeds) | | 2.27 | | 1.14 |
| startup_forced, us (at most 5; slow_cold, 10 seeds) | | 2.31 | | 1.12 |

Area: no gate area; rppd bodies 2 x 97 + 243 + 2 x 194.5 + 2 x 97 = 1020 um². Result: 3.17 at tt, as
estimated; the PMOS devices themselves now give 4% of the power at tt. What is left leads at fast_hot (16.1 pA²/Hz): MN1
4.2, MNR and MO1 2.7 each, RS 2.5, XRD1 + XRD2 1.6, MN2 1.4. Start-up is 0.9 us slower at slow_cold: VPG
and VPC now swing 0.4-0.5 V further from their parked level at VDD. The supply current fell by 0.4 uA
(the casbias and start-up copies carry slightly less).

## Attempt 2: attempt 1, and degeneration of the NMOS reference and sinks

Hand analysis. MNR and MO1 (gm = 83.5 uS at 10 uA) give 3.6 of the 10.1 pA²/Hz left at tt. 20 kohm under
each (0.2 V, gm·R = 1.7) cuts their MOS part by 7.1 and adds the resistor's 4kT·2.0e-5 S: each falls to
~32% of its power: ~2.76 pA/rtHz at tt, ~3.5 at fast_hot. The drop is paid by the output cascodes MOC_k,
whose margin is least at fast_hot (0.37 V, where 14.5 uA x 20 kohm takes ~0.28 V); VNC must rise by the
same drop, so the VNC diode gets four times the resistor at a quarter of the current. MNRC's and MNR's
Vds are unchanged by construction (both their gates move up together).

Change: attempt 1, and in pudgem_outbank XMNR and each XMO_k get an rppd w=1u l=77.5u (20 kohm) from
their sources to VSS (XRNR, XRO1-XRO4); in pudgem_casbias the VNC diode XMND gets rppd w=0.5u l=155.5u
(80 kohm) to VSS.

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| noise, pA/rtHz | **2.77** | **2.28** | **3.52** |
| headroom, V | 0.114 | 0.093 | 0.093 (MOC_k) |
| linereg, % | 0.54 | 0.62 | 0.49 |
| psr, % | 0.22 | 0.24 | 0.24 |
| iq, uA | 57.31 | | |
| startup_step, us | | 2.58 | |
| startup_forced, us | | 2.61 | |

Area: no gate area; rppd +5 x 77.5 + 77.75 = 465 um², 1485 um² in all. Result: as estimated; the row is
met at tt and slow_cold and missed at fast_hot by 0.52 pA/rtHz. At fast_hot the core's NMOS side, which no
degeneration reaches, is now two thirds of what is left: MN1 34% (65% of it flicker), RS 20%, MN2 12%.

## Attempt 3: attempt 2, and a core NMOS pair twice as long

Hand analysis. MN1/MN2 from 30u/8u to 30u/16u halves W/L; to keep 20 uA at gm1·RS = 1, RS grows by ~sqrt(2)
and Vov by ~sqrt(2), so gm1 falls by ~sqrt(2). Then MN1's and MN2's thermal parts and RS's 4kT/RS fall by
~sqrt(2) in power, and their flicker (gm²/(W·L)) by 4. At fast_hot (after attempt 2) MN1 4.2 -> ~1.7, RS
2.5 -> ~1.7, MN2 1.4 -> ~0.7 pA²/Hz: ~2.9 pA/rtHz at fast_hot, just inside. The 1:8 VPC copy XMNV and
the dead-core detector XMDN follow MN1's length to keep their ratios. Cost: twice the pair's gate area,
twice the capacitance on VNG for the start-up to charge, and a larger VNG.

Change: attempt 2, and in pudgem_core XMN1, XMN2A-D at w=30u l=16u, the four RS strips at w=2u l=18u
(2.38 kohm each; l = 19.5u by the sqrt(2) rule gave 8.69 uA at tt, and 18u brings OUT1 to 9.92 uA, -0.85%
from 10 uA, inside the iout row's 2%), XMDN at w=6u l=16u; in pudgem_casbias XMNV at w=3.75u l=16u.

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| noise, pA/rtHz | **2.43** | **1.99** | **3.14** |
| headroom, V | 0.114 | 0.093 | 0.074 (MOC_k) |
| linereg, % | 0.25 | 0.27 | 0.26 |
| psr, % | 0.19 | 0.21 | 0.20 |
| iq, uA | 57.46 | | |
| startup_step, us | | 3.35 | |
| startup_forced, us | | 3.38 | |

Area: gate +1278 um² (the pair 1200, XMNV 30, XMDN 48); rppd +35 um² (RS), 1520 um² of rppd added in all.
Result: 3.14 pA/rtHz at fast_hot, a miss by 0.14; tt and slow_cold are met with 0.6 and 1.0 pA/rtHz to
spare. The estimate (~2.9) was optimistic because the retuned RS is shorter than the sqrt(2) rule (the pair
is not square-law at 16 um), and OUT1 at fast_hot rose to 15.0 uA (14.5 before), with the noise. Start-up
at slow_cold grew to 3.4 us of the 5 us limit (three times the 1.14 us before), and the least headroom at
fast_hot fell to 0.074 V (MOC_k). What is left at fast_hot (breakdown of the attempt's run): MN1 23% (now
43% flicker), RS 21%, the PMOS degeneration resistors XRD1 + XRD2 18%, the bank's resistors XRNR + XRO1
12%, MN2 9%, the bank's MNR + MO1 5%, the PMOS themselves 9%.

Not run for the attempts: the other start-up rows (ramps, enable, forced VPC, DC sweep) and the start-up
rows at tt and fast_hot, pulldown, gmr, iout and mismatch: an attempt that met the noise row at every
corner would have had to pass all of them before landing; none did.

## What would close the row

What is left at fast_hot after attempt 3 is spread over the core's NMOS side, the degeneration resistors
themselves (4kT/R) and the bank's sinks; each further step is the same trade again: larger drops on the
PMOS and NMOS resistors (the sinks' drop is bounded by MOC_k's 0.07 V at fast_hot, the PMOS drop by the
casbias copies' resistor area), or a longer core pair (start-up at slow_cold, now 3.4 us of 5). A rail
filter between core and bank does not fit: attenuating 10 kHz needs a time constant over 16 us on VPG,
against the 5 us start-up limit.

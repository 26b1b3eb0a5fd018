# Output current noise at 10 kHz, attempt 3: attempt 2, and a core NMOS pair twice as long

Stretch row `noise` (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). The breakdown of the
design it starts from, the trade over all five attempts and the decision stand in the summary beside this
record (doc/attempts/noise.md).

## Run

Stretch row `noise` (at most 3 pA/rtHz at 10 kHz at every corner, from .noise). Design sources of commit
9d7622e: 4.27 pA/rtHz at tt, 3.54 at slow_cold, 5.50 at fast_hot. Three attempts were made on copies of
the three leaf cells (made in build/noise/a1..a3 and not kept: each change is given below device by
device), each run through `sweeps/noise_attempt.toml` (the benches of signoff/pudgem.toml on
the cells in the folder given by `-D cells=`), with `sh sweeps/noise_attempt.sh DIR OUT`, on 2026-12-25
(signoff 1.6c, ngspice-45). Each cost figure is signoff's own for that row; start-up is the worst of the
rows' 10 fixed seeds at slow_cold. The "before" figures are the same record on spice/ as it stands
(`sh sweeps/noise_attempt.sh spice OUT`, same day).

## Design, change and result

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

## Not run

12%, MN2 9%, the bank's MNR + MO1 5%, the PMOS themselves 9%.

Not run for the attempts: the other start-up rows (ramps, enable, forced VPC, DC sweep) and the start-up
rows at tt and fast_hot, pulldown, gmr, iout and mismatch: an attempt that met the noise row at every
corner would have had to pass all of them before landing; none did.

# Output current noise at 10 kHz, attempt 2: attempt 1, and degeneration of the NMOS reference and sinks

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

## Not run

12%, MN2 9%, the bank's MNR + MO1 5%, the PMOS themselves 9%.

Not run for the attempts: the other start-up rows (ramps, enable, forced VPC, DC sweep) and the start-up
rows at tt and fast_hot, pulldown, gmr, iout and mismatch: an attempt that met the noise row at every
corner would have had to pass all of them before landing; none did.

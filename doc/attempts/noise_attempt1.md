# Output current noise at 10 kHz, attempt 1: source degeneration of every PMOS on VPG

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

## Not run

12%, MN2 9%, the bank's MNR + MO1 5%, the PMOS themselves 9%.

Not run for the attempts: the other start-up rows (ramps, enable, forced VPC, DC sweep) and the start-up
rows at tt and fast_hot, pulldown, gmr, iout and mismatch: an attempt that met the noise row at every
corner would have had to pass all of them before landing; none did.

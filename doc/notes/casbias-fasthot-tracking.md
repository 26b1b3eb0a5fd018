# casbias: small diodes over-track at fast_hot

What failed: shrinking the cascode-bias diodes to W=1u L=5u (PMOS) and W=1u L=6u (NMOS) fixed tt and
slow_cold, but at fast_hot (ff, 3.6 V, 125 C) the core's MP2C fell to Vds - Vdsat = -0.02 V and the bank's
MNRC to +0.02 V: VDD - VPC rose to 1.80 V and VNC to 1.27 V. Two stacked diodes a side failed the other way
(MNRC at 0.03 V at every corner, VDD - VPC from 2.02 V cold to 1.50 V hot).

Cause: the upper edge of each window is set by a diode that runs through its cascode (MP2C under VPG, MNRC
under VNB): it is about Vth + Vgs of the mirror and falls with Vth at hot, while the core current rises ~1.5x.
A diode of small W/L adds an overdrive that grows with that current, so its voltage rises at fast_hot just
where the window closes. Two diodes carry two thresholds and move twice as fast with temperature as the window.

Fix: a single diode per rail, with W/L chosen where its growth at fast_hot still fits: W=1.2u L=4u for VPC
and W=1u L=4.5u for VNC. Worst margins are now 0.12 V (VPC side, mirror at slow_cold) and 0.09 V (VNC side,
MNR at slow_cold); at fast_hot MP2C keeps 0.16 V and MNRC 0.10 V.

Figures here come from the cascode-bias block bench (plain ngspice decks with a stand-in core and loads, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.

# casbias: cascode-bias diodes at the wrong density

What failed: an earlier pudgem_casbias used a VPC diode of W=1.5u L=4u and a VNC diode of W=2u L=2u on
the 2.5 uA branches. On the bench stand-ins (beta-multiplier core at 20 uA, bank at 10 uA) the output devices
MO_k and the bank reference MNR sat in triode at every corner (Vds - Vdsat = -0.13 V at tt, -0.16 V at
fast_hot) and the core mirror MP1/MP2 kept only 0.08-0.16 V.

Cause: a diode carrying 1/8 of the core current at W/L 1 (NMOS) or 0.375 (PMOS) has nearly the current
density of the devices it biases, so VNC came out near one Vgs of a cascode (0.82 V) and VPC near VDD minus
one Vsg; nothing was left for the device under the cascode (design review R1).

Fix: size each diode from the saturation window, not from a ratio. For VPC the window runs from the mirror's
Vds - Vdsat (lower edge) to MP2C's, the cascode the core's diode runs through (upper edge); for VNC from MO_k
to the bank's MNRC. The diodes are now W=1.2u L=4u (PMOS, 1/17 of the cascode's density per amp) and W=1u
L=4.5u (NMOS, 1/22 of MOC_k's), which leaves every stacked device >= 90 mV above Vdsat at tt, slow_cold and
fast_hot.

Figures here come from the cascode-bias block bench (plain ngspice decks with a stand-in core and loads, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.

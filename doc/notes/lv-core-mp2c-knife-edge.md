# lv core: a cascode under the plain PMOS diode could not be saturated (MP2C removed)

What failed: with MP2 a plain diode on VPG and MP2C (gate VPC) below it into MN2C's drain, as planned (R22),
the node between MP2C and MN2C sat between two current sources. Sweeping an ideal VPC at tt (core alone, ideal
VNC 0.55 V; the first cut's decks (not kept), t2.sp): for VPC above 0.30 V the PMOS stack set the current (10 uA instead of
17 uA, MN2C and MN2 in triode); below 0.28 V the current was RS's, but MP2C sat at Vsd 42-68 mV, in triode.
The window where both were saturated was under 20 mV of VPC, far narrower than the rail's spread over corners.

Cause: MP2 + MP2C with a fixed gate on MP2C is a current source whose value VPC sets; MN2 + MN2C is another.
Unless the casbias ratio matched the core's exactly, one of them left saturation, and if the PMOS side was the
weaker, the core current followed VPC instead of RS.

Fix: MN2K's drain goes straight onto VPG (MP2's diode), which is low impedance; MN2 is still held by MN2K on
VNC (R21) and MP2 is still a plain diode. MP1C stays (MP1's Vsd comes from VPC). This leaves the diode-side
stack as Vsg(MP2) + Vds(MN2K) + Vds(MN2) + I*RS, with MN2K >= 0.12 V and MN2 >= 0.095 V above vdss at
slow_cold and fast_hot (iq_head deck). Change from the first plan: no MP2C.

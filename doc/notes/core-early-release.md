# Core: the start-up let go before VNG was charged

What failed: with the sink fixed (core-vx-sink-pumping.md) and no capacitance on VX, the 1 ns
step at slow_cold still took 2.0-2.2 us. The core current stayed near zero for about 1 us after
the pull-down had already shut off.

Cause: MSP copies the PMOS current, and that current includes the current MPD itself draws
through the PMOS diode. As soon as MPD pulled VPG down, MP1's current flowed into VNG, and MSP's
1/10 copy lifted VX past MPD's threshold (about 0.9 V) within 70 ns. VNG carries about 5 pF of
gate (MN1 plus the four MN2 units, 30u x 8u each). After the release, VPG relaxed back up, and
VNG had to crawl to about 0.95 V on the core's own small current.

Fix: MCX, an NMOS gate capacitor of 16u x 16u (about 1.1 pF inverted) from VX to VSS. MSP's
copy and the current that charges VNG are in a fixed 1:10 ratio. So the hold time and VNG's
charge time scale together, and the sizing rule holds at every corner: C_VX > C_VNG *
V_GS(MN1) / (10 * V_X,threshold), about 0.55 pF, built with 2x margin. After the fix, the step,
enable, forced and brown-out starts settle in 0.76-0.87 us at tt, slow_cold and fast_hot. The
pull-down peaks at about 100-170 uA for tens of ns and reads 10-100 pA once settled.

Figures here come from the core's block bench (plain ngspice decks with stand-ins for the other blocks, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.

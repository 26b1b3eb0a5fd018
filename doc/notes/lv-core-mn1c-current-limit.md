# lv core: MN1C set the current at slow_cold

What failed: with MN1C at half MN2C's W/L (40u/0.5u against 80u/0.5u, VNC ~0.67 V), the slow_cold operating
point (op_slow_cold.sp, the sizing of that run) had MN1C saturated (y1 at 0.70 V), MP1C 0.12 V and MP1 0.06 V
above vdss, and the core at 11.5 uA instead of ~15 uA.

Cause: MN1C's source is VNG, and n2 (MN2K's source) sits close to VNG, so at equal sizes MN1C has about the
Vgs it needs and no more. Over MN1's plain diode it is a second current source against MP1/MP1C, the same
trap as lv-core-mp2c-knife-edge.md: when it is the weaker one it sets the current.

Fix: MN1C at 160u/0.5u, 1.3-2x MN2K's W/L (120u/1u), and VNC set for MN2 rather than near its lower edge. MN1C
now runs in triode (y1 - VNG ~3 mV) at every corner and is left out of the headroom list on purpose.

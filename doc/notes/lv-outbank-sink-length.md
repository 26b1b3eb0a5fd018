# pudgem_lv output bank: 80u/8u sinks at their knee at fast_hot

**Seen.** MNR and MO_k at the first planned 80u/8u ng=8, on the stand-ins (the first cut's stand-in decks (not kept), c1_fast_hot.sp
and c1c_fast_hot.sp, op at pins 1.0 V and 0.4 V): at fast_hot MO_k had |vds| - |vdss| = 0.035 / 0.018 / 0.001 V
at codes 0 / 7 / 15, and the compliance row read -1.26 % at code 7 (-1.75 % at code 15), against 50 mV and 1 %.

**Cause.** At ff, 125 C and 16.5 uA the 80u/8u diode's vgs (0.175 V) is below its own vdss (0.186 V): a plain
diode of that density sits at its knee. MO_k copy its vds through VNC (+27 mV, MOC's DIBL), so they sit near
the knee too, where the lv NMOS moves 0.6-0.7 % per 10 mV of vds; with the pin at 0.4 V, MOC's vds falls from
0.8 to 0.2 V and DIBL lets NO down 23 mV.

**Fix.** MNR and MO_k at 80u/12u ng=8 (W/L 6.7, 960 um2): MNR's own margin at fast_hot goes from -0.011 to
+0.003 V and its output slope from 0.58 to 0.38 % per 10 mV. The stand-in's lower VNC diode follows (20u/12u).
headroom_fast_hot.sp: MO_k 0.051 / 0.032 / 0.012 V; compliance_fast_hot.sp: -0.77 / -0.91 / -1.29 % at codes
0 / 7 / 15; tt and slow_cold keep >= 0.108 V and -0.73 to -0.84 %. Mismatch sigma 0.29 % (10 seeds at tt).
Cost: VNB carries ~28 pF at tt in place of ~18 pF (the copy charges it at start-up).

**Not met: MO_k at fast_hot (0.032 V at code 7, 0.012 V at code 15).** Tried: 40u/16u (MO_k 0.074 V at code
7, compliance -0.58 %) raises VNB to 0.31 V at fast_hot, and the steer switches then need DSk >= 0.63 V at
slow_cold against the segment cascodes' reach of ~0.53 V (draft/v2_*.sp); MOC at 160u/2u (compliance -0.85 %)
would put ~10 pF of gate on VNC. A VNC 40 mV above the stand-in's at fast_hot (whatif_vnc40_fast_hot.sp)
gives MO_k 0.086 / 0.066 / 0.047 V but code 7 +1.48 %: while MNR, a plain diode, sits at its knee, MO_k can't
both copy its vds within ~20 mV and keep 50 mV. A choice between the blocks (MNR's density against the steering
stack and VPC at slow_cold) is needed.

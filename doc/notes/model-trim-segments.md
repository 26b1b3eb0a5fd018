# Model: the trimmed copy read as one 24u finger

**Seen.** Once the bank had its trim (commit 4b29349: a fixed part of two 9.45u/4u fingers and four segments
built of one 2.909u/4u unit finger), the model row on the schematics gave -0.958 % at tt (`signoff sim -j 1
signoff/pudgem.toml model --corner tt --schematic`, 2026-12-25): model 9.966 uA, transistors 10.063 uA. The
model could not take a code at all.

**Cause.** The model's mirror block still drew the copy as one 24u/4u finger against MP as one 48u/4u
finger, so its e_p said nothing of the copy as drawn. At a fixed VSG and VSD the kit's HV PMOS carries more
current per um in narrow fingers (plain ngspice, tt, against one 48u finger): four 12u fingers +0.45 %, two
9.455u fingers +0.63 %, one 2.909u finger +2.70 %. The segments' 7/33 share at code 7 and the fixed part's
26/33 put the schematic's copy about 1 % above what the model read.

**Fix.** The model carries the code: DESIGN holds the fixed part, the unit finger, each segment's count and
arrangement (four and two in series, one and two in parallel), each segment's cascode and steering pair,
and every finger count as drawn (MP four 12u fingers, as the core's layout draws them). Equation (5) is the
copy at a code, I_C = I2 [r_F (1 + e_f) + sum_k b_k r_k (1 + e_k)]; the mirror block draws the fixed part and
each segment unit by unit (the series stacks as drawn) under its own cascode and PMOS steering pair at the
block's VPG and VPC, and reads e_f and each e_k; e_n is tabulated over the reference current the codes span.
On the same schematics the model row then read -0.36 % at tt.

**Left over, since fixed.** The core's schematic gave XMP1 and XMP2 as one 48u finger where its layout draws
four 12u fingers; the model holds the drawn fingers, so against an all-schematic run it lies about 0.45 % low at
every code (`signoff sim -j 1 sweeps/trim_sweep.toml trim_sweep --corner C --schematic` on commit
afa0ddf with the model's changes: 0.43 / 0.46 / 0.42 % at tt / slow_cold / fast_hot), and about 0.04 % against the extracted netlists (doc/records/trim.csv). Commit f7dac20 gave the schematic its
four fingers (doc/notes/core-schematic-mirror-fingers.md).

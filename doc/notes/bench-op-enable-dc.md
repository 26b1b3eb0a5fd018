# Benches: the operating point of the loop-gain bench was the parked state

What failed: the first loop_gain deck found its .op at zero current and printed no figure (tt,
slow_cold, fast_hot).

Cause: EN came from a PWL source without a DC value; ngspice takes a PWL's time-zero value (0 V) for
.op, so the operating point had EN low and every rail parked.

Fix: the EN source carries `dc {vdd}` beside its PWL, as the supply does. The bench still refuses a
figure when the .op output current differs from the transient's by more than 1%.

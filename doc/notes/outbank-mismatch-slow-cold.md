# Output bank: 50u/10u sinks missed the mismatch stretch limit at slow_cold

What failed: the mismatch bench's 30 fixed seeds at slow_cold (`make mismatch-corners` on commit 0b7452e,
doc/notes/mismatch-corners.md) gave an output-to-output sigma of 0.522% against the 0.5% stretch limit;
tt gave 0.437% and fast_hot 0.324%. The locked row runs at tt only, so signoff passed, and the miss stood
in signoff/pending.

Cause: at slow_cold the sinks run at 7.6 uA with the least overdrive, so the same threshold mismatch of
MO_k becomes more current through a larger gm/I. In strong inversion sigma(I)/I = (gm/I)·A_vt/sqrt(W·L):
at a given W/L and current, only a larger gate area lowers it.

Fix: MNR and the four MO_k grown at the same W/L from 50u/10u to 60u/12u (720 um2, 1.44 times the area,
sigma down by about 1/1.2). `signoff sim -j 1 signoff/pudgem.toml mismatch --corner slow_cold --samples 30`
now gives 0.435% (tt: 0.364%). The cost is VNB's capacitance, about 12 pF in place of 9 pF, all charged by
the bank's 10 uA copy: at slow_cold startup_step went from 1.11 us to 1.51 us and startup_upset from 1.29 us
to 1.38 us, far inside 5 us; headroom, psr (0.90% at slow_cold) and iout (-0.87%) hold. These runs were
made with `signoff sim` on the change, before the CI run that the README's table names.

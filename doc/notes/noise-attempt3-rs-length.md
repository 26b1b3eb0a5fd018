# Noise attempt 3: the square-root rule for RS left OUT1 13% low

What failed: attempt 3 (doc/attempts/noise_attempt3.md) lengthened the core pair MN1/MN2 from 30u/8u to 30u/16u
and, by the square law (I = 2/(µCox·(W/L)·RS²) at gm1·RS = 1), lengthened each RS strip by sqrt(2), from
13.6u to 19.5u. `signoff sim -j 1 -D cells=build/noise/a3 sweeps/noise_attempt.toml noise --corner tt` on
2026-12-25 gave OUT1 = 8.69 uA at tt: -13% from 10 uA, far outside the locked iout row's 2%.

Cause: at 16 um the pair runs at ~0.5 V of overdrive with mobility degradation, not in the square law the
rule assumes, so halving W/L asks for less than sqrt(2) more RS to keep the current.

Fix (within the attempt): RS strips at 18u (2.38 kohm each, RS x1.32) give OUT1 = 9.92 uA at tt (-0.85%).
The attempt was not landed (it misses the noise row at fast_hot); a design that lengthens the pair sizes RS
from simulation at tt, as here, and checks the iout row.

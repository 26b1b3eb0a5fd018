# Mismatch beyond tt

What ran: `make mismatch-corners` (sh sweeps/mismatch_corners.sh) on 2026-12-25 from 12:32 UTC, design
sources and benches of commit 0b7452e (the core extracted from its layout, the cascode bias and the output
bank schematic with wire loads), signoff 1.6c, ngspice-45, one core a run:

    signoff sim -j 1 signoff/pudgem.toml mismatch --corner tt --samples 30
    signoff sim -j 1 signoff/pudgem.toml mismatch --corner slow_cold --samples 30
    signoff sim -j 1 signoff/pudgem.toml mismatch --corner fast_hot --samples 30
    signoff sim -j 1 sweeps/mismatch_corners.toml gmr --corner tt --samples 10

The mismatch runs use the locked row's 30 fixed seeds (1 to 30) with the corner's mismatch libraries
(mos_ss_mismatch with res/cap wcs at slow_cold, mos_ff_mismatch with bcs at fast_hot). tt is run beside
them as the locked row runs it.

## Output-to-output mismatch, sigma of d12_pct = (I1 - I2)/mean (stretch limit 0.5%)

| corner | sigma of d12_pct | d12_pct range over 30 seeds | OUT1 range | met |
|---|---|---|---|---|
| tt (locked row's corner) | 0.437% | -0.84 to +0.91% | 9.78 to 10.17 uA | yes |
| slow_cold | **0.522%** | -1.00 to +1.08% | 7.49 to 7.85 uA | **no** |
| fast_hot | 0.324% | -0.63 to +0.68% | 14.40 to 14.85 uA | yes |

**Miss: slow_cold, 0.522% against 0.5%** (listed in signoff/pending; the locked row holds at tt only). The
sinks run at 7.6 uA there with the least overdrive, so the same threshold mismatch of MO_k turns into more
current through a larger gm/I; at fast_hot the larger overdrive does the opposite. In strong inversion
sigma(I)/I = (gm/I)·A_vt/sqrt(W·L) goes as 1/L at a given W/L and current, so the fix is a longer MO_k and
MNR (at the cost of VNB's gate capacitance, which the start-up slews carry). Thirty seeds estimate a sigma
to about +-13% (one standard error): on the schematic core of commit 9d7622e, whose seeds draw other devices
in another order, the same bench gave 0.361 / 0.432 / 0.267%.

## gm·R over mismatch at tt (10 fixed seeds)

The gm*R bench compares each run with the same seed at tt, 3.3 V, 27 C, so its figure dev_pct is 0 by
construction at that point. sweeps/mismatch_corners.toml therefore runs the sampled row (gmr_seeds) at the
tt corner's four supply and temperature extremes, and the spread of gm·R itself at tt, 3.3 V, 27 C is read
from each run's own "ref:" line (`python3 sweeps/gmr_spread.py build/mismatch-corners/gmr.tt/spec/gmr`).
The seed draws both the circuit (which sets OUT1, hence the replica's current) and the bench's replica NMOS
and RS copy, so the spread counts both.

Absolute gm·R at tt, 3.3 V, 27 C: 0.8185 without mismatch; over 10 seeds mean 0.8183 (-0.02%), sigma
0.0036 (0.44%), least 0.8143 (-0.51%, seeds 1 and 10), greatest 0.8235 (+0.61%, seed 3).

dev_pct of the same seeds against their own tt point (row gmr_seeds, limit -10 to +10%: met, 40 values
from -3.32 to +2.23%):

| point | dev_pct over 10 seeds | sigma, % |
|---|---|---|
| -40 C, 3.0 V | +1.59 to +1.78% | 0.073 |
| -40 C, 3.6 V | +2.04 to +2.23% | 0.071 |
| 125 C, 3.0 V | -3.32 to -3.10% | 0.085 |
| 125 C, 3.6 V | -3.06 to -2.84% | 0.086 |

The unmatched row at the same corner gave 9 values from -3.22 to +2.14%. Mismatch moves the deviation over
temperature and supply by less than 0.1% (sigma), and the absolute gm·R by 0.44% (sigma).

Not run: mismatch at the crossings of doc/notes/crossings.md, gm·R seeds at slow_cold and fast_hot.

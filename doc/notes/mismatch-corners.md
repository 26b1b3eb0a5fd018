# Mismatch beyond tt

What ran: `make mismatch-corners` (sh sweeps/mismatch_corners.sh) on 2026-12-25 from 11:42 UTC, design
sources and benches of commit 9d7622e, signoff 1.6c, ngspice-45, schematic netlists, one core a run:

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
| tt (locked row's corner) | 0.361% | -0.70 to +0.78% | 9.66 to 10.11 uA | yes |
| slow_cold | **0.432%** | -0.84 to +0.93% | 7.40 to 7.79 uA | yes |
| fast_hot | 0.267% | -0.51 to +0.59% | 14.23 to 14.76 uA | yes |

No miss. slow_cold is the worst and lies outside the plan's 0.4% budget (architecture.md) though inside the
0.5% limit: the sinks run at 7.6 uA there with less overdrive, so the same threshold mismatch of MO_k
(7 mV·um over the square root of the gate area) turns into more current through a larger gm/I; at fast_hot
the larger overdrive (14.5 uA, 125 C) does the opposite. Thirty seeds estimate a sigma to about +-13%
(one standard error), so slow_cold's 0.432% does not show with confidence that the row holds at 0.5% there.

## gm·R over mismatch at tt (10 fixed seeds)

The gm*R bench compares each run with the same seed at tt, 3.3 V, 27 C, so its figure dev_pct is 0 by
construction at that point (a first run with the sampled row there gave ten zeros and signoff judged it
not measured). sweeps/mismatch_corners.toml therefore runs the sampled row (gmr_seeds) at the tt corner's
four supply and temperature extremes, and the spread of gm·R itself at tt, 3.3 V, 27 C is read from each
run's own "ref:" line (`python3 sweeps/gmr_spread.py build/mismatch-corners/gmr.tt/spec/gmr`). The seed
draws both the circuit (which sets OUT1, hence the replica's current) and the bench's replica NMOS and RS
copy, so the spread counts both.

Absolute gm·R at tt, 3.3 V, 27 C: 0.8208 without mismatch; over 10 seeds mean 0.8163 (-0.55%), sigma
0.0046 (0.57%), least 0.8075 (-1.62%, seed 6), greatest 0.8236 (+0.34%, seed 1).

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| gm·R | 0.8236 | 0.8141 | 0.8212 | 0.8137 | 0.8181 | 0.8075 | 0.8160 | 0.8174 | 0.8122 | 0.8189 |

dev_pct of the same seeds against their own tt point (row gmr_seeds, limit -10 to +10%: met, 40 values
from -3.33 to +2.26%):

| point | dev_pct over 10 seeds | sigma, % | without mismatch (locked gmr row, same run) |
|---|---|---|---|
| -40 C, 3.0 V | +1.56 to +1.82% | 0.084 | +1.77% |
| -40 C, 3.6 V | +2.02 to +2.26% | 0.079 | +2.22% |
| 125 C, 3.0 V | -3.33 to -3.05% | 0.089 | -3.28% |
| 125 C, 3.6 V | -3.07 to -2.78% | 0.091 | -3.02% |

The unmatched row at the same corner gave 9 values from -3.28 to +2.22%. Mismatch moves the deviation over
temperature and supply by less than 0.1% (sigma), and the absolute gm·R by 0.6% (sigma): the +-10% row has
more than 6% to spare at tt with mismatch.

Misses: none. Not run: mismatch at the crossings of doc/notes/crossings.md, gm·R seeds at slow_cold and
fast_hot (the brief of this record asked for tt).

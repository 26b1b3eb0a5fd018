# Mismatch beyond tt

What ran: `make mismatch-corners` (sh sweeps/mismatch_corners.sh) on 2026-12-25 from 20:21 UTC, design
sources and benches of commit 11758f3 (the trimmed design at code 7, the bank redrawn with its cmim plates
beside the arrays, design review R19; every block extracted from its layout), signoff 1.6c, ngspice-45, one
core a run:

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
| tt (locked row's corner) | 0.318% | -0.74 to +0.59% | 9.76 to 10.11 uA | yes |
| slow_cold | 0.378% | -0.88 to +0.70% | 7.49 to 7.81 uA | yes |
| fast_hot | 0.237% | -0.55 to +0.45% | 14.36 to 14.75 uA | yes |

All three corners meet the stretch limit. The earlier records of this target: 0.437 / **0.522** / 0.324%
(commit 0b7452e, sinks at 50u/10u, the bank a schematic; slow_cold missed), then 0.435% at slow_cold with the
sinks at 60u/12u (doc/notes/outbank-mismatch-slow-cold.md). The seeds draw other devices in another order
in each design (the trim added the segments, their switches and inverters to the bank), so the figures move
by a new draw as well as by the design: thirty seeds estimate a sigma to about +-13% (one standard error).
The plates no longer lie over part of the sink array (R19); a plate's step is a systematic offset of the
covered units, which neither this bench nor extraction would show, so the figures here do not measure that
repair: the layout script and its picture do.

## gm·R over mismatch at tt (10 fixed seeds)

The gm*R bench compares each run with the same seed at tt, 3.3 V, 27 C, so its figure dev_pct is 0 by
construction at that point. sweeps/mismatch_corners.toml therefore runs the sampled row (gmr_seeds) at the
tt corner's four supply and temperature extremes, and the spread of gm·R itself at tt, 3.3 V, 27 C is read
from each run's own reference line (`python3 sweeps/gmr_spread.py build/mismatch-corners/gmr.tt/spec/gmr`).
The replica is biased from MN1's own current (the bench of commit 5fd6e4d on), and the seed draws both the
circuit (which sets MN1's current) and the bench's replica NMOS and RS copy, so the spread counts both.

Absolute gm·R at tt, 3.3 V, 27 C: 0.8200 without mismatch; over 10 seeds mean 0.8203 (+0.04%), sigma
0.0040 (0.48%), least 0.8149 (-0.62%, seed 10), greatest 0.8249 (+0.60%, seed 7).

dev_pct of the same seeds against their own tt point (row gmr_seeds, limit -10 to +10%: met, 40 values
from -3.35 to +2.28%):

| point | dev_pct over 10 seeds | sigma, % |
|---|---|---|
| -40 C, 3.0 V | +1.61 to +1.84% | 0.075 |
| -40 C, 3.6 V | +2.06 to +2.28% | 0.072 |
| 125 C, 3.0 V | -3.35 to -3.13% | 0.075 |
| 125 C, 3.6 V | -3.09 to -2.87% | 0.077 |

The unmatched row at the same corner gave 9 values from -3.27 to +2.20%. Mismatch moves the deviation over
temperature and supply by less than 0.1% (sigma), and the absolute gm·R by 0.48% (sigma).

Not run: mismatch at the crossings of doc/notes/crossings.md, gm·R seeds at slow_cold and fast_hot, and
mismatch at trim codes other than 7 (the trim rows trim_range_0, trim_range_15 and trim_step run 10 seeds
at every corner in CI).

# The datasheet's transistor-level curves

What ran: `make curves` (sh sweeps/curves.sh) on 2026-12-25 from 13:27 UTC, and `make temp-sweep`
(sh sweeps/temp_sweep.sh) right after it, both on commit b2d06e4 with a clean tree (signoff 1.6c,
ngspice-45). Every run simulates the core extracted from its layout (each target runs `make layout` first),
with the cascode bias and the output bank as schematics with their estimated wire loads, VDD through 1 ohm
and EN from a logic output, as signoff/pudgem.toml does. Each run is one bench at one corner, one core, two
runs at a time:

    signoff sim -j 1 sweeps/curves.toml startup_step --corner C --samples 0 --out build/curves/startup_step.C
    signoff sim -j 1 sweeps/curves.toml gmr --corner tt --at temp=-40,-25,-10,5,20,27,35,50,65,80,95,110,125 \
        --at vdd=V --out build/curves/gmr.vddV                                  (V = 3.0, 3.3, 3.6)
    signoff sim -j 1 sweeps/curves.toml B --corner C --out build/curves/B.C     (B = psr_ac, psr, compliance,
                                                                                 noise_spectrum)
    signoff sim -j 1 sweeps/curves.toml iout_temp --corner tt --at temp=-40,-35,...,125 --at vdd=V \
        --out build/temp-sweep/iout_temp.vddV                                   (V = 3.0, 3.3, 3.6)

with C = tt, slow_cold, fast_hot (the locked corners). sweeps/curves.toml is signoff/pudgem.toml with four
benches added that have no row (psr_ac, compliance, noise_spectrum in benches/curves/, and iout_temp, the
iout row's deck); startup_step, gmr and psr are the rows' own benches. No run draws mismatch (seed 1, the
plain corner libraries). doc/plot_curves.py then drew the five plots from the run folders alone; each
names its configuration, bench, corners and commit in its bottom line.

Run times (wall clock): `make curves` 1 min 59 s for 18 runs (the longest: gmr 37-41 s a supply with 13
points; the others 4-10 s each), `make temp-sweep` 1 min 33 s for 3 runs of 34 points (44 s each).

## Plots

| plot | bench(es) | shows |
|---|---|---|
| doc/curve_startup.png | startup_step | OUT1..OUT4 and VDD (scaled, 1 V = 1 uA) after the 1 ns power-on step and after the 1 us brown-out; the 5 us limit |
| doc/curve_gmr_temp.png | gmr | dev_pct against temperature at 3.0, 3.3 and 3.6 V, tt process; the +-10 % limit |
| doc/curve_psr.png | psr_ac, psr | OUT1's ripple for 100 mVpp at the source, % of DC, 10 kHz-100 MHz (AC), the psr bench's transient figure at 1 MHz beside it; the 2 % limit |
| doc/curve_compliance.png | compliance | OUT1's current against its driven pin voltage, 0 V to VDD, OUT2..OUT4 on their loads; 1.0 V marked |
| doc/curve_noise.png | noise_spectrum | OUT1's current noise, 10 Hz-10 MHz; the stretch limit, 3 pA/rtHz at 10 kHz |

The model's noise spectrum is not drawn in the committed plot: the model is not written. `make curves
NOISE_MODEL=FILE` (frequency in Hz, noise in pA/rtHz, one header line) draws it beside the transistors'.

## Key numbers read off the runs

| figure | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| OUT1 settled after power-on | 9.913 uA | 7.612 uA | 14.556 uA | startup_step, i_final_ua |
| start-up time, power-on / restart after brown-out | 1.054 / 1.064 us | 1.105 / 1.071 us | 1.058 / 1.050 us | startup_step (limit 5 us) |
| peak of OUT1 above its settled value, power-on / restart | 6.0 / 19.9 % | 0.0 / 2.7 % | 23.8 / 29.8 % | stim.dat |
| OUT1 ripple at 1 MHz, AC curve | 0.810 % | 1.016 % | 0.585 % | psr_ac (limit 2 %) |
| OUT1 ripple at 1 MHz, transient psr bench | 0.810 % | 1.015 % | 0.585 % | psr's psr.dat (its row figure, all four outputs: the same) |
| ripple peak of the AC curve | 0.838 % at 1.26 MHz | 1.035 % at 1.26 MHz | 0.613 % at 1.41 MHz | psr_ac |
| ripple at 10 kHz / 100 MHz | 0.095 / 0.103 % | 0.096 / 0.143 % | 0.120 / 0.068 % | psr_ac |
| OUT1 at 1.0 V with the pin driven | 9.913 uA | 7.612 uA | 14.556 uA | compliance |
| least pin voltage with OUT1 within 1 % of its 1.0 V value | 0.241 V | 0.202 V | 0.317 V | compliance |
| output resistance at 0.9-1.1 V | 311 Mohm | 310 Mohm | 307 Mohm | compliance |
| OUT1 with its pin at VDD | 9.984 uA at 3.3 V | 7.642 uA at 3.0 V | 14.697 uA at 3.6 V | compliance |
| OUT1 noise at 10 Hz / 1 kHz / 10 kHz / 10 MHz (pA/rtHz) | 131.7 / 10.6 / 4.249 / 1.10 | 106.1 / 8.60 / 3.521 / 0.93 | 181.5 / 14.4 / 5.480 / 1.34 | noise_spectrum (stretch limit 3 at 10 kHz) |

gm·R at the tt process (gmr, dev_pct from tt, 3.3 V, 27 C): from +1.70 % at -40 C to -3.22 % at 125 C at
3.0 V, +1.88 to -3.11 % at 3.3 V, +2.14 to -2.96 % at 3.6 V; nearly straight in temperature, about -0.03 %
per C, well inside +-10 %.

Temperature sweep: build/temp-sweep/iout_temp.csv (not committed; `make temp-sweep` writes it, with the
commit and the command in its first line): 102 points, -40 to 125 C in 5 C steps at 3.0, 3.3 and 3.6 V, tt
process, no mismatch draw. OUT1 runs from 8.595 uA (-40 C, 3.0 V) to 12.635 uA (125 C, 3.6 V); at 3.3 V
from 8.620 to 12.601 uA, 9.867 uA at 25 C and 9.983 uA at 30 C. With no mismatch the four outputs agree to
the table's 0.1 nA.

## Checks against the project's figures

- OUT1 at 27 C: 9.913 uA at tt (the README's 9.91 uA), 7.612 uA at slow_cold and 14.556 uA at fast_hot, inside
  the README's ranges over the start-up rows' seeds (7.50-7.65 uA and 14.40-14.61 uA). startup_step,
  compliance at 1.0 V and psr_ac's operating point give the same current at each corner.
- Supply rejection: the AC curve at 1 MHz and the transient bench agree to 0.001 % at every corner
  (0.810/1.016/0.585 % against 0.810/1.015/0.585 %), and match the psr row (0.81/1.02/0.59 %). The supply
  ripple is small signal at 100 mVpp, so the AC curve stands for the transient bench at other frequencies.
- Noise at 10 kHz: 4.249 pA/rtHz at tt, 3.521 at slow_cold, 5.480 at fast_hot, the noise row's figures (its
  bench uses the same sensing); the noise_spectrum deck takes that point with the same one-frequency .noise.
- gm·R: the worst point at tt, -3.22 % at 125 C and 3.0 V, is the gmr row's tt figure (-3.219 %).

## What the curves show

No curve shows a design failure; no row's limit is crossed. Beside the rows:

- Supply rejection peaks just above 1 MHz (1.26 MHz at tt and slow_cold), where the row is taken: at
  slow_cold the peak is 1.035 %, above the architecture's 1 % budget and inside the 2 % limit, as at 1 MHz
  (the cause, VPG's wire load to VSS, is in the note on the output bank's VPG wire load). Below 100 kHz and
  above 10 MHz the ripple is about 0.1 %.
- Flicker noise dominates up to some tens of kHz; 10 kHz, where the stretch row is taken,
  still lies on the 1/f slope (the row's miss and its three attempts are in the noise attempts record).
- Start-up overshoots at fast_hot: OUT1 peaks 24 % above its settled value after power-on and 30 % after the
  brown-out, and settles within 1.06 us; the rows bound the settling time only. Where the supply falls into
  the brown-out (1 ns edge), OUT1 spikes for about 2 ns (to 17.2 uA at fast_hot, 12.3 uA at tt) before it
  collapses with the supply.
- The current itself follows the constant-gm law: +46 % from -40 to 125 C at 3.3 V (tt), about 0.6 % from 3.0 to
  3.6 V at 25 C; the specification holds gm·R, not the current, over temperature.
- The cascoded sink holds OUT1 within 1 % from 0.20-0.32 V up to the supply; it rises by 0.4 % (slow_cold) to
  1.0 % (fast_hot) between 1.0 V and VDD.

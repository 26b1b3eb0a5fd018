# The datasheet's curves: the record of make datasheet-plots

What ran: `make datasheet-plots` on 2026-12-25 from 15:13 UTC, on commit cd2303f with a clean tree (signoff
1.6c, ngspice-45): `make temp-sweep`, then `make model-records`, then `make curves`, each of which runs
`make layout` first. Every transistor-level run simulates all three blocks from their extracted layouts, the
routes between them as estimated in the top cell, VDD through 1 ohm and EN from a logic output, as
signoff/pudgem.toml does; none draws mismatch (seed 1, the plain corner libraries) except the model's
mismatch block. Each run is one bench at one corner, one core, two runs at a time (sweeps/run_jobs.sh):

    signoff sim -j 1 sweeps/curves.toml iout_temp --corner tt --at temp=-40,-35,...,125 --at vdd=V
    signoff sim -j 1 sweeps/model_records.toml model_point --corner tt --at temp=-40,-35,...,125 --at vdd=V
    signoff sim -j 1 sweeps/model_records.toml B --corner C          (B = model_noise, model_mismatch)
    signoff sim -j 1 sweeps/curves.toml startup_step --corner C --samples 0
    signoff sim -j 1 sweeps/curves.toml gmr --corner tt --at temp=-40,-25,-10,5,20,27,35,50,65,80,95,110,125 --at vdd=V
    signoff sim -j 1 sweeps/curves.toml B --corner C                  (B = psr_ac, psr, compliance,
                                                                        noise_spectrum, powerdown)

with V = 3.0, 3.3, 3.6 and C = tt, slow_cold, fast_hot. doc/plot_curves.py and doc/plot_model.py drew the
plots from the run folders alone; each names its run in its bottom line. The temperature table is
doc/records/temp_sweep.csv. Run folders, logs and times are in build/ (not committed).

## Key numbers read off the runs

| figure | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| OUT1 settled, no mismatch | 9.944 uA | 7.639 uA | 14.594 uA | startup_step |
| start-up time, power-on / restart after 1 us at 0 V | 0.977 / 1.120 us | 1.562 / 1.057 us | 1.119 / 1.134 us | startup_step (limit 5 us) |
| OUT1's peak above its settled value, power-on / restart | 0.0 / 6.9 % | 0.0 / 0.0 % | 8.2 / 18.0 % | startup_step's stim.dat |
| ripple at 1 MHz, AC / transient | 0.610 / 0.610 % | 0.760 / 0.759 % | 0.445 / 0.445 % | psr_ac, psr (limit 2 %) |
| AC ripple peak | 0.613 % at 1.12 MHz | 0.760 % at 1 MHz | 0.449 % at 1.12 MHz | psr_ac |
| AC ripple at 10 kHz / 100 MHz | 0.095 / 0.315 % | 0.096 / 0.428 % | 0.120 / 0.216 % | psr_ac |
| least pin voltage with OUT1 within 1 % of its 1.0 V value | 0.238 V | 0.199 V | 0.314 V | compliance |
| output resistance at 0.9-1.1 V | 348 Mohm | 346 Mohm | 343 Mohm | compliance |
| noise at 10 Hz / 1 kHz / 10 kHz / 10 MHz (pA/rtHz) | 130.6 / 10.46 / 4.213 / 1.11 | 105.3 / 8.47 / 3.493 / 0.93 | 180.3 / 14.18 / 5.435 / 1.34 | noise_spectrum (stretch limit 3 at 10 kHz) |
| the model's noise at 10 kHz | 4.229 | 3.501 | 5.476 | model_noise |
| power-down: supply current / worst output's leakage | 0.034 / <0.001 nA | 0.022 / <0.001 nA | 2.20 / 0.107 nA | powerdown |
| output-to-output sigma, the model over 10,000 draws | 0.310 % | 0.369 % | 0.231 % | model_mismatch |
| OUT1 sigma about its mean, the model | 0.877 % | 1.040 % | 0.705 % | model_mismatch |

gm·R at the tt process: from +1.75 % at -40 C to -3.27 % at 125 C at 3.0 V, +1.94 to -3.16 % at 3.3 V, +2.20
to -3.00 % at 3.6 V (limit +-10 %).

Over temperature (102 points, tt): OUT1 runs from 8.63 uA (-40 C, 3.0 V) to 12.67 uA (125 C, 3.6 V); at 3.3 V
from 8.65 to 12.63 uA. The model lies within -0.32 % (125 C, 3.6 V) to +0.44 % (-40 C, 3.0 V) of the
transistors at every point.

## Checks

- The AC supply-rejection curve and the transient psr bench agree within 0.001 % at 1 MHz at every corner,
  and the transient figures are those of the psr row in the make test run of commit d3bb35f.
- The transistors' noise at 10 kHz equals the noise row's figures in that run; the model's lies within 1 %
  of it at every corner and follows the transistors' spectrum from 10 Hz to 10 MHz, the bank's pole near
  1 MHz included.
- The model's output-to-output sigma at tt (0.310 %) lies beside the mismatch row's 30-seed figure
  (0.307 %).

## What the curves show

No curve crosses a row's limit. The start-up overshoots at fast_hot (18 % after the brown-out) and settles
within 1.13 us; the rows bound the settling time only. Flicker noise dominates up to some tens of kHz, so the
noise row at 10 kHz sits on the 1/f slope. The current follows the constant-gm law: +46 % from -40 to 125 C
at 3.3 V; the specification holds gm·R, not the current, over temperature.

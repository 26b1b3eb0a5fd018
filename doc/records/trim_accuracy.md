<!-- written by sweeps/trim_accuracy.py from the runs of make trim-accuracy -->

Runs of commit 11758f3, started 2026-12-25T20:29Z (`make trim-accuracy`: sweeps/trim_accuracy.sh, the trim walk of benches/trim_walk.sp at each corner of sweeps/trim_accuracy.toml, 27 C, 3.3 V, no mismatch draw; every block extracted from its layout; signoff 1.6c, ngspice-45).

Code chosen from OUT1 at code 7 as a tester would: code = 7 + round((10 uA / I(7) - 1) / s), s = 1/33, clamped to 0..15. Corner names: process, then the resistor and capacitor corner.

| corner | OUT1 at code 7, uA | untrimmed, % from 10 uA | code | OUT1..OUT4 at that code, uA | trimmed, worst output, % from 10 uA | half a step, % of 10 uA |
|---|---|---|---|---|---|---|
| tt | 9.939 | -0.61 | 7 | 9.939 9.939 9.939 9.939 | -0.61 | 1.51 |
| tt_rbcs | 11.767 | +17.67 | 2 | 10.003 10.003 10.003 10.003 | +0.03 | 1.78 |
| tt_rwcs | 8.539 | -14.61 | 13 | 10.066 10.066 10.066 10.066 | +0.66 | 1.29 |
| ss_rtyp | 10.227 | +2.27 | 6 | 9.918 9.918 9.918 9.918 | -0.82 | 1.55 |
| ss_rbcs | 12.121 | +21.21 | 1 | 9.943 9.943 9.943 9.943 | -0.57 | 1.84 |
| ss_rwcs | 8.778 | -12.22 | 12 | 10.082 10.082 10.082 10.082 | +0.82 | 1.33 |
| ff_rtyp | 9.646 | -3.53 | 8 | 9.927 9.927 9.927 9.927 | -0.73 | 1.46 |
| ff_rbcs | 11.407 | +14.07 | 3 | 10.043 10.043 10.043 10.043 | +0.43 | 1.73 |
| ff_rwcs | 8.296 | -17.04 | 14 | 10.030 10.030 10.030 10.030 | +0.30 | 1.26 |
| sf_rtyp | 10.090 | +0.90 | 7 | 10.090 10.090 10.090 10.090 | +0.90 | 1.53 |
| sf_rbcs | 11.951 | +19.51 | 2 | 10.160 10.160 10.160 10.160 | +1.60 | 1.81 |
| sf_rwcs | 8.665 | -13.35 | 12 | 9.953 9.953 9.953 9.953 | -0.47 | 1.31 |
| fs_rtyp | 9.784 | -2.16 | 8 | 10.067 10.067 10.067 10.067 | +0.67 | 1.48 |
| fs_rbcs | 11.576 | +15.76 | 3 | 10.193 10.193 10.193 10.193 | +1.93 | 1.75 |
| fs_rwcs | 8.409 | -15.91 | 13 | 9.913 9.913 9.913 9.913 | -0.87 | 1.27 |

Worst trimmed output over the 15 corners: 1.93 % from 10 uA. A step is s x I(7), so the code leaves up to half of it, s x I(7) / 2, which grows with the untrimmed current (last column), plus the steps' own spread about s.

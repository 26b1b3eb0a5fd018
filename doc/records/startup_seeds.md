<!-- written by sweeps/startup_hist.py from the runs of make startup-seeds -->

Runs of commit d28b113, from 2026-12-25T13:45Z to 2026-12-25T15:52Z (`make startup-seeds`: sweeps/startup_seeds.sh, 300 seeds a corner; extracted from their layouts: pudgem_core; schematic: pudgem_casbias, pudgem_outbank).

t_settle is 0 where every output is already within 1 % of its final value when the supply crosses 3.0 V (the ramps); startup_dc counts operating points and has no t_settle.

| row | corner | samples found | settled | stuck | failed | t_settle median / 99th pct / worst, us | OUT1 settled, uA | why |
|---|---|---|---|---|---|---|---|---|
| startup_enable | tt | 300 of 300 | 300 | 0 | 0 | 1.209 / 1.223 / 1.227 (seed 111) | 9.671 to 10.171 | - |
| startup_enable | slow_cold | 300 of 300 | 300 | 0 | 0 | 1.474 / 1.489 / 1.490 (seed 188) | 7.383 to 7.852 | - |
| startup_enable | fast_hot | 300 of 300 | 300 | 0 | 0 | 1.233 / 1.245 / 1.246 (seed 111) | 14.253 to 14.847 | - |
| startup_dc | tt | 300 of 300 | 300 | 0 | 0 | - | - | - |
| startup_dc | slow_cold | 300 of 300 | 300 | 0 | 0 | - | - | - |
| startup_dc | fast_hot | 300 of 300 | 300 | 0 | 0 | - | - | - |
| startup_ramp100 | tt | 300 of 300 | 300 | 0 | 0 | 0.000 / 0.000 / 0.000 | 9.671 to 10.171 | - |
| startup_ramp100 | slow_cold | 300 of 300 | 300 | 0 | 0 | 0.000 / 0.000 / 0.000 | 7.383 to 7.852 | - |
| startup_ramp100 | fast_hot | 300 of 300 | 300 | 0 | 0 | 0.000 / 0.000 / 0.000 | 14.253 to 14.847 | - |
| startup_step | tt | 300 of 300 | 300 | 0 | 0 | 1.120 / 1.139 / 1.141 (seed 159) | 9.671 to 10.171 | - |
| startup_step | slow_cold | 300 of 300 | 300 | 0 | 0 | 1.503 / 1.518 / 1.519 (seed 188) | 7.383 to 7.852 | - |
| startup_step | fast_hot | 300 of 300 | 300 | 0 | 0 | 1.125 / 1.138 / 1.140 (seed 159) | 14.253 to 14.847 | - |
| startup_forced | tt | 300 of 300 | 300 | 0 | 0 | 1.207 / 1.223 / 1.224 (seed 159) | 9.671 to 10.171 | - |
| startup_forced | slow_cold | 300 of 300 | 300 | 0 | 0 | 1.462 / 1.476 / 1.478 (seed 188) | 7.383 to 7.852 | - |
| startup_forced | fast_hot | 300 of 300 | 300 | 0 | 0 | 1.177 / 1.189 / 1.191 (seed 159) | 14.253 to 14.847 | - |
| startup_ramp10 | tt | 300 of 300 | 300 | 0 | 0 | 0.000 / 0.000 / 0.000 | 9.671 to 10.171 | - |
| startup_ramp10 | slow_cold | 300 of 300 | 300 | 0 | 0 | 0.000 / 0.000 / 0.000 | 7.383 to 7.852 | - |
| startup_ramp10 | fast_hot | 300 of 300 | 300 | 0 | 0 | 0.000 / 0.000 / 0.000 | 14.253 to 14.847 | - |

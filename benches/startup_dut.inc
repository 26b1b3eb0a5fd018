* Device under test, column loads and probes shared by the start-up benches (included by each deck).
* A deck defines the supply node vdd, the EN node en and the parameter held, and writes:
*   stim.dat  the stimulus run: v(stim) scaled so that its reference level marks the reference instant,
*             and the four sink currents;
*   held.dat  the same deck with held=1: supply (and EN) up from the start, no forcing, and a 1 us kick
*             below that pulls VPG down and lifts VNG, so the run ends on the intended operating point.
* benches/measure/settle.py turns the two into t_settle_us.
.include spice/pudgem.spice
.include benches/colamp_load.sp
xdut vdd 0 en out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* reference-run kick (zero unless held=1): 20 uA out of VPG and into VNG for the first microsecond
ikp xdut.vpg 0 pwl(0 {held*20u} 1u {held*20u} 1.01u 0)
ikn 0 xdut.vng pwl(0 {held*20u} 1u {held*20u} 1.01u 0)

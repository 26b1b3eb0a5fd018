Pudgem start-up when EN rises with the supply already up
* VDD is at vdd from the start; EN is low (every rail parked) until 3 us, then rises in 1 ns; on to 18 us.
* Reference instant: EN reaching vdd/2. Figure t_settle_us.
.param held=0
vsup vdd 0 {vdd}
ven en 0 pwl(0 {held*vdd} 3u {held*vdd} 3.001u {vdd})
estim stim 0 en 0 {1/vdd}
.include benches/startup_dut.inc
.control
set wr_singlescale
set wr_vecnames
tran 5n 18u 0 20n
let stim = v(stim)
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata stim.dat stim iout1 iout2 iout3 iout4
alterparam held=1
reset
tran 5n 20u 0 20n
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata held.dat iout1 iout2 iout3 iout4
.endc
.end

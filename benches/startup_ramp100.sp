Pudgem start-up on a 100 us supply ramp
* VDD ramps 0 -> vdd in 100 us from 0.2 us, then holds to 112.2 us (12 us past the ramp's end). EN is tied
* to VDD. Reference instant: the supply reaching min(3.0 V, vdd). Figure t_settle_us.
.param held=0
vsup vdd 0 pwl(0 {held*vdd} 0.2u {held*vdd} 100.2u {vdd})
ven en vdd 0
estim stim 0 vdd 0 {1/min(3.0, vdd)}
.include benches/startup_dut.inc
.control
set wr_singlescale
set wr_vecnames
tran 5n 112.2u 0 50n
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

Pudgem start-up after 1 ns supply steps: power-on, then a brown-out and restart
* VDD 0 -> vdd in 1 ns at 0.2 us; at 15.2 us vdd -> 0 in 1 ns, 1 us low, back in 1 ns at 16.201 us;
* on to 31.2 us, 15 us past the supply's last movement. EN is tied to VDD, as an integrator ties it high.
* Reference instants: the supply reaching min(3.0 V, vdd), twice. Figure t_settle_us: the worse start.
.param held=0
vsup vdd 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd} 15.2u {vdd} 15.201u {held*vdd}
+ 16.201u {held*vdd} 16.202u {vdd})
ven en vdd 0
estim stim 0 vdd 0 {1/min(3.0, vdd)}
.include benches/startup_dut.inc
.control
set wr_singlescale
set wr_vecnames
tran 5n 31.2u 0 20n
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

* shared by the start-up decks; each deck sets vsup, en, the reference node stim, held, tstop and tmax
.include benches/dut.inc
* held run: 20 uA out of vpg and into vng for the first microsecond, so it ends on the intended state
ikp xdut.xg.vpg 0 pwl(0 {held*20u} 1u {held*20u} 1.01u 0)
ikn 0 xdut.xg.vng pwl(0 {held*20u} 1u {held*20u} 1.01u 0)
.control
set wr_singlescale
set wr_vecnames
save v(stim) i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
* stimulus run
tran 5n $&tstop 0 $&tmax
let stim = v(stim)
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata stim.dat stim iout1 iout2 iout3 iout4
* held run: supply and en up from the start, no forcing
alterparam held=1
reset
tran 5n 20u 0 20n
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata held.dat iout1 iout2 iout3 iout4
.endc

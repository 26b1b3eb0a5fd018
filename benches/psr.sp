Pudgem supply rejection: 100 mVpp at 1 MHz on VDD, fed through 1 ohm
* VDD steps to vdd at 0.2 us (EN tied to VDD) and settles; from 15 us a 50 mV-amplitude 1 MHz sine rides
* on the source, which reaches the VDD pin through 1 ohm; on to 25 us. benches/measure/ripple.py folds the
* last 5 periods of each output and prints ripple_pct: peak-to-peak over DC, the worst output.
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vrip src2 src sin(0 0.05 1meg 15u)
rsup src2 vdd 1
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.control
set wr_singlescale
set wr_vecnames
save i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 1n 25u 0 5n
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata psr.dat iout1 iout2 iout3 iout4
.endc
.end

Pudgem supply rejection: 100 mVpp at 1 MHz on VDD, fed through 1 ohm
.include benches/dut.inc
vsup src0 0 pwl(0 0 0.2u 0 0.201u {vdd})
vrip src src0 sin(0 0.05 1meg 15u) ; 100 mVpp from 15 us, once the outputs have settled
* en tied high through a logic output on the same rail, ripple and all
xen 0 en vl en_driver
elog vl 0 vdd 0 1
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

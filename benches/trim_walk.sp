Pudgem trim: one run that walks the codes 0 to 15, every output at each code
* Power-up at code 0; from 20 us each code n is held 5 us (code n from 20 + 5n us), the bits switching with
* 1 ns edges as a counter's would. benches/measure/trim.py takes each code's mean over the last 1 us of its
* hold and prints the range (codes 0 and 15 against 7) and the steps.
.include benches/trim.inc
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* the code: bit k is a square wave of half-period 2^k x 5 us, rising first at 20 + 2^k x 5 us
vb0 b0 0 pulse(0 1 25u 1n 1n 4.999u 10u)
vb1 b1 0 pulse(0 1 30u 1n 1n 9.999u 20u)
vb2 b2 0 pulse(0 1 40u 1n 1n 19.999u 40u)
vb3 b3 0 pulse(0 1 60u 1n 1n 39.999u 80u)
.control
set wr_singlescale
set wr_vecnames
save v(b0) v(b1) v(b2) v(b3) i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 5n 100u 0 20n
let code = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata walk.dat code iout1 iout2 iout3 iout4
.endc
.end

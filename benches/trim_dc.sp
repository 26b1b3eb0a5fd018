Pudgem trim: each trim pin in turn held from 0 V to VDD, the core's rails and OUT1 against it (design review R15)
* The generator on its fixture; every trim pin is driven from a source behind 2 kohm (a small logic gate's
* output resistance, as the variant include's en_driver), at code 7's level but the pin under test (param pin), which
* stays at 0 V through power-up and the first 20 us, then rises at 50 mV/us to VDD and holds there 10 us or more.
* benches/measure/trim.py samples it at every 50 mV.
.include benches/generator.inc
.include benches/colamp_load.sp
.param pin=0
.param s0={1-min(abs(pin),1)} s1={1-min(abs(pin-1),1)} s2={1-min(abs(pin-2),1)} s3={1-min(abs(pin-3),1)}
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 dut ; the generator: the variant include
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* the pin's ramp, 0 to 1 of VDD at 50 mV/us from 20 us
vramp ramp 0 pwl(0 0 20u 0 {20u + vdd/0.05*1u} 1)
* code 7 (0111) but the pin under test
bp0 p0 0 v=v(vdd)*(s0*v(ramp) + 1 - s0)
bp1 p1 0 v=v(vdd)*(s1*v(ramp) + 1 - s1)
bp2 p2 0 v=v(vdd)*(s2*v(ramp) + 1 - s2)
bp3 p3 0 v=v(vdd)*(s3*v(ramp))
rp0 p0 trim0 2k
rp1 p1 trim1 2k
rp2 p2 trim2 2k
rp3 p3 trim3 2k
.control
set wr_singlescale
set wr_vecnames
save v(trim0) v(trim1) v(trim2) v(trim3) v(xdut.xg.vpg) v(xdut.xg.vng) i(v.xl1.vcol)
tran 5n 102u 0 20n
let pin = v(trim0)
let vpg = v(xdut.xg.vpg)
let vng = v(xdut.xg.vng)
let iout1 = -i(v.xl1.vcol)
wrdata dc_0.dat pin vpg vng iout1
alterparam pin=1
reset
tran 5n 102u 0 20n
let pin = v(trim1)
let vpg = v(xdut.xg.vpg)
let vng = v(xdut.xg.vng)
let iout1 = -i(v.xl1.vcol)
wrdata dc_1.dat pin vpg vng iout1
alterparam pin=2
reset
tran 5n 102u 0 20n
let pin = v(trim2)
let vpg = v(xdut.xg.vpg)
let vng = v(xdut.xg.vng)
let iout1 = -i(v.xl1.vcol)
wrdata dc_2.dat pin vpg vng iout1
alterparam pin=3
reset
tran 5n 102u 0 20n
let pin = v(trim3)
let vpg = v(xdut.xg.vpg)
let vng = v(xdut.xg.vng)
let iout1 = -i(v.xl1.vcol)
wrdata dc_3.dat pin vpg vng iout1
.endc
.end

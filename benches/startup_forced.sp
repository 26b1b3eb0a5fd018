Pudgem start-up from the PMOS gate rail forced to VDD and the NMOS gate rail to ground
* Bench switches hold VPG at VDD and VNG at VSS (the zero-current state) from the start; VDD steps up in
* 1 ns at 0.2 us (EN tied to VDD), so the held state is reached by the transient, not by a hard operating
* point; the switches open at 5 us; on to 20 us. Reference instant: the release (control crossing half).
* Figure t_settle_us.
.param held=0
vsup vdd 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd})
ven en vdd 0
* hold control: 1 = rails held; with held=1 never held
vhold hold 0 pwl(0 {1-held} 5u {1-held} 5.001u 0)
estim stim 0 one hold 1
vone one 0 1
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
sfp vdd xdut.vpg hold 0 swhold
sfn xdut.vng 0 hold 0 swhold
.include benches/startup_dut.inc
.control
set wr_singlescale
set wr_vecnames
tran 5n 20u 0 20n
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

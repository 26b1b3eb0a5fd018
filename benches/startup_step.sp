Pudgem start-up after 1 ns supply steps: power-on, then a brown-out and restart
.include benches/startup.inc
.param held=0
.csparam tstop=31.2u
.csparam tmax=20n
* power-on at 0.2 us; brown-out at 15.2 us, 1 us at 0 V
vsup src 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd} 15.2u {vdd} 15.201u {held*vdd}
+ 16.201u {held*vdd} 16.202u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
estim stim 0 src 0 {1/min(vmin, vdd)} ; reference: the source reaching min(vmin, vdd)
.end

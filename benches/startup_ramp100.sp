Pudgem start-up on a 100 us supply ramp
.include benches/startup.inc
.param held=0
.csparam tstop=112.2u
.csparam tmax=50n
vsup src 0 pwl(0 {held*vdd} 0.2u {held*vdd} 100.2u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
estim stim 0 src 0 {1/min(vmin, vdd)} ; reference: the source reaching min(vmin, vdd)
.end

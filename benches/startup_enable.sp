Pudgem start-up when EN rises with the supply already up
.param held=0
.csparam tstop=18u
.csparam tmax=20n
vsup src 0 {vdd}
* en: a source behind 2 kohm, 2 ns edge; low (parked) until 3 us
ven ens 0 pwl(0 {held*vdd} 3u {held*vdd} 3.002u {vdd})
rdrv ens en 2k ; output resistance of a small logic gate
estim stim 0 ens 0 {1/vdd} ; reference: en's source at vdd/2
.include benches/startup.inc
.end

Pudgem start-up when EN rises with the supply already up, and after EN dips from the running state
.include benches/startup.inc
.param held=0
.param on={1-held}
.param l18={vdd-on*(vdd-1.8)} l20={vdd-on*(vdd-2.0)} l0={vdd-on*vdd}
.csparam tstop=143.3u
.csparam tmax=20n
vsup src 0 {vdd}
* en: a source behind 2 kohm, 2 ns edges; low (parked) until 3 us, then dips 14 us apart from 17 us:
* to 1.8 V, 2.0 V and 0 V, each 1 ns, 20 ns and 200 ns at its floor
ven ens 0 pwl(0 {held*vdd} 3u {held*vdd} 3.002u {vdd}
+ 17u {vdd}  17.002u {l18}  17.003u {l18}  17.005u {vdd}
+ 31u {vdd}  31.002u {l18}  31.022u {l18}  31.024u {vdd}
+ 45u {vdd}  45.002u {l18}  45.202u {l18}  45.204u {vdd}
+ 59u {vdd}  59.002u {l20}  59.003u {l20}  59.005u {vdd}
+ 73u {vdd}  73.002u {l20}  73.022u {l20}  73.024u {vdd}
+ 87u {vdd}  87.002u {l20}  87.202u {l20}  87.204u {vdd}
+ 101u {vdd} 101.002u {l0} 101.003u {l0} 101.005u {vdd}
+ 115u {vdd} 115.002u {l0} 115.022u {l0} 115.024u {vdd}
+ 129u {vdd} 129.002u {l0} 129.202u {l0} 129.204u {vdd})
rdrv ens en 2k ; output resistance of a small logic gate (as benches/en_driver.sp)
* reference: en's source scaled to each edge's own swing, so 0.5 is mid-edge; each return opens a start
vref stim 0 pwl(0 0 3u 0 3.002u 1
+ 17u 1  17.002u 0  17.003u 0  17.005u 1
+ 31u 1  31.002u 0  31.022u 0  31.024u 1
+ 45u 1  45.002u 0  45.202u 0  45.204u 1
+ 59u 1  59.002u 0  59.003u 0  59.005u 1
+ 73u 1  73.002u 0  73.022u 0  73.024u 1
+ 87u 1  87.002u 0  87.202u 0  87.204u 1
+ 101u 1 101.002u 0 101.003u 0 101.005u 1
+ 115u 1 115.002u 0 115.022u 0 115.024u 1
+ 129u 1 129.002u 0 129.202u 0 129.204u 1)
.end

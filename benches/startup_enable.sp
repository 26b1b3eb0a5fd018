Pudgem start-up when EN rises with the supply already up, and after EN dips from the running state
.include benches/startup.inc
.param held=0
.param on={1-held}
.param fhi=0.6 flo=0.5 ; the dips' floors as fractions of vdd, about the EN inverter's threshold (R12, R24)
.param lhi={vdd-on*(1-fhi)*vdd} llo={vdd-on*(1-flo)*vdd} l0={vdd-on*vdd}
.csparam tstop=143.3u
.csparam tmax=20n
* the supply steps up at 0.2 us with EN low, so the transient itself reaches the parked state (an operating
* point asked for with the supply up and every rail parked failed in some seeds: doc/notes/bench-enable-parked-op.md)
vsup src 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd})
* en: a source behind 2 kohm, 2 ns edges; low (parked) until 3 us, then dips 14 us apart from 17 us:
* to 0.6 vdd, 0.5 vdd and 0 V, each 1 ns, 20 ns and 200 ns at its floor
ven ens 0 pwl(0 {held*vdd} 3u {held*vdd} 3.002u {vdd}
+ 17u {vdd}  17.002u {lhi}  17.003u {lhi}  17.005u {vdd}
+ 31u {vdd}  31.002u {lhi}  31.022u {lhi}  31.024u {vdd}
+ 45u {vdd}  45.002u {lhi}  45.202u {lhi}  45.204u {vdd}
+ 59u {vdd}  59.002u {llo}  59.003u {llo}  59.005u {vdd}
+ 73u {vdd}  73.002u {llo}  73.022u {llo}  73.024u {vdd}
+ 87u {vdd}  87.002u {llo}  87.202u {llo}  87.204u {vdd}
+ 101u {vdd} 101.002u {l0} 101.003u {l0} 101.005u {vdd}
+ 115u {vdd} 115.002u {l0} 115.022u {l0} 115.024u {vdd}
+ 129u {vdd} 129.002u {l0} 129.202u {l0} 129.204u {vdd})
rdrv ens en 2k ; output resistance of a small logic gate (as the variant include's en_driver)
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

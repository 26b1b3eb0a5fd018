Pudgem start-up after the gate rails are forced from the running state
.include benches/startup.inc
.param held=0
.param on={1-held}
.csparam tstop=184u
.csparam tmax=20n
vsup src 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* forces 14 us apart from 15 us: vpg, vng, vpc alone, then all three; each held 50 ns, 300 ns and 1 us
vhpg hpg 0 pwl(0 0
+ 15u 0  15.001u {on}  15.05u {on}  15.051u 0
+ 29u 0  29.001u {on}  29.3u {on}   29.301u 0
+ 43u 0  43.001u {on}  44u {on}     44.001u 0
+ 141u 0 141.001u {on} 141.05u {on} 141.051u 0
+ 155u 0 155.001u {on} 155.3u {on}  155.301u 0
+ 169u 0 169.001u {on} 170u {on}    170.001u 0)
vhng hng 0 pwl(0 0
+ 57u 0  57.001u {on}  57.05u {on}  57.051u 0
+ 71u 0  71.001u {on}  71.3u {on}   71.301u 0
+ 85u 0  85.001u {on}  86u {on}     86.001u 0
+ 141u 0 141.001u {on} 141.05u {on} 141.051u 0
+ 155u 0 155.001u {on} 155.3u {on}  155.301u 0
+ 169u 0 169.001u {on} 170u {on}    170.001u 0)
vhpc hpc 0 pwl(0 0
+ 99u 0  99.001u {on}  99.05u {on}  99.051u 0
+ 113u 0 113.001u {on} 113.3u {on}  113.301u 0
+ 127u 0 127.001u {on} 128u {on}    128.001u 0
+ 141u 0 141.001u {on} 141.05u {on} 141.051u 0
+ 155u 0 155.001u {on} 155.3u {on}  155.301u 0
+ 169u 0 169.001u {on} 170u {on}    170.001u 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
sfp vdd xdut.xg.vpg hpg 0 swhold ; vpg to vdd
sfn xdut.xg.vng 0 hng 0 swhold   ; vng to vss
sfc vdd xdut.xg.vpc hpc 0 swhold ; vpc to vdd
* reference: each release; low until the first force, so power-up is no start here
varm arm 0 pwl(0 0 15u 0 15.001u 1)
bstim stim 0 v=min(v(arm), 1-max(v(hpg), max(v(hng), v(hpc))))
.end

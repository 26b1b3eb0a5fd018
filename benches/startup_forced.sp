Pudgem start-up from the PMOS gate rail forced to VDD and the NMOS gate rail to ground
.include benches/startup.inc
.param held=0
.csparam tstop=32.3u
.csparam tmax=20n
vsup src 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* hold from t=0, with the supply rising at 0.2 us, released at 5 us; again from the running state at 20 us
vhold hold 0 pwl(0 {1-held} 5u {1-held} 5.001u 0 20u 0 20.001u {1-held} 20.3u {1-held} 20.301u 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
sfp vdd xdut.xg.vpg hold 0 swhold ; vpg to vdd
sfn xdut.xg.vng 0 hold 0 swhold   ; vng to vss
bstim stim 0 v=1-v(hold) ; reference: each release
.end

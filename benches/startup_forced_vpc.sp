Pudgem start-up from VPG forced low while VPC is held at VDD and VNG at VSS
.include benches/startup.inc
.param held=0
.csparam tstop=20u
.csparam tmax=20n
vsup src 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* hold from t=0, with the supply rising at 0.2 us; release at 5 us
vhold hold 0 pwl(0 {1-held} 5u {1-held} 5.001u 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
sfp xdut.xg.vpg 0 hold 0 swhold   ; vpg to vss: a start-up that sensed vpg alone would see a running core
sfc vdd xdut.xg.vpc hold 0 swhold ; vpc to vdd: every pmos cascode off
sfn xdut.xg.vng 0 hold 0 swhold   ; vng to vss
bstim stim 0 v=1-v(hold) ; reference: the release
.end

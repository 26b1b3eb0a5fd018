Pudgem operating points from DC sweeps of the gate rails
.include benches/dut.inc
.param fpg=1
vsup src 0 {vdd}
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* probes: vpg first (fpg=1), then vpc with vpg free; the idle one sits behind 1e15 ohm.
* 25 kohm, not 1 ohm: a stiff source folds at the start-up latch, where ngspice leaves Newton.
vfpg fpg 0 0
rfpg fpg xdut.xg.vpg r={25k + (1 - fpg) * 1e15}
vfpc fpc 0 0
rfpc fpc xdut.xg.vpc r={25k + fpg * 1e15}
* SPICE's customary gmin at every node: the kit's MOS and rppd models, compiled by OpenVAF, add none, and at ss,
* -40 C the start-up's return kd and the pull-downs' drain pd, which carry nothing once the core runs, are held
* by femtoamperes of leakage alone. Newton's first steps there run away (the rppd model's internal voltages
* pass its vmax), gmin and source stepping fail and each sweep began from ngspice's transient fallback
* (doc/notes/bench-startup-dc-gmin.md). 1 Tohm: 1 pA at 1 V, against the 1 nA within which the count takes iforce as zero
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let vtop = @vsup[dc]
* vpg up and down
dc vfpg 0 $&vtop 5m
let iforce = i(vfpg)
let vpg = v(xdut.xg.vpg)
let vpc = v(xdut.xg.vpc)
let vng = v(xdut.xg.vng)
wrdata sweep_1.dat iforce vpg vpc vng
dc vfpg $&vtop 0 -5m
let iforce = i(vfpg)
let vpg = v(xdut.xg.vpg)
let vpc = v(xdut.xg.vpc)
let vng = v(xdut.xg.vng)
wrdata sweep_2.dat iforce vpg vpc vng
* vpc up and down, vpg free
alterparam fpg=0
reset
dc vfpc 0 $&vtop 5m
let iforce = i(vfpc)
let vpg = v(xdut.xg.vpg)
let vpc = v(xdut.xg.vpc)
let vng = v(xdut.xg.vng)
wrdata sweep_3.dat iforce vpg vpc vng
dc vfpc $&vtop 0 -5m
let iforce = i(vfpc)
let vpg = v(xdut.xg.vpg)
let vpc = v(xdut.xg.vpc)
let vng = v(xdut.xg.vng)
wrdata sweep_4.dat iforce vpg vpc vng
.endc
.end

Pudgem operating points from DC sweeps of the gate rails
* With VDD up (EN tied to VDD), a source forces VPG through 1 ohm and is swept 0 -> vdd and back; then a
* second source forces VPC the same way with VPG free (design review R8: a one-way VPG sweep can miss the
* blocked state that the cascode loop holds). The unused forcing source sits behind 1e15 ohm.
* benches/measure/opcount.py finds the zero crossings of the forcing current in the four sweeps and
* prints op_count, the number of distinct operating points.
.include spice/pudgem.spice
.include benches/colamp_load.sp
.param fpg=1
vsup vdd 0 {vdd}
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
vfpg fpg 0 0
rfpg fpg xdut.vpg r={1 + (1 - fpg) * 1e15}
vfpc fpc 0 0
rfpc fpc xdut.vpc r={1 + fpg * 1e15}
.control
set wr_singlescale
set wr_vecnames
let vmax = @vsup[dc]
dc vfpg 0 $&vmax 5m
let iforce = i(vfpg)
let vpg = v(xdut.vpg)
let vpc = v(xdut.vpc)
let vng = v(xdut.vng)
wrdata sweep_1.dat iforce vpg vpc vng
dc vfpg $&vmax 0 -5m
let iforce = i(vfpg)
let vpg = v(xdut.vpg)
let vpc = v(xdut.vpc)
let vng = v(xdut.vng)
wrdata sweep_2.dat iforce vpg vpc vng
alterparam fpg=0
reset
dc vfpc 0 $&vmax 5m
let iforce = i(vfpc)
let vpg = v(xdut.vpg)
let vpc = v(xdut.vpc)
let vng = v(xdut.vng)
wrdata sweep_3.dat iforce vpg vpc vng
dc vfpc $&vmax 0 -5m
let iforce = i(vfpc)
let vpg = v(xdut.vpg)
let vpc = v(xdut.vpc)
let vng = v(xdut.vng)
wrdata sweep_4.dat iforce vpg vpc vng
.endc
.end

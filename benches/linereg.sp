Pudgem line regulation: output change from VDD vmin to vmax (the corner's params)
.include benches/dut.inc
* the bench sweeps the whole supply range itself, whatever the corner's vdd: vmin, then a slow ramp to vmax
vsup src 0 pwl(0 0 0.2u 0 0.201u {vmin} 20u {vmin} 40u {vmax})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
save i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 5n 55u 0 50n
* at vmin
meas tran a1 avg i(v.xl1.vcol) from=18u to=20u
meas tran a2 avg i(v.xl2.vcol) from=18u to=20u
meas tran a3 avg i(v.xl3.vcol) from=18u to=20u
meas tran a4 avg i(v.xl4.vcol) from=18u to=20u
* at vmax
meas tran b1 avg i(v.xl1.vcol) from=53u to=55u
meas tran b2 avg i(v.xl2.vcol) from=53u to=55u
meas tran b3 avg i(v.xl3.vcol) from=53u to=55u
meas tran b4 avg i(v.xl4.vcol) from=53u to=55u
compose dpct values 100*abs(b1/a1-1) 100*abs(b2/a2-1) 100*abs(b3/a3-1) 100*abs(b4/a4-1)
let di_pct = vecmax(dpct)
let ilo = -a1 * 1e6
let ihi = -b1 * 1e6
echo "OUT1: $&ilo uA at vmin, $&ihi uA at vmax"
echo "di_pct = $&di_pct"
.endc
.end

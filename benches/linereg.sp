Pudgem line regulation: output change from VDD 3.0 V to 3.6 V
.include benches/dut.inc
* the bench sweeps the whole supply range itself, whatever the corner's vdd: 3.0 V, then a slow ramp to 3.6 V
vsup src 0 pwl(0 0 0.2u 0 0.201u 3.0 20u 3.0 40u 3.6)
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
save i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 5n 55u 0 50n
* at 3.0 V
meas tran a1 avg i(v.xl1.vcol) from=18u to=20u
meas tran a2 avg i(v.xl2.vcol) from=18u to=20u
meas tran a3 avg i(v.xl3.vcol) from=18u to=20u
meas tran a4 avg i(v.xl4.vcol) from=18u to=20u
* at 3.6 V
meas tran b1 avg i(v.xl1.vcol) from=53u to=55u
meas tran b2 avg i(v.xl2.vcol) from=53u to=55u
meas tran b3 avg i(v.xl3.vcol) from=53u to=55u
meas tran b4 avg i(v.xl4.vcol) from=53u to=55u
compose dpct values 100*abs(b1/a1-1) 100*abs(b2/a2-1) 100*abs(b3/a3-1) 100*abs(b4/a4-1)
let di_pct = vecmax(dpct)
let i30 = -a1 * 1e6
let i36 = -b1 * 1e6
echo "OUT1: $&i30 uA at 3.0 V, $&i36 uA at 3.6 V"
echo "di_pct = $&di_pct"
.endc
.end

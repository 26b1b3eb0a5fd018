Pudgem in power-down: supply current and output leakage with EN held low
.include benches/dut.inc
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd}) ; feeds the pin through rsup
* en held low by a logic output on the same rail (its input high)
xen vl en vl en_driver
elog vl 0 vdd 0 1
.control
save i(vsup) i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol) v(xdut.xg.vpg) v(xdut.xg.vng) v(xdut.xg.vpc)
tran 5n 20u 0 50n
meas tran isup avg i(vsup) from=18u to=20u
meas tran o1 avg i(v.xl1.vcol) from=18u to=20u
meas tran o2 avg i(v.xl2.vcol) from=18u to=20u
meas tran o3 avg i(v.xl3.vcol) from=18u to=20u
meas tran o4 avg i(v.xl4.vcol) from=18u to=20u
meas tran vpg_v find v(xdut.xg.vpg) at=20u
meas tran vng_v find v(xdut.xg.vng) at=20u
* the logic output that holds EN low draws nothing from VDD in this fixture (elog feeds it), so the supply
* current is the generator's own; the sinks' leakage comes from the column loads
let idd_pd_na = -isup * 1e9
let iout_leak_na = -max(max(o1, o2), max(o3, o4)) * 1e9
echo "rails parked: VPG $&vpg_v V, VNG $&vng_v V"
echo "idd_pd_na = $&idd_pd_na"
echo "iout_leak_na = $&iout_leak_na"
.endc
.end

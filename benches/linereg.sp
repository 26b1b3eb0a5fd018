Pudgem line regulation: output change from VDD 3.0 V to 3.6 V
* The bench sweeps the supply over its whole range itself, whatever the corner's vdd: VDD steps to 3.0 V
* at 0.2 us, holds to 20 us, ramps to 3.6 V by 40 us (slowly, so the rails follow), holds to 55 us.
* Each output is averaged over 18-20 us (3.0 V) and 53-55 us (3.6 V). Figure di_pct: the worst output's
* change as a share of its 3.0 V value.
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup vdd 0 pwl(0 0 0.2u 0 0.201u 3.0 20u 3.0 40u 3.6)
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.control
save i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 5n 55u 0 50n
meas tran a1 avg i(v.xl1.vcol) from=18u to=20u
meas tran a2 avg i(v.xl2.vcol) from=18u to=20u
meas tran a3 avg i(v.xl3.vcol) from=18u to=20u
meas tran a4 avg i(v.xl4.vcol) from=18u to=20u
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

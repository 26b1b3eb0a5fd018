Pudgem trim: all four pins switched at once while running, code 7 -> 0 -> 15 -> 7, and the pull-down current
* The leaf cells are wired with SUD brought out (the variant include's dut_split), as in benches/pulldown.sp,
* so that a 0 V probe stands between the core's SUD and VSS: the pull-down must stay off (under 50 nA) through
* every change, so the core never re-enters start-up. The pins switch with 1 ns edges at 20, 40 and 60 us.
* settle.py times each change against the new code's own steady state, from held runs at codes 0, 15 and 7
* (param held=1, hcode).
.include benches/generator.inc
.include benches/colamp_load.sp
.param held=0
.param hcode=7
.param hb0={hcode-2*floor(hcode/2)} hb1={floor(hcode/2)-2*floor(hcode/4)}
.param hb2={floor(hcode/4)-2*floor(hcode/8)} hb3={floor(hcode/8)}
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 sud dut_split
vprobe_sud sud 0 0
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* the code's schedule: 7 (0111) until 20 us, 0 until 40 us, 15 until 60 us, then 7 again
vs0 s0 0 pwl(0 1 20u 1 20.001u 0 40u 0 40.001u 1)
vs1 s1 0 pwl(0 1 20u 1 20.001u 0 40u 0 40.001u 1)
vs2 s2 0 pwl(0 1 20u 1 20.001u 0 40u 0 40.001u 1)
vs3 s3 0 pwl(0 0 40u 0 40.001u 1 60u 1 60.001u 0)
bb0 b0 0 v=held*hb0 + (1-held)*v(s0)
bb1 b1 0 v=held*hb1 + (1-held)*v(s1)
bb2 b2 0 v=held*hb2 + (1-held)*v(s2)
bb3 b3 0 v=held*hb3 + (1-held)*v(s3)
.include benches/trim_bits.inc
* reference: each change opens a segment; it closes 1 ns before the next change
vstim stim 0 pwl(0 0 20u 0 20.001u 1 39.999u 1 40u 0 40.001u 1 59.999u 1 60u 0 60.001u 1)
.control
set wr_singlescale
set wr_vecnames
save v(stim) i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol) i(vprobe_sud)
tran 5n 80u 0 20n
* the pull-down current's largest magnitude from 15 us (settled) to the end, through the three changes
meas tran ipd_hi max i(vprobe_sud) from=15u to=80u
meas tran ipd_lo min i(vprobe_sud) from=15u to=80u
let i_pd_max_na = max(abs(ipd_hi), abs(ipd_lo)) * 1e9
echo "i_pd_max_na = $&i_pd_max_na"
let stim = v(stim)
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata stim.dat stim iout1 iout2 iout3 iout4
* held runs: each code from power-up, the steady state each change must reach
alterparam held=1
alterparam hcode=0
reset
tran 5n 20u 0 20n
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata held_0.dat iout1 iout2 iout3 iout4
alterparam hcode=15
reset
tran 5n 20u 0 20n
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata held_15.dat iout1 iout2 iout3 iout4
alterparam hcode=7
reset
tran 5n 20u 0 20n
let iout1 = -i(v.xl1.vcol)
let iout2 = -i(v.xl2.vcol)
let iout3 = -i(v.xl3.vcol)
let iout4 = -i(v.xl4.vcol)
wrdata held_7.dat iout1 iout2 iout3 iout4
.endc
.end

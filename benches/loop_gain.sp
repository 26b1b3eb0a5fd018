Pudgem core loop gain, loop broken at VNG
.include benches/dut.inc
vsup src 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* every positive loop of the core closes at vng: mn2 -> vpg -> mp1 -> mp1c, and casbias copy -> vpc -> mp1c (R8)
iinj 0 xdut.xg.vng dc 0 ac 1 ; 1 A ac into vng
* 1 F to vdd holds vpg and vpc at ac ground, removing the loop's return but not its load on vng:
* T = 1 - Z(vng, held) / Z(vng, free)
.param chold=1e-18
chpg xdut.xg.vpg vdd {chold}
chpc xdut.xg.vpc vdd {chold}
* 1 Tohm from every node to ground: the running state's zero-current nodes (the start-up's return, kd) otherwise
* leave the operating point singular at ss, -40 C (doc/notes/bench-op-rshunt.md); 1 pA at 1 V
.option rshunt=1e12
.control
save i(v.xl1.vcol) v(xdut.xg.vng)
tran 5n 20u 0 50n
meas tran itran avg i(v.xl1.vcol) from=18u to=20u
let i_tran_ua = -itran * 1e6
op
let i_op_ua = -i(v.xl1.vcol) * 1e6
let i_tran_ua = tran1.i_tran_ua
echo "OUT1: $&i_tran_ua uA settled in the transient, $&i_op_ua uA at the operating point"
if abs(i_op_ua / i_tran_ua - 1) > 0.01
  echo "loop_gain: no figure: the operating point is not the settled one"
else
  ac dec 20 1 1g
  let zfree = v(xdut.xg.vng)
  alter chpg = 1
  alter chpc = 1
  ac dec 20 1 1g
  let zheld = v(xdut.xg.vng)
  let t = 1 - zheld / ac1.zfree
  let tmag = abs(t)
  let t_dc = tmag[0]
  let peak_loop_gain = vecmax(tmag)
  echo "loop gain at 1 Hz: $&t_dc"
  echo "peak_loop_gain = $&peak_loop_gain"
end
.endc
.end

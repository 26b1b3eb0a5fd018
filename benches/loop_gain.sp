Pudgem core loop gain, loop broken at VNG
* every positive loop of the core closes at VNG (MN1's diode): MN2 -> VPG -> MP1 -> MP1C, and the
* cascode-bias loop through the casbias copy -> VPC -> MP1C (design review R8). A 1 A AC current is
* injected at VNG; then VPG and VPC are held at AC ground by 1 F to VDD (no DC change), which removes
* the loop's return while keeping every device's loading on VNG: T = 1 - Z(VNG, held) / Z(VNG, free).
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup src 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1
ven ensrc 0 dc {vdd} pwl(0 0 0.2u 0 0.203u {vdd})
ren ensrc en 1k
xdut vdd 0 en out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
iinj 0 xdut.vng dc 0 ac 1
.param chold=1e-18
chpg xdut.vpg vdd {chold}
chpc xdut.vpc vdd {chold}
.control
save i(v.xl1.vcol) v(xdut.vng)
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
  let zfree = v(xdut.vng)
  alter chpg = 1
  alter chpc = 1
  ac dec 20 1 1g
  let zheld = v(xdut.vng)
  let t = 1 - zheld / ac1.zfree
  let tmag = abs(t)
  let t_dc = tmag[0]
  let peak_loop_gain = vecmax(tmag)
  echo "loop gain at 1 Hz: $&t_dc"
  echo "peak_loop_gain = $&peak_loop_gain"
end
.endc
.end

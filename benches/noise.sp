Pudgem output current noise at 10 kHz, from .noise
* OUT1's column load is written out here so that a noiseless CCVS (hsense, 1 V per A) can turn the load
* source's current into a node voltage for .noise (design review R4); OUT2-OUT4 keep the load model.
* First a transient power-up gives the settled OUT1 current; then .op, whose OUT1 current must match it
* within 1%, or the noise would be that of another operating point (the zero-current state reads as a
* small, passing noise) and no figure is printed. Figure in_pa_rthz: output current noise at 10 kHz.
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 0.2u 0 0.201u {vdd})
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
vcol1 col1 0 1.0
rcol1 col1 out1 1k
cpin1 out1 0 1p
hsense nsense 0 vcol1 1
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.control
tran 5n 20u 0 50n
meas tran itran avg i(vcol1) from=18u to=20u
let i_tran_ua = -itran * 1e6
op
let i_op_ua = -i(vcol1) * 1e6
let i_tran_ua = tran1.i_tran_ua
echo "OUT1: $&i_tran_ua uA settled in the transient, $&i_op_ua uA at the operating point"
let mism = abs(i_op_ua / i_tran_ua - 1)
if mism > 0.01
  echo "noise: no figure: the operating point's OUT1 current differs from the transient's by more than 1%"
else
  noise v(nsense) vsup lin 1 10k 10k
  setplot noise1
  let in_pa_rthz = onoise_spectrum * 1e12
  echo "in_pa_rthz = $&in_pa_rthz"
end
.endc
.end

Pudgem output current noise at 10 kHz, from .noise
.include benches/generator.inc
.include benches/colamp_load.sp
vsup src 0 dc {vdd} ac 1 pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 dut ; the generator: the variant include
.include benches/trim_pins.inc
* out1's column load written out, so that a noiseless ccvs reads its current as a node voltage (R4)
vcol1 col1 0 1.0
rcol1 col1 out1 1k
cpin1 out1 0 1p
hsense nsense 0 vcol1 1 ; 1 V per A
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* 1 Tohm from every node to ground: the running state's zero-current nodes (the start-up's return, kd) otherwise
* leave the operating point singular at ss, -40 C (doc/notes/bench-op-rshunt.md); 1 pA at 1 V
.option rshunt=1e12
.control
tran 5n 20u 0 50n
meas tran itran avg i(vcol1) from=18u to=20u
let i_tran_ua = -itran * 1e6
op
let i_op_ua = -i(vcol1) * 1e6
let i_tran_ua = tran1.i_tran_ua
echo "OUT1: $&i_tran_ua uA settled in the transient, $&i_op_ua uA at the operating point"
* an operating point off the running state (zero current reads as a small, passing noise) gives no figure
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

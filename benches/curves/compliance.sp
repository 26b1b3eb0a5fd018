Pudgem output compliance: OUT1's sink current against its pin voltage, 0 V to the supply (DC sweep)
* OUT1 is driven by a voltage source in place of its column load; OUT2..OUT4 stay on their loads at 1.0 V.
* The sweep starts from an operating point that is checked against a transient power-up (a self-biased
* core may also solve to its parked state), and its 1.0 V point is checked against that operating point.
* Writes compliance.dat (v-sweep: OUT1's pin voltage in V, iout1_ua: its sink current in uA).
.include benches/generator.inc
.include benches/colamp_load.sp
vsup src 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 dut ; the generator: the variant include
.include benches/trim_pins.inc
vout1 out1 0 dc 1.0 ; OUT1's pin, driven: its sink current is -i(vout1)
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.csparam vstop={vdd}
.control
set wr_singlescale
set wr_vecnames
save i(vout1)
tran 5n 20u 0 50n
meas tran itran avg i(vout1) from=18u to=20u
let i_tran_ua = -itran * 1e6
op
let i_op_ua = -i(vout1) * 1e6
let i_tran_ua = tran1.i_tran_ua
echo "OUT1 at 1.0 V: $&i_tran_ua uA settled in the transient, $&i_op_ua uA at the operating point"
let mism = abs(i_op_ua / i_tran_ua - 1)
if mism > 0.01
  echo "compliance: no curve: the operating point's OUT1 current differs from the transient's by more than 1%"
else
  dc vout1 0 $&vstop 0.01
  let iout1_ua = -i(vout1) * 1e6
  meas dc i_1v_ua find iout1_ua at=1.0
  let dmism = abs(i_1v_ua / op1.i_op_ua - 1)
  if dmism > 0.001
    echo "compliance: no curve: the sweep's 1.0 V point differs from the operating point by more than 0.1%"
  else
    wrdata compliance.dat iout1_ua
    * the least pin voltage with OUT1 within 1% of its 1.0 V current
    let i99 = 0.99 * i_1v_ua
    meas dc v_knee_v when iout1_ua=i99 rise=1
  end
end
.endc
.end

Pudgem output compliance: each output's current with its pin at 0.4 V against its value at 1.0 V
* Each pin is driven by a source, as a column amplifier holds its input: 1.0 V through power-up and until 20 us,
* then a 10 ns step to 0.4 V (a 1.2 V column amplifier's tail sits near 0.3-0.5 V), held to 40 us. Each
* current is its mean over the last 2 us at each level.
.param vmin=3.0 vmax=3.6 ; the supply range: the corner's params (these defaults: the hv variant's)
.include benches/generator.inc
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 dut ; the generator: the variant include
.include benches/trim_pins.inc
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
vo1 out1 0 pwl(0 1.0 20u 1.0 20.01u 0.4) ; the sink current is -i(vo1)
vo2 out2 0 pwl(0 1.0 20u 1.0 20.01u 0.4)
vo3 out3 0 pwl(0 1.0 20u 1.0 20.01u 0.4)
vo4 out4 0 pwl(0 1.0 20u 1.0 20.01u 0.4)
.control
save i(vo1) i(vo2) i(vo3) i(vo4)
tran 5n 40u 0 50n
meas tran a1 avg i(vo1) from=18u to=20u
meas tran a2 avg i(vo2) from=18u to=20u
meas tran a3 avg i(vo3) from=18u to=20u
meas tran a4 avg i(vo4) from=18u to=20u
meas tran b1 avg i(vo1) from=38u to=40u
meas tran b2 avg i(vo2) from=38u to=40u
meas tran b3 avg i(vo3) from=38u to=40u
meas tran b4 avg i(vo4) from=38u to=40u
* worst output: the largest change from its 1.0 V value, with its sign
compose dev values 100*(b1/a1-1) 100*(b2/a2-1) 100*(b3/a3-1) 100*(b4/a4-1)
let k = 0
let dev_pct = dev[0]
while k < 4
  if abs(dev[k]) > abs(dev_pct)
    let dev_pct = dev[k]
  end
  let k = k + 1
end
let i10 = -a1 * 1e6
let i04 = -b1 * 1e6
echo "OUT1: $&i10 uA at 1.0 V, $&i04 uA at 0.4 V"
echo "dev_pct = $&dev_pct"
.endc
.end

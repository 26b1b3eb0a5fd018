Pudgem output currents at typical
.include benches/dut.inc
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
save i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 5n 20u 0 50n
meas tran a1 avg i(v.xl1.vcol) from=18u to=20u
meas tran a2 avg i(v.xl2.vcol) from=18u to=20u
meas tran a3 avg i(v.xl3.vcol) from=18u to=20u
meas tran a4 avg i(v.xl4.vcol) from=18u to=20u
* worst output: the largest deviation from 10 uA, with its sign
compose dev values 100*(-a1/10u-1) 100*(-a2/10u-1) 100*(-a3/10u-1) 100*(-a4/10u-1)
let k = 0
let dev_pct = dev[0]
while k < 4
  if abs(dev[k]) > abs(dev_pct)
    let dev_pct = dev[k]
  end
  let k = k + 1
end
let i1 = -a1*1e6
let i2 = -a2*1e6
let i3 = -a3*1e6
let i4 = -a4*1e6
echo "outputs: $&i1 $&i2 $&i3 $&i4 uA"
echo "dev_pct = $&dev_pct"
.endc
.end

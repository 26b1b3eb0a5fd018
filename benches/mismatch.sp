Pudgem output-to-output mismatch, one mismatch sample
.include benches/dut.inc
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
save i(v.xl1.vcol) i(v.xl2.vcol)
tran 5n 20u 0 50n
meas tran a1 avg i(v.xl1.vcol) from=18u to=20u
meas tran a2 avg i(v.xl2.vcol) from=18u to=20u
* (i1 - i2) over their mean; the row takes sigma over the seeds
let d12_pct = 200 * (a1 - a2) / (a1 + a2)
let i1 = -a1 * 1e6
echo "OUT1: $&i1 uA"
echo "d12_pct = $&d12_pct"
.endc
.end

Pudgem output-to-output mismatch, one mismatch sample
* VDD steps to vdd at 0.2 us (EN tied to VDD); outputs averaged over 18-20 us. Figure d12_pct:
* (I1 - I2) over their mean, in %; the row takes its sigma over the fixed seeds.
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup vdd 0 pwl(0 0 0.2u 0 0.201u {vdd})
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.control
save i(v.xl1.vcol) i(v.xl2.vcol)
tran 5n 20u 0 50n
meas tran a1 avg i(v.xl1.vcol) from=18u to=20u
meas tran a2 avg i(v.xl2.vcol) from=18u to=20u
let d12_pct = 200 * (a1 - a2) / (a1 + a2)
let i1 = -a1 * 1e6
echo "OUT1: $&i1 uA"
echo "d12_pct = $&d12_pct"
.endc
.end

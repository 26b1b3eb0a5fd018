Pudgem own supply current at the VDD pin, outputs excluded
.include benches/dut.inc
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd}) ; feeds the pin through rsup; the sinks return to vss, not here
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
save i(vsup) i(v.xl1.vcol)
tran 5n 20u 0 50n
meas tran isup avg i(vsup) from=18u to=20u
meas tran iout1 avg i(v.xl1.vcol) from=18u to=20u
let idd_ua = -isup * 1e6
let i_out1_ua = -iout1 * 1e6
echo "settled OUT1: $&i_out1_ua uA"
echo "idd_ua = $&idd_ua"
.endc
.end

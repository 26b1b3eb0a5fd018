Pudgem own supply current at the VDD pin, outputs excluded
* VDD steps 0 -> vdd in 1 ns at 0.2 us (EN tied to VDD); the VDD pin current is averaged over 18-20 us.
* The four sink currents flow from the column loads to VSS, not from VDD, so the VDD pin carries the
* generator's own current only. Figure idd_ua.
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup vdd 0 pwl(0 0 0.2u 0 0.201u {vdd})
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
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

Pudgem start-up pull-down current after settling
* VDD steps 0 -> vdd in 1 ns at 0.2 us (EN tied to VDD); after 40 us the current that the pull-down MPD
* still sinks from VPG, read through VPROBE_SUD in the level above, is averaged over the last 5 us.
* Figure i_pd_na: its magnitude in nA.
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup vdd 0 pwl(0 0 0.2u 0 0.201u {vdd})
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.control
save i(v.xdut.vprobe_sud) i(v.xl1.vcol)
tran 5n 40u 0 50n
meas tran ipd avg i(v.xdut.vprobe_sud) from=35u to=40u
meas tran iout1 avg i(v.xl1.vcol) from=35u to=40u
let i_pd_na = abs(ipd) * 1e9
let i_out1_ua = -iout1 * 1e6
echo "settled OUT1: $&i_out1_ua uA"
echo "i_pd_na = $&i_pd_na"
.endc
.end

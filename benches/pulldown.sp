Pudgem start-up pull-down current after settling
.include benches/generator.inc
.include benches/colamp_load.sp
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
* the leaf cells wired with sud brought out (the variant include's dut_split), so that a 0 V probe can stand
* between the core's sud and vss
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 sud dut_split
.include benches/trim_pins.inc
vprobe_sud sud 0 0
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
save i(vprobe_sud) i(v.xl1.vcol)
tran 5n 40u 0 50n
meas tran ipd avg i(vprobe_sud) from=35u to=40u
meas tran iout1 avg i(v.xl1.vcol) from=35u to=40u
let i_pd_na = abs(ipd) * 1e9
let i_out1_ua = -iout1 * 1e6
echo "settled OUT1: $&i_out1_ua uA"
echo "i_pd_na = $&i_pd_na"
.endc
.end

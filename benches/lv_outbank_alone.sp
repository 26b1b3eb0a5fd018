Pudgem LV output bank alone: the four outputs against half the reference current
* The bank is fed as the 1.2 V core feeds it: VPG from the core's MP2, a plain 80u/2u PMOS diode in 10u
* fingers (no cascode: R22), carrying the core's branch current i_ref; VPC and VNC from sources at the
* cascode bias's levels; EN high (ENB at VSS); trim code 7; the four outputs into the column loads. Each corner
* sets i_ref, vpc_drop (VDD - VPC) and vnc_level (signoff/pudgem_lv_outbank.toml).
.include benches/colamp_load.sp
vdd vdd 0 {vdd}
vpc vpc 0 {vdd - vpc_drop}
vnc vnc 0 {vnc_level}
venb enb 0 0
iref vpg 0 {i_ref}                                ; the core's branch current, drawn out of VPG
xmp  vpg vpg vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ; the core's MP2, a plain diode
xdut vdd 0 enb vpg vpc vnc out1 out2 out3 out4 trim0 trim1 trim2 trim3 pudgem_lv_outbank
.include benches/trim_pins.inc
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.control
op
let a1 = -i(v.xl1.vcol)
let a2 = -i(v.xl2.vcol)
let a3 = -i(v.xl3.vcol)
let a4 = -i(v.xl4.vcol)
let half = @iref[dc] / 2
* worst output: the largest deviation from half the reference current, with its sign
compose dev values 100*(a1/half-1) 100*(a2/half-1) 100*(a3/half-1) 100*(a4/half-1)
let k = 0
let copy_dev_pct = dev[0]
while k < 4
  if abs(dev[k]) > abs(copy_dev_pct)
    let copy_dev_pct = dev[k]
  end
  let k = k + 1
end
let i1 = a1 * 1e6
let i2 = a2 * 1e6
let i3 = a3 * 1e6
let i4 = a4 * 1e6
let iref_ua = half * 2e6
let vpg_v = v(vpg)
let vnb_v = v(xdut.vnb)
echo "reference: $&iref_ua uA; VPG $&vpg_v V, VNB $&vnb_v V"
echo "outputs: $&i1 $&i2 $&i3 $&i4 uA"
echo "copy_dev_pct = $&copy_dev_pct"
.endc
.end

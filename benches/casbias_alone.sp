Pudgem cascode bias alone: the saturation margins that VPC and VNC set on stand-ins of the core and the bank
* The block is fed from a stand-in core: an ideal reference of the core's branch current (icore, a corner
* parameter) into a copy of MN1 gives VNG, and a copy of MN1 pulls the same current through a copy of the core's
* PMOS diode (MP2 under its cascode MP2C on VPC) to give VPG, so VPG and VNG sit at the core's levels and move
* with process and temperature as the core's do. MP1 under MP1C copies it, its drain held where MN1 holds it.
* The stand-in bank is the output bank's reference (XMPO, XMPOC into MNRC and MNR) and one output (MO under MOC
* on VNC) into a column-amplifier load. Sizes are the core's and the bank's netlists'.
.include spice/pudgem_casbias.spice
.include benches/colamp_load.sp
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
* enable, as the core's buffer (EN) and inverter (ENB) give it: parked until 1 us, then 5 ns edges
ven en 0 pwl(0 0 1u 0 1.005u {vdd})
venb enb 0 pwl(0 0 0.2u 0 0.201u {vdd} 1u {vdd} 1.005u 0)
xcb vdd 0 en enb vpg vpc vng vnc pudgem_casbias
* stand-in core
iref vdd vng {icore}                                 ; the reference the core's RS and MN2 set
vicore kicore 0 {icore * 1e6}                        ; icore in uA, read by the control block
xmn1 vng vng 0 0 sg13_hv_nmos w=30u l=8u             ; MN1
xmn2 vpg vng 0 0 sg13_hv_nmos w=30u l=8u             ; one MN2 unit, no RS: the same current as MN1
xmp2 p2 vpg vdd vdd sg13_hv_pmos w=48u l=4u          ; MP2
xmp2c vpg vpc p2 vdd sg13_hv_pmos w=40u l=1u         ; MP2C: the core's diode runs through it
xmp1 p1 vpg vdd vdd sg13_hv_pmos w=48u l=4u          ; MP1
xmp1c d1 vpc p1 vdd sg13_hv_pmos w=40u l=1u          ; MP1C
ed1 d1 0 vng 0 1                                     ; MP1C's drain held at VNG, where MN1 holds it in the core
* stand-in bank: reference and one output
xmpo npc vpg vdd vdd sg13_hv_pmos w=24u l=4u         ; XMPO, half the core's current
xmpoc vnb vpc npc vdd sg13_hv_pmos w=20u l=1u        ; XMPOC
xmnrc vnb vnc nr 0 sg13_hv_nmos w=20u l=1u           ; XMNRC: MNR's diode runs through it
xmnr nr vnb 0 0 sg13_hv_nmos w=60u l=12u             ; XMNR
xmo1 no1 vnb 0 0 sg13_hv_nmos w=60u l=12u            ; XMO1
xmoc1 out1 vnc no1 0 sg13_hv_nmos w=20u l=1u         ; XMOC1
xl1 out1 colamp_load
* the bank's decoupling on the rails, as the bank puts it
xcpg vpg vdd cap_cmim w=36.5u l=36.5u
xcnb vnb 0 cap_cmim w=36.5u l=36.5u
xcpc vpc vdd cap_cmim w=16u l=16u
xcnc vnc 0 cap_cmim w=16u l=16u
* figure: the least |Vds| - |Vdsat| over the stand-ins' stacked devices, 19 us after EN rises
.control
save v(vdd) v(vpc) v(vnc) v(vpg) v(vng) v(kicore) i(v.xl1.vcol)
tran 5n 20u 0 50n
let vdd_vpc = v(vdd)[length(v(vdd)) - 1] - v(vpc)[length(v(vpc)) - 1]
let vnc_v = v(vnc)[length(v(vnc)) - 1]
let vpg_v = v(vpg)[length(v(vpg)) - 1]
let vng_v = v(vng)[length(v(vng)) - 1]
let iol = i(v.xl1.vcol)
let iout_ua = -1e6 * iol[length(iol) - 1]
let ihalf_ua = 0.5 * v(kicore)[0]
echo "rails: VDD - VPC $&vdd_vpc V, VNC $&vnc_v V, VPG $&vpg_v V, VNG $&vng_v V; stand-in OUT1 $&iout_ua uA"
let mp2 = abs(@n.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xmp2.nsg13_hv_pmos[vdss])
let mp2c = abs(@n.xmp2c.nsg13_hv_pmos[vds]) - abs(@n.xmp2c.nsg13_hv_pmos[vdss])
let mp1 = abs(@n.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xmp1.nsg13_hv_pmos[vdss])
let mp1c = abs(@n.xmp1c.nsg13_hv_pmos[vds]) - abs(@n.xmp1c.nsg13_hv_pmos[vdss])
let mpo = abs(@n.xmpo.nsg13_hv_pmos[vds]) - abs(@n.xmpo.nsg13_hv_pmos[vdss])
let mpoc = abs(@n.xmpoc.nsg13_hv_pmos[vds]) - abs(@n.xmpoc.nsg13_hv_pmos[vdss])
let mnrc = abs(@n.xmnrc.nsg13_hv_nmos[vds]) - abs(@n.xmnrc.nsg13_hv_nmos[vdss])
let mnr = abs(@n.xmnr.nsg13_hv_nmos[vds]) - abs(@n.xmnr.nsg13_hv_nmos[vdss])
let mo1 = abs(@n.xmo1.nsg13_hv_nmos[vds]) - abs(@n.xmo1.nsg13_hv_nmos[vdss])
let moc1 = abs(@n.xmoc1.nsg13_hv_nmos[vds]) - abs(@n.xmoc1.nsg13_hv_nmos[vdss])
echo "margins on VPC's side (V): MP2 $&mp2, MP2C $&mp2c, MP1 $&mp1, MP1C $&mp1c, XMPO $&mpo, XMPOC $&mpoc"
echo "margins on VNC's side (V): MNRC $&mnrc, MNR $&mnr, MO1 $&mo1, MOC1 $&moc1"
compose m values $&mp2 $&mp2c $&mp1 $&mp1c $&mpo $&mpoc $&mnrc $&mnr $&mo1 $&moc1
let sat_margin_v = vecmin(m)
* a stand-in OUT1 far from half the core's current means the block did not come up: no figure
if abs(iout_ua / ihalf_ua - 1) gt 0.2
  echo "stand-in OUT1 is $&iout_ua uA, not near half the core's current: the block did not settle, no figure"
else
  echo "sat_margin_v = $&sat_margin_v"
end
.endc
.end

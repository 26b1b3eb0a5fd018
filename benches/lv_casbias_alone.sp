Pudgem LV cascode bias alone: the saturation margins that VPC and VNC set on stand-ins of the core and the bank
* The 1.2 V block is fed from a stand-in core: an ideal reference of the core's branch current (icore, a corner
* parameter) into a copy of MN1 gives VNG, and another out of a copy of the core's plain PMOS diode MP2 gives
* VPG, so VPG and VNG sit at the core's levels and move with process and temperature as the core's do, with no
* zero-current state (the block's loop through VNC would hold one without the core's start-up). A copy of one
* MN2 unit (no RS: MN1's current) under a copy of MN2K on VNC has its drain held at VPG's level; MP1 under MP1C
* copies the core's current into MN1C's copy, in triode on VNC over VNG, as in the core. The stand-in bank is the output bank's fixed copy
* (XMPO under XMPOC) into its plain diode MNR, and one output (MO under MOC on VNC) into a column-amplifier load.
* Sizes and fingers are the 1.2 V netlists'; code 7's segments are left out (the fixed part is 26/33 of it).
.include spice/pudgem_lv_casbias.spice
.include benches/colamp_load.sp
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
* enable, as the core's buffer (EN) and inverter (ENB) give it: parked until 1 us, then 5 ns edges
ven en 0 pwl(0 0 1u 0 1.005u {vdd})
venb enb 0 pwl(0 0 0.2u 0 0.201u {vdd} 1u {vdd} 1.005u 0)
xcb vdd 0 en enb vpg vpc vng vnc pudgem_lv_casbias
* stand-in core
iref vdd vng {icore}                                            ; the reference the core's RS and MN2 set
ipg vpg 0 {icore}                                               ; the core's branch current out of MP2
vicore kicore 0 {icore * 1e6}                                   ; icore in uA, read by the control block
xmn1 vng vng 0 0 sg13_lv_nmos w=40u l=4u ng=4                   ; MN1
xmn2 n2 vng 0 0 sg13_lv_nmos w=40u l=4u ng=4                    ; one MN2 unit, no RS: MN1's current
xmn2k d2 vnc n2 0 sg13_lv_nmos w=120u l=1u ng=12                ; MN2K on VNC holds MN2's drain
ed2 d2 0 vpg 0 1                                                ; MN2K's drain held at VPG, as MP2 holds it
xmp2 vpg vpg vdd vdd sg13_lv_pmos w=80u l=2u ng=8               ; MP2, a plain diode
xmp1 p1 vpg vdd vdd sg13_lv_pmos w=80u l=2u ng=8                ; MP1
xmp1c y1 vpc p1 vdd sg13_lv_pmos w=40u l=0.5u ng=4              ; MP1C
xmn1c y1 vnc d1 0 sg13_lv_nmos w=160u l=0.5u ng=16              ; MN1C, in triode over MN1's level
ed1 d1 0 vng 0 1                                                ; MN1C's source held at VNG, as MN1 holds it
* stand-in bank: the fixed copy and one output
xmpo npc vpg vdd vdd sg13_lv_pmos w=31.52u l=2u ng=4            ; XMPO, 26/33 of the copy
xmpoc vnb vpc npc vdd sg13_lv_pmos w=31.52u l=0.5u ng=4         ; XMPOC
xmnr vnb vnb 0 0 sg13_lv_nmos w=80u l=12u ng=8                  ; XMNR, a plain diode
xmo1 no1 vnb 0 0 sg13_lv_nmos w=80u l=12u ng=8                  ; XMO1
xmoc1 out1 vnc no1 0 sg13_lv_nmos w=40u l=0.5u ng=4             ; XMOC1
xl1 out1 colamp_load
* the bank's decoupling on the rails, as the bank puts it
xcpg vpg vdd cap_cmim w=36.5u l=36.5u
xcnb vnb 0 cap_cmim w=36.5u l=36.5u
xcpc vpc vdd cap_cmim w=16u l=16u
xcnc vnc 0 cap_cmim w=16u l=16u
* figure: the least |Vds| - |Vdsat| over the stand-ins' stacked devices (a plain diode is saturated by
* construction, and MN1C runs in triode by design), 19 us after EN rises
.control
save v(vdd) v(vpc) v(vnc) v(vpg) v(vng) v(kicore) i(v.xl1.vcol)
tran 5n 20u 0 50n
let vdd_vpc = v(vdd)[length(v(vdd)) - 1] - v(vpc)[length(v(vpc)) - 1]
let vnc_v = v(vnc)[length(v(vnc)) - 1]
let vpg_v = v(vpg)[length(v(vpg)) - 1]
let vng_v = v(vng)[length(v(vng)) - 1]
let iol = i(v.xl1.vcol)
let iout_ua = -1e6 * iol[length(iol) - 1]
let ihalf_ua = 0.5 * 26 / 33 * v(kicore)[0]
echo "rails: VDD - VPC $&vdd_vpc V, VNC $&vnc_v V, VPG $&vpg_v V, VNG $&vng_v V; stand-in OUT1 $&iout_ua uA"
let mn2 = abs(@n.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xmn2.nsg13_lv_nmos[vdss])
let mn2k = abs(@n.xmn2k.nsg13_lv_nmos[vds]) - abs(@n.xmn2k.nsg13_lv_nmos[vdss])
let mp1 = abs(@n.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xmp1.nsg13_lv_pmos[vdss])
let mp1c = abs(@n.xmp1c.nsg13_lv_pmos[vds]) - abs(@n.xmp1c.nsg13_lv_pmos[vdss])
let mpo = abs(@n.xmpo.nsg13_lv_pmos[vds]) - abs(@n.xmpo.nsg13_lv_pmos[vdss])
let mpoc = abs(@n.xmpoc.nsg13_lv_pmos[vds]) - abs(@n.xmpoc.nsg13_lv_pmos[vdss])
let mo1 = abs(@n.xmo1.nsg13_lv_nmos[vds]) - abs(@n.xmo1.nsg13_lv_nmos[vdss])
let moc1 = abs(@n.xmoc1.nsg13_lv_nmos[vds]) - abs(@n.xmoc1.nsg13_lv_nmos[vdss])
echo "margins on VPC's side (V): MP1 $&mp1, MP1C $&mp1c, XMPO $&mpo, XMPOC $&mpoc"
echo "margins on VNC's side (V): MN2 $&mn2, MN2K $&mn2k, MO1 $&mo1, MOC1 $&moc1"
compose m values $&mn2 $&mn2k $&mp1 $&mp1c $&mpo $&mpoc $&mo1 $&moc1
let sat_margin_v = vecmin(m)
* a stand-in OUT1 far from the fixed part's share of the core's current means the block did not come up
if abs(iout_ua / ihalf_ua - 1) gt 0.2
  echo "stand-in OUT1 is $&iout_ua uA, not near the fixed copy's share: the block did not settle, no figure"
else
  echo "sat_margin_v = $&sat_margin_v"
end
.endc
.end

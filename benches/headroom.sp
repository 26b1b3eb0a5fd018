Pudgem saturation margin of every stacked device (design review R1, R3)
* VDD steps to vdd at 0.2 us (EN tied to VDD); at 20 us, for each device that carries a mirrored or copied
* current in series with another (mirrors, their cascodes, copies, output sinks), the margin
* |Vds| - |Vdsat| from the PSP model's own operating-point outputs (vds, vdss) at the settled point.
* Diode-connected devices (saturated by construction), switches (triode by design) and the start-up's
* sense devices are left out. Figure sat_margin_v: the least margin.
.include spice/pudgem.spice
.include benches/colamp_load.sp
vsup vdd 0 pwl(0 0 0.2u 0 0.201u {vdd})
xdut vdd 0 vdd out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.control
tran 5n 20u 0 50n
let sat_margin_v = 10
foreach dev xcore.xmn2a xcore.xmn2b xcore.xmn2c xcore.xmn2d xcasbias.xmnv xoutbank.xmnr xoutbank.xmnrc xoutbank.xmo1 xoutbank.xmoc1 xoutbank.xmo2 xoutbank.xmoc2 xoutbank.xmo3 xoutbank.xmoc3 xoutbank.xmo4 xoutbank.xmoc4
  let m = abs(@n.xdut.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_nmos[vdss])
  echo "margin $dev $&m V"
  if m < sat_margin_v
    let sat_margin_v = m
  end
end
foreach dev xcore.xmp1 xcore.xmp2 xcore.xmp1c xcore.xmp2c xcasbias.xmpcp xcasbias.xmpcc xoutbank.xmpo xoutbank.xmpoc
  let m = abs(@n.xdut.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_pmos[vdss])
  echo "margin $dev $&m V"
  if m < sat_margin_v
    let sat_margin_v = m
  end
end
echo "sat_margin_v = $&sat_margin_v"
.endc
.end

Pudgem saturation margin of every stacked device (design review R1, R3)
.include benches/dut.inc
vsup src 0 pwl(0 0 0.2u 0 0.201u {vdd})
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
* |vds| - |vdsat| at 20 us of each stacked device that carries a mirrored current; diodes, switches and the
* start-up's sense devices are left out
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

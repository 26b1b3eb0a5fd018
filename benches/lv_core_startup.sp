Pudgem LV core alone: start-up after a 1 ns supply step
* the 1.2 V core, with the cascode bias's schematic for its vpc and vnc; no output bank; sud to vss, as in the
* top cell
.param held=1
vsup src 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd})
rsup src vdd 1 ; source resistance of the supply
ren vdd en 10k ; en follows the supply through 10k, as an integrator ties it high
xdut vdd 0 en enb eni vpg vpc vng vnc 0 pudgem_lv_core
xcb vdd 0 eni enb vpg vpc vng vnc pudgem_lv_casbias
.include spice/pudgem_lv_casbias.spice
* held run, first: 20 uA out of vpg and into vng for the first microsecond (the core settles near 13, 19 and 33 uA
* a branch at slow_cold, tt and fast_hot), so it ends on the intended state
ikp vpg 0 pwl(0 {held*20u} 1u {held*20u} 1.01u 0)
ikn 0 vng pwl(0 {held*20u} 1u {held*20u} 1.01u 0)
* the branch current is read as v(ns) = I(MN2) * RS (ns is labelled in the layout); no figure when either run
* ends near zero current or the step ends more than 1% from the held run
.control
save v(xdut.ns) v(src) i(vsup)
tran 5n 15.2u 0 20n
meas tran vheld avg v(xdut.ns) from=13.2u to=15.2u
set vh = "$&vheld"
alterparam held=0
reset
tran 5n 15.2u 0 20n
meas tran vfin avg v(xdut.ns) from=13.2u to=15.2u
meas tran isup avg i(vsup) from=13.2u to=15.2u
meas tran vtop max v(src)
* reference instant: the 1 ns edge from 0.2 us reaching min(1.08 V, vdd), the variant's lower supply limit
let vref = 1.08
if vtop lt 1.08
  let vref = vtop
end
let tref = 0.2e-6 + 1e-9 * vref / vtop
let outside = abs(v(xdut.ns) - vfin) gt (0.01 * vfin)
let tlast = vecmax(time * outside)
let ts_us = (tlast - tref) * 1e6
let ts_us = ts_us * (ts_us gt 0)
let dheld_pct = (vfin / $vh - 1) * 100
let vns_mv = vfin * 1e3
let idd_ua = -isup * 1e6
echo "settled v(ns): $&vns_mv mV, held run: $vh V, step against held: $&dheld_pct %, supply: $&idd_ua uA"
if $vh lt 0.02
  echo "stuck: the held run's v(ns) ends near zero, no figure"
else
  if vfin lt 0.02
    echo "stuck: v(ns) ends near zero, no figure"
  else
    if abs(dheld_pct) gt 1
      echo "wrong operating point: the step ends away from the held run, no figure"
    else
      echo "t_settle_us = $&ts_us"
    end
  end
end
.endc
.end

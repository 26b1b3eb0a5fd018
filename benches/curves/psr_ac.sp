Pudgem supply rejection from 10 kHz to 100 MHz: AC from the supply source, behind its 1 ohm, to OUT1's sink current
* The curve beside the psr row: the row's transient bench (benches/psr.sp) gives one point, 100 mVpp at
* 1 MHz; here the small-signal transfer from the source to OUT1's current, written as the output ripple for
* a 100 mVpp source ripple in % of OUT1's DC current, the row's unit: ripple_pct = 100 * |di/dv| * 0.1 V / I.
.include benches/dut.inc
* dc {vdd} for the operating point (a PWL's time-zero value would be 0 V); ac 1 is the supply ripple
vsup src 0 dc {vdd} ac 1 pwl(0 0 0.2u 0 0.201u {vdd})
* en tied high through a logic output on the same rail, ripple and all (as in the transient bench)
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
set wr_singlescale
set wr_vecnames
save i(v.xl1.vcol)
tran 5n 20u 0 50n
meas tran itran avg i(v.xl1.vcol) from=18u to=20u
let i_tran_ua = -itran * 1e6
op
let i_op_ua = -i(v.xl1.vcol) * 1e6
let i_tran_ua = tran1.i_tran_ua
echo "OUT1: $&i_tran_ua uA settled in the transient, $&i_op_ua uA at the operating point"
* an operating point off the running state (the parked core) would give a false, tiny ripple: no curve then
let mism = abs(i_op_ua / i_tran_ua - 1)
if mism > 0.01
  echo "psr_ac: no curve: the operating point's OUT1 current differs from the transient's by more than 1%"
else
  ac dec 20 10k 100meg
  let ripple_pct = 100 * mag(i(v.xl1.vcol)) * 0.1 / (op1.i_op_ua * 1e-6)
  wrdata psr_ac.dat ripple_pct
  meas ac ripple_1meg_pct find ripple_pct at=1meg
  meas ac ripple_peak_pct max ripple_pct
  let i_dc_ua = op1.i_op_ua
  echo "i_dc_ua = $&i_dc_ua"
end
.endc
.end

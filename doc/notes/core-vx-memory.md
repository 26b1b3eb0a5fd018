# Core: the start-up kept its "running" state after a collapse (R11)

What failed: with the core running, VPG forced to VDD and VNG to VSS for 0.3 us and then released, the
outputs took 7.73 us to settle at slow_cold (VNG alone 7.19 us); limit 5 us.

Cause: once the core has run, VX sits at about 2 V on MCX's ~1.1 pF, and only MSN's ~0.16 uA bleeds it.
MPD and MPDC stay off for microseconds while VPC drifts up and keeps the cascodes off, so the core
restarts on leakage and the slow decay of VX.

Fix: a dead-core detector in pudgem_core. XMDN, a 1/5 copy of MN1 on VNG, fights XMDP, a ~1 uA pull-up
(0.45u/40u, gate on VSS, nearly flat over corners); when VNG falls below about half MN1's overdrive its
output `dead` rises and XMXR discharges VX, so the pull-downs act again within about 0.1 us. The release
still waits for VNG: while the core charges VNG, `dead` stays high. It costs ~1 uA of supply current
while running and nothing in power-down (VNG parked low, XMDN off).

Runs: a plain ngspice deck of the whole generator (VPG, VNG, VPC forced alone and together for 50 ns,
0.3 us and 1 us from the running state, bench switches of 100 ohm) at tt, slow_cold, fast_hot, tt at
-40 C and 3.0 V, and ff at -40 C and 3.6 V, run outside the repository while the fix was designed: worst
1.16 us (slow_cold, VPG and VNG, 50 ns). The project's row startup_upset repeats the case in signoff.

# casbias: VPC generator holds the cascodes off when only VPG is pulled

What failed: on the casbias bench with a stand-in beta-multiplier core, a start-up kick that drags only VPG
low left the whole generator off: VPC stayed at VDD - 0.1 V, VNG at 28 mV, no output current (tt).

Cause: the loop MP1C -> VNG -> the casbias NMOS copy -> VPC is positive (design review R8). With VNG at zero the
copy sinks nothing, the VPC diode holds VPC a threshold's worth above where MP1C conducts, so MP1C never feeds
MN1. A DC sweep of VPC (ideal-reference core) shows a single zero crossing of the forcing current at each corner
(1.90 V tt, 1.56 V slow_cold, 2.23 V fast_hot), but above VDD - 0.6 V the restoring current is below 1 nA, so
in time the state is stuck.

Fix: the core's start-up also drags VPC (architecture, R5); with that kick the bench starts at all three
corners and the rails settle within 0.6 us of its release. The casbias diode is weak, so the pull needed is
small: 0.12 uA at VPC = VDD - 0.8 V and 0.5 uA at VDD - 1.0 V at tt (0.85 uA at VDD - 1.0 V, fast_hot), at
most 27 uA with VPC pulled to VSS. An alternative, tried on the bench and not adopted because it departs from the planned topology: feed
VNC's diode from an uncascoded VPG copy and sink VPC's diode through a copy of the VNC diode, which removes the
loop (the bench starts from a VPG-only kick at all three corners) for 0.2 uA more.

Figures here come from the cascode-bias block bench (plain ngspice decks with a stand-in core and loads, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.

* pudgem: constant-gm bias generator, four 10 uA cascoded NMOS sinks (IHP SG13G2, sg13_hv MOS only).
* The level above the three leaf cells: wiring only, plus VPROBE_SUD, its one ideal element, a 0 V source
* that returns the start-up pull-down's drain (port SUD of the core) to VSS so that benches can read the
* pull-down current by name, also once the core is extracted (extraction renumbers devices).
* Pins: VDD (3.0-3.6 V analog rail, shared with digital logic), VSS, EN (0/VDD CMOS, high runs),
* OUT1..OUT4 (10 uA sinks into column-amplifier loads held near 1.0 V).
* The leaf cells (spice/pudgem_core.spice, pudgem_casbias.spice, pudgem_outbank.spice) are supplied by the
* simulation set-up (signoff, or the Makefile's plain ngspice run), not included here.
.subckt pudgem VDD VSS EN OUT1 OUT2 OUT3 OUT4
xcore    VDD VSS EN ENB VPG VPC VNG SUD       pudgem_core
xcasbias VDD VSS EN ENB VPG VPC VNG VNC       pudgem_casbias
xoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 pudgem_outbank
VPROBE_SUD SUD VSS 0
.ends pudgem

* pudgem: constant-gm bias generator, four 10 uA cascoded NMOS sinks (IHP SG13G2, sg13_hv MOS only)
* wiring only; the core's start-up return SUD goes to VSS by a wire
.subckt pudgem VDD VSS EN OUT1 OUT2 OUT3 OUT4
xcore    VDD VSS EN ENB ENI VPG VPC VNG VSS  pudgem_core
xcasbias VDD VSS ENI ENB VPG VPC VNG VNC     pudgem_casbias
xoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 pudgem_outbank
.ends pudgem

* pudgem_lv: constant-gm bias generator, 1.2 V variant on sg13_lv MOS (IHP SG13G2), four 10 uA cascoded NMOS sinks
* wiring only; pins and trim as pudgem's. VNC, the NMOS cascode rail, also holds the core pair's drains (R21)
.subckt pudgem_lv VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4
xcore    VDD VSS EN ENB ENI VPG VPC VNG VNC VSS pudgem_lv_core
xcasbias VDD VSS ENI ENB VPG VPC VNG VNC         pudgem_lv_casbias
xoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3 pudgem_lv_outbank
* routes between the blocks: estimates until the top level is drawn, as pudgem's (VPG and VPC over a VDD shield)
CRPG  VPG VDD 28f ; ~150 um core to cascode bias, ~200 um core to bank
CRPC  VPC VDD 28f ; ~150 um cascode bias to core, ~200 um to bank
CRNG  VNG VSS 12f ; ~150 um core to cascode bias
CRNC  VNC VSS 28f ; ~150 um cascode bias to bank, ~200 um to the core's cascodes
CREI  ENI VSS 12f ; ~150 um core's enable buffer to the cascode bias's switches
CREB  ENB VSS 28f ; ~150 um core's inverter to the cascode bias, ~200 um to the bank
.ends pudgem_lv

* pudgem: constant-gm bias generator, four 10 uA cascoded NMOS sinks (IHP SG13G2, sg13_hv MOS only)
* wiring only; the core's start-up return SUD goes to VSS by a wire. TRIM3..TRIM0 (static CMOS levels on VDD,
* TRIM3 the most significant) scale the four outputs together; code 7 (0111) is the untrimmed current
.subckt pudgem VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4
xcore    VDD VSS EN ENB ENI VPG VPC VNG VSS  pudgem_core
xcasbias VDD VSS ENI ENB VPG VPC VNG VNC     pudgem_casbias
xoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3 pudgem_outbank
* routes between the blocks: estimates until the top level is drawn (metal2/3, 0.05 fF/um over field plus
* 0.03 fF/um fringe); the blocks' own wiring comes from their extracted layouts. VPG and VPC run over a VDD
* shield, so their routes load VDD, the rail their cmim decouples them to (a VSS load on VPG costs ripple).
CRPG  VPG VDD 28f ; ~150 um core to cascode bias, ~200 um core to bank
CRPC  VPC VDD 28f ; ~150 um cascode bias to core, ~200 um to bank
CRNG  VNG VSS 12f ; ~150 um core to cascode bias
CRNC  VNC VSS 12f ; ~150 um cascode bias to bank
CREI  ENI VSS 12f ; ~150 um core's enable buffer to the cascode bias's switches
CREB  ENB VSS 28f ; ~150 um core's inverter to the cascode bias, ~200 um to the bank
.ends pudgem

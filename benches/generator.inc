* The generator for signoff's reading of a deck. signoff supplies a configuration's cells to a deck only where it
* reads the deck instantiating them, and it does not read the variant include ([spice] include), which comes
* first in every run. So this file, which every deck includes, names both variants' top cells under dut and
* dut_split; the variant include defines dut and dut_split first, and ngspice keeps a subcircuit's first
* definition ("redefinition of .subckt dut, ignored"). The definitions below are never simulated; the run places
* only the configuration's variant (doc/notes/bench-variant-include.md).
.include spice/pudgem.spice
.include spice/pudgem_lv.spice
.subckt dut VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4
xg VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4 pudgem
xglv VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4 pudgem_lv
.ends dut
.subckt dut_split VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4 SUD
xcore    VDD VSS EN ENB ENI VPG VPC VNG SUD pudgem_core
xcasbias VDD VSS ENI ENB VPG VPC VNG VNC    pudgem_casbias
xoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3 pudgem_outbank
xlvcore    VDD VSS EN ENB ENI VPG VPC VNG VNC SUD pudgem_lv_core
xlvcasbias VDD VSS ENI ENB VPG VPC VNG VNC        pudgem_lv_casbias
xlvoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3 pudgem_lv_outbank
.ends dut_split

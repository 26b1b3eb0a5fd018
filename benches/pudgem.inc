* The 3.3 V variant on the shared benches, chosen by signoff/pudgem.toml ([spice] include): the device under
* test, the logic drivers of its pins and the names that the benches' scripts look for. No deck names a cell
* or a device of its own; each takes them from here (architecture, "The 1.2 V variant").
*@ top=pudgem core=pudgem_core casbias=pudgem_casbias outbank=pudgem_outbank nmos=sg13_hv_nmos pmos=sg13_hv_pmos

* the generator as the decks place it (xdut); its nets are xdut.xg.NET. The top cell pudgem and the leaf cells
* come with the deck (benches/generator.inc, and the cells that signoff supplies); this definition comes first
.subckt dut VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4
xg VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4 pudgem
.ends dut

* the leaf cells wired as in the top cell, with the start-up's return SUD brought out, so that a bench can
* read the pull-down current through a 0 V probe (the product returns SUD to VSS by a wire); nets xdut.NET
.subckt dut_split VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4 SUD
xcore    VDD VSS EN ENB ENI VPG VPC VNG SUD pudgem_core
xcasbias VDD VSS ENI ENB VPG VPC VNG VNC    pudgem_casbias
xoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3 pudgem_outbank
.ends dut_split

* a logic output on its own rail VL, as the sensor's logic drives EN and the trim pins: a small hv gate
.subckt en_driver IN OUT VL
xp OUT IN VL VL sg13_hv_pmos w=2u l=0.45u ; pull-up, ~2.5 kohm on
xn OUT IN 0 0 sg13_hv_nmos w=1u l=0.45u   ; pull-down, ~1.5 kohm on
.ends en_driver

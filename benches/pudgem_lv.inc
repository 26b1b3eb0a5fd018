* The 1.2 V variant on the shared benches, chosen by signoff/pudgem_lv.toml ([spice] include): the device under
* test, the logic drivers of its pins and the names that the benches' scripts look for (architecture, "The 1.2 V
* variant"). Low-voltage devices only.
*@ top=pudgem_lv core=pudgem_lv_core casbias=pudgem_lv_casbias outbank=pudgem_lv_outbank nmos=sg13_lv_nmos pmos=sg13_lv_pmos

* the generator as the decks place it (xdut); its nets are xdut.xg.NET. The top cell pudgem_lv and the leaf cells
* come with the deck (benches/generator.inc, and the cells that signoff supplies); this definition comes first
.subckt dut VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4
xg VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4 pudgem_lv
.ends dut

* the leaf cells wired as in the top cell, with the start-up's return SUD brought out for a 0 V probe
.subckt dut_split VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 OUT1 OUT2 OUT3 OUT4 SUD
xcore    VDD VSS EN ENB ENI VPG VPC VNG VNC SUD pudgem_lv_core
xcasbias VDD VSS ENI ENB VPG VPC VNG VNC        pudgem_lv_casbias
xoutbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3 pudgem_lv_outbank
.ends dut_split

* a logic output on its own rail VL, as the chip's 1.2 V logic drives EN and the trim pins: a small lv gate
.subckt en_driver IN OUT VL
xp OUT IN VL VL sg13_lv_pmos w=1u l=0.13u   ; pull-up
xn OUT IN 0 0 sg13_lv_nmos w=0.5u l=0.13u   ; pull-down
.ends en_driver

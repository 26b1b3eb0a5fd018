* pudgem_casbias: wide-swing cascode bias, vpc and vnc from 1:8 copies of the core (2.5 uA a branch)
.subckt pudgem_casbias VDD VSS EN ENB VPG VPC VNG VNC
* vpc generator
XMNV  nv  VNG VSS VSS sg13_hv_nmos w=3.75u l=8u ; 1:8 copy of mn1 (30u/8u at 20 uA): same l and density
XMNVE VPC EN  nv  VSS sg13_hv_nmos w=2u l=0.5u  ; en switch in the copy branch, ~10 mV of ~1.9 V
XMPV  VPC VPC VDD VDD sg13_hv_pmos w=1.2u l=4u  ; vpc diode, 1/17 of the cascodes' density per amp (R1)
XMPEN VPC EN  VDD VDD sg13_hv_pmos w=1u l=0.5u  ; park: en low puts vpc at vdd, leakage only to fight
* vnc generator
XMPCP nca VPG VDD VDD sg13_hv_pmos w=6u l=4u    ; 1:8 copy of mp1/mp2 (48u/4u at 20 uA)
XMPCC VNC VPC nca VDD sg13_hv_pmos w=5u l=1u    ; 1:8 copy of mp1c/mp2c, holds the copy's vsd at the core's
XMND  VNC VNC VSS VSS sg13_hv_nmos w=1u l=4.5u  ; vnc diode, 1/22 of moc_k's density per amp (R1)
XMNEN VNC ENB VSS VSS sg13_hv_nmos w=1u l=0.5u  ; park: enb high puts vnc at vss
* each diode sits in the middle of its saturation window (doc/notes/netlist-reasons.md)
.ends pudgem_casbias

* Known-answer case for tests/lv_fingers.py (design review R26): the 1.2 V cascode bias as extraction writes it, one
* line a gate finger, every finger as spice/pudgem_lv_casbias.spice gives it; dummies with every terminal on their
* rail. Hand-written; tests/test_lv_fingers.py derives the slips from it.
.subckt pudgem_lv_casbias VDD VSS EN ENB VPG VPC VNG VNC
X0 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=16u
X1 nv VNG VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=16u
X2 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=16u
X3 VPC EN nv VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X4 ndm ndm VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u
X5 ndm VNC VNC VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
X6 VNC VNC ndm VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X7 ndm VNC VNC VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X8 VNC VNC ndm VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u
X9 VNC ENB VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X10 VDD VDD VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
X11 nca VPG VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
X12 VDD VDD VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
X13 VDD VDD VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u
X14 VNC VPC nca VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u
X15 VDD VDD VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u
X16 VPC VPC VDD VDD sg13_lv_pmos ad=0.442p pd=3.28u as=0.442p ps=3.28u w=1.3u l=4u
X17 VPC EN VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
.ends pudgem_lv_casbias

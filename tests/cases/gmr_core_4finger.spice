* Known-answer case for benches/gmr.py (design review R27): the 1.2 V core as extraction writes it, one line a
* gate finger. MN1 (40u/4u in four 10u fingers) is four lines on (VNG, VNG, VSS), one drawn with its source
* strip first; the four MN2 units are sixteen finger lines from n2 to ns; RS is four rppd strips from ns to VSS
* with a dummy strip each side (both ends on VSS); a dummy NMOS finger has every terminal on VSS. Hand-written.
.subckt pudgem_lv_core VDD VSS EN ENB ENI VPG VPC VNG VNC SUD
X0 VNG VNG VSS VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=3.4p pd=10.42u ps=20.68u
X1 VSS VNG VNG VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=2.1p pd=10.42u ps=10.42u
X2 VNG VNG VSS VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=2.1p pd=10.42u ps=10.42u
X3 VSS VNG VNG VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=3.4p pd=10.42u ps=20.68u
X4 VSS VSS VSS VSS sg13_lv_nmos w=10u l=4u ad=3.4p as=3.4p pd=20.68u ps=20.68u
X5 n2 VNG ns VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=3.4p pd=10.42u ps=20.68u
X6 ns VNG n2 VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=2.1p pd=10.42u ps=10.42u
X7 n2 VNG ns VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=2.1p pd=10.42u ps=10.42u
X8 ns VNG n2 VSS sg13_lv_nmos w=10u l=4u ad=2.1p as=3.4p pd=10.42u ps=20.68u
X9 VPG VNC n2 VSS sg13_lv_nmos w=10u l=1u ad=2.1p as=2.1p pd=10.42u ps=10.42u
X10 dead VNG VSS VSS sg13_lv_nmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u
X11 VSS VSS VSS rppd w=2u l=6.4u
X12 ns r1 VSS rppd w=2u l=6.4u
X13 r2 r1 VSS rppd w=2u l=6.4u
X14 r2 r3 VSS rppd w=2u l=6.4u
X15 VSS r3 VSS rppd w=2u l=6.4u
X16 VSS VSS VSS rppd w=2u l=6.4u
X17 p1 VPG VDD VDD sg13_lv_pmos w=10u l=2u ad=2.1p as=3.4p pd=10.42u ps=20.68u
.ends pudgem_lv_core

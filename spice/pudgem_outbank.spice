* pudgem_outbank: 1:2 pmos copy of the core into an nmos reference, four cascoded 10 uA sinks, rail decoupling
.subckt pudgem_outbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4
* pmos copy, 10 uA
XMPO   NPC  VPG VDD VDD sg13_hv_pmos w=24u l=4u    ; half the core's 48u/4u unit: w ratio = current ratio
XMPOC  VNB  VPC NPC VDD sg13_hv_pmos w=20u l=1u    ; half the 40u/1u cascode: same density, same vpc headroom
* nmos reference, diode through its cascode
XMNRC  VNB  VNC NR  VSS sg13_hv_nmos w=20u l=1u    ; = moc_k: puts mnr at the outputs' vds
XMNR   NR   VNB VSS VSS sg13_hv_nmos w=60u l=12u   ; w/l 5, vov ~0.21 V at tt; = mo_k, so the copy is 1:1
* sinks, each its own instance (m= copies would share one mismatch draw)
XMO1   NO1  VNB VSS VSS sg13_hv_nmos w=60u l=12u   ; 720 um2: output sigma under 0.5% at slow_cold (least vov)
XMOC1  OUT1 VNC NO1 VSS sg13_hv_nmos w=20u l=1u    ; w/l 20: low vgs leaves mo1 >= 50 mV of vds margin
XMO2   NO2  VNB VSS VSS sg13_hv_nmos w=60u l=12u   ; = mo1
XMOC2  OUT2 VNC NO2 VSS sg13_hv_nmos w=20u l=1u    ; = moc1
XMO3   NO3  VNB VSS VSS sg13_hv_nmos w=60u l=12u   ; = mo1
XMOC3  OUT3 VNC NO3 VSS sg13_hv_nmos w=20u l=1u    ; = moc1
XMO4   NO4  VNB VSS VSS sg13_hv_nmos w=60u l=12u   ; = mo1
XMOC4  OUT4 VNC NO4 VSS sg13_hv_nmos w=20u l=1u    ; = moc1
* park
XMEN   VNB  ENB VSS VSS sg13_hv_nmos w=2u l=0.5u   ; ~1 kohm: holds vnb at 7-10 mV against the live copy
* decoupling, each gate rail to its own supply (cmim 1.5 fF/um2), sized by duty (R5)
XCPG   VPG  VDD cap_cmim w=36.5u l=36.5u           ; 2.0 pF: vpg rides vdd at 1 MHz, the copy's vsg stays put
XCNB   VNB  VSS cap_cmim w=36.5u l=36.5u           ; 2.0 pF: holds vnb to vss against ripple through the copy
XCPC   VPC  VDD cap_cmim w=16u l=16u               ; 0.39 pF: <= 0.5 pF for the start-up slew budget
XCNC   VNC  VSS cap_cmim w=16u l=16u               ; 0.39 pF: <= 0.5 pF for the start-up slew budget
* VNB carries ~12 pF (the 2 pF cmim and five 60u/12u gates of ~2 pF each), all charged by the 10 uA copy:
* the bank's share of the start-up time.
* wiring: the block's own comes from its extracted layout (layout/pudgem_outbank.py); the runs
* between blocks belong to the level above
.ends pudgem_outbank

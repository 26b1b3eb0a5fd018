* pudgem_outbank: output mirror bank of the Pudgem constant-gm bias generator (IHP SG13G2, sg13_hv).
* A PMOS copy of the core current at 1:2 (10 uA) feeds the NMOS reference MNR, diode-connected through
* its cascode MNRC (VNB is MNRC's drain, so MNR sits at the same Vds as every MO_k). Four cascoded 10 uA
* sinks MO_k/MOC_k, each its own instance (m= copies would share one mismatch draw). cap_cmim ties each
* gate rail to its own supply. ENB high parks VNB at VSS: the outputs then carry leakage only.
* Ports: VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 (architecture.md, section pudgem_outbank).
* Load on the rails for the start-up budget: VNB ~9.1 pF to VSS (2.0 pF cmim + five 50u/10u gates at ~1.42 pF),
* charged by the 10 uA copy; VPG 2.0 pF + 24u/4u gate; VPC and VNC 0.39 pF each + cascode gates.

.subckt pudgem_outbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4

* --- PMOS copy of the core current, 1:2 of the 48u/4u mirror unit -> 10 uA
XMPO   NPC  VPG VDD VDD sg13_hv_pmos w=24u l=4u    ; half the core unit's W at the same L: W ratio = current ratio
XMPOC  VNB  VPC NPC VDD sg13_hv_pmos w=20u l=1u    ; half the 40u/1u cascode unit: same density, same VPC headroom as the core

* --- NMOS reference, diode through its cascode (gate rail VNB)
XMNRC  VNB  VNC NR  VSS sg13_hv_nmos w=20u l=1u    ; W/L 20, same as MOC_k: puts MNR at the outputs' Vds, stays saturated on VNB
XMNR   NR   VNB VSS VSS sg13_hv_nmos w=50u l=10u   ; W/L 5 (Vov ~0.21 V tt); same size as MO_k so the copy is 1:1

* --- four cascoded sinks, each its own instance
XMO1   NO1  VNB VSS VSS sg13_hv_nmos w=50u l=10u   ; = MNR; 500 um2, not the provisional 20u/4u (0.84%): output sigma ~0.34%, less flicker
XMOC1  OUT1 VNC NO1 VSS sg13_hv_nmos w=20u l=1u    ; = MNRC: W/L 20 keeps Vgs low so MO1 keeps >= 50 mV Vds margin
XMO2   NO2  VNB VSS VSS sg13_hv_nmos w=50u l=10u   ; = MNR
XMOC2  OUT2 VNC NO2 VSS sg13_hv_nmos w=20u l=1u    ; = MNRC
XMO3   NO3  VNB VSS VSS sg13_hv_nmos w=50u l=10u   ; = MNR
XMOC3  OUT3 VNC NO3 VSS sg13_hv_nmos w=20u l=1u    ; = MNRC
XMO4   NO4  VNB VSS VSS sg13_hv_nmos w=50u l=10u   ; = MNR
XMOC4  OUT4 VNC NO4 VSS sg13_hv_nmos w=20u l=1u    ; = MNRC

* --- power-down: ENB high parks VNB at VSS
XMEN   VNB  ENB VSS VSS sg13_hv_nmos w=2u l=0.5u   ; ~1 kohm on: holds VNB at 7-10 mV even against the live 10 uA copy; small gate load on ENB

* --- decoupling, each gate rail to its own supply (1.5 fF/um2), sized by duty (architecture R5)
XCPG   VPG  VDD cap_cmim w=36.5u l=36.5u           ; 2.0 pF: VPG rides VDD at 1 MHz so the copy's Vsg stays constant
XCNB   VNB  VSS cap_cmim w=36.5u l=36.5u           ; 2.0 pF: holds VNB quiet to VSS against ripple coupled through the copy
XCPC   VPC  VDD cap_cmim w=16u l=16u               ; 0.39 pF (0.42 pF at cap_wcs): <= 0.5 pF for the start-up slew budget
XCNC   VNC  VSS cap_cmim w=16u l=16u               ; 0.39 pF (0.42 pF at cap_wcs): <= 0.5 pF for the start-up slew budget

.ends pudgem_outbank

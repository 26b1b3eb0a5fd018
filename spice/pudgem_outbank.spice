* pudgem_outbank: 1:2 pmos copy of the core into an nmos reference, four cascoded 10 uA sinks, rail decoupling,
* and the trim: TRIM3..TRIM0 steer four binary segments of the copy (reasons: doc/notes/netlist-reasons.md)
.subckt pudgem_outbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3
* pmos copy: a fixed 26/33 and segments of 1, 2, 4, 8 x 1/33, all always on (R15); code 7 is the 1:2 copy
XMPO   NPC  VPG VDD VDD sg13_hv_pmos w=18.91u l=4u ng=2 ; 26/33 of the 24u/4u copy, 9.45u fingers near the core's 12u
XMPOC  VNB  VPC NPC VDD sg13_hv_pmos w=15.76u l=1u ng=2 ; 26/33 of the 20u/1u cascode: same density, same vsd as mp2
* segments, all of one unit finger of 4/33; 2.80u, not 2.909u, for its narrow-width excess
XMS3A  NS3  VPG VDD VDD sg13_hv_pmos w=2.80u l=4u      ; segment 3, 8/33: unit
XMS3B  NS3  VPG VDD VDD sg13_hv_pmos w=2.80u l=4u      ; segment 3: unit, its own mismatch draw
XMS2   NS2  VPG VDD VDD sg13_hv_pmos w=2.80u l=4u      ; segment 2, 4/33: one unit
XMS1A  NS1  VPG NS1M VDD sg13_hv_pmos w=2.80u l=4u     ; segment 1, 2/33: two units in series (8u long)
XMS1B  NS1M VPG VDD VDD sg13_hv_pmos w=2.80u l=4u      ; segment 1: the unit at VDD
XMS0A  NS0  VPG NS0C VDD sg13_hv_pmos w=2.80u l=4u     ; segment 0, 1/33: four units in series (16u long)
XMS0B  NS0C VPG NS0B VDD sg13_hv_pmos w=2.80u l=4u     ; segment 0: unit
XMS0C  NS0B VPG NS0A VDD sg13_hv_pmos w=2.80u l=4u     ; segment 0: unit
XMS0D  NS0A VPG VDD VDD sg13_hv_pmos w=2.80u l=4u      ; segment 0: the unit at VDD
* each segment under its own cascode on VPC, at the fixed part's density (20u/1u per 10 uA)
XMSC3  DS3  VPC NS3 VDD sg13_hv_pmos w=4.85u l=1u      ; 8/33 of the 20u/1u cascode
XMSC2  DS2  VPC NS2 VDD sg13_hv_pmos w=2.42u l=1u      ; 4/33
XMSC1  DS1  VPC NS1 VDD sg13_hv_pmos w=1.21u l=1u      ; 2/33
XMSC0  DS0  VPC NS0 VDD sg13_hv_pmos w=0.61u l=1u      ; 1/33
* steering: bit k high sends segment k into MNR (VNB), low dumps it to VSS; a PMOS pair on DSk can only split
* the segment, never join VNB to VSS (doc/notes/outbank-trim-steering.md)
XMT3   VNB  T3B DS3 VDD sg13_hv_pmos w=2u l=0.5u       ; steer: on when TRIM3 is high (T3B low)
XMD3   VSS  T3  DS3 VDD sg13_hv_pmos w=2u l=0.5u       ; dump: on when TRIM3 is low (T3 low)
XMT2   VNB  T2B DS2 VDD sg13_hv_pmos w=2u l=0.5u       ; steer
XMD2   VSS  T2  DS2 VDD sg13_hv_pmos w=2u l=0.5u       ; dump
XMT1   VNB  T1B DS1 VDD sg13_hv_pmos w=2u l=0.5u       ; steer
XMD1   VSS  T1  DS1 VDD sg13_hv_pmos w=2u l=0.5u       ; dump
XMT0   VNB  T0B DS0 VDD sg13_hv_pmos w=2u l=0.5u       ; steer
XMD0   VSS  T0  DS0 VDD sg13_hv_pmos w=2u l=0.5u       ; dump
* each pin through two inverters, so a segment's two switches act at one threshold
XIA3P  T3B  TRIM3 VDD VDD sg13_hv_pmos w=2u l=0.5u     ; input inverter, as EN's
XIA3N  T3B  TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.5u     ; input inverter
XIB3P  T3   T3B VDD VDD sg13_hv_pmos w=2u l=0.5u       ; second inverter: the bit
XIB3N  T3   T3B VSS VSS sg13_hv_nmos w=1u l=0.5u       ; second inverter
XIA2P  T2B  TRIM2 VDD VDD sg13_hv_pmos w=2u l=0.5u     ; as bit 3
XIA2N  T2B  TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIB2P  T2   T2B VDD VDD sg13_hv_pmos w=2u l=0.5u
XIB2N  T2   T2B VSS VSS sg13_hv_nmos w=1u l=0.5u
XIA1P  T1B  TRIM1 VDD VDD sg13_hv_pmos w=2u l=0.5u     ; as bit 3
XIA1N  T1B  TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIB1P  T1   T1B VDD VDD sg13_hv_pmos w=2u l=0.5u
XIB1N  T1   T1B VSS VSS sg13_hv_nmos w=1u l=0.5u
XIA0P  T0B  TRIM0 VDD VDD sg13_hv_pmos w=2u l=0.5u     ; as bit 3
XIA0N  T0B  TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIB0P  T0   T0B VDD VDD sg13_hv_pmos w=2u l=0.5u
XIB0N  T0   T0B VSS VSS sg13_hv_nmos w=1u l=0.5u
* nmos reference, diode through its cascode
XMNRC  VNB  VNC NR  VSS sg13_hv_nmos w=17u l=1u    ; 0.85 x moc_k: keeps 50 mV at code 0, fast_hot (R17)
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
.ends pudgem_outbank

* pudgem_lv_outbank: 1:2 pmos copy of the 1.2 V core into a plain nmos diode, four cascoded 10 uA sinks, rail
* decoupling, and the trim: TRIM3..TRIM0 steer four binary segments of the copy (sg13_lv, fingers <= 10 um)
.subckt pudgem_lv_outbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3
* pmos copy: a fixed 26/33 and segments of 1, 2, 4, 8 x 1/33, all always on (R15); code 7 is the 1:2 copy
XMPO   NPC  VPG VDD VDD sg13_lv_pmos w=31.52u l=2u ng=4    ; 26/33 of the 40u/2u copy, 7.88u fingers
XMPOC  VNB  VPC NPC VDD sg13_lv_pmos w=31.52u l=0.5u ng=4  ; 26/33 of 40u/0.5u: half MP1C's density, vsd ~ MP2's
* segments, all of one unit finger of 4/33: 4.78u, not 4.848u, for its narrow-width excess
XMS3A  NS3  VPG VDD VDD sg13_lv_pmos w=4.78u l=2u     ; segment 3, 8/33: unit
XMS3B  NS3  VPG VDD VDD sg13_lv_pmos w=4.78u l=2u     ; segment 3: unit, its own mismatch draw
XMS2   NS2  VPG VDD VDD sg13_lv_pmos w=4.78u l=2u     ; segment 2, 4/33: one unit
XMS1A  NS1  VPG NS1M VDD sg13_lv_pmos w=4.78u l=2u    ; segment 1, 2/33: two units in series (4u long)
XMS1B  NS1M VPG VDD VDD sg13_lv_pmos w=4.78u l=2u     ; segment 1: the unit at VDD
XMS0A  NS0  VPG NS0C VDD sg13_lv_pmos w=4.78u l=2u    ; segment 0, 1/33: four units in series (8u long)
XMS0B  NS0C VPG NS0B VDD sg13_lv_pmos w=4.78u l=2u    ; segment 0: unit
XMS0C  NS0B VPG NS0A VDD sg13_lv_pmos w=4.78u l=2u    ; segment 0: unit
XMS0D  NS0A VPG VDD VDD sg13_lv_pmos w=4.78u l=2u     ; segment 0: the unit at VDD
* each segment under its own cascode on VPC, at XMPOC's density (doc/notes/lv-outbank-trim-steering-stack.md)
XMSC3A DS3  VPC NS3  VDD sg13_lv_pmos w=4.85u l=0.5u   ; segment 3: unit cascode, 4/33 of XMPOC's density
XMSC3B DS3  VPC NS3  VDD sg13_lv_pmos w=4.85u l=0.5u   ; segment 3: unit cascode
XMSC2  DS2  VPC NS2  VDD sg13_lv_pmos w=4.85u l=0.5u   ; segment 2: unit cascode
XMSC1  DS1  VPC NS1  VDD sg13_lv_pmos w=2.42u l=0.5u   ; segment 1: half a unit, the same density
XMSC0A DS0  VPC NC0M VDD sg13_lv_pmos w=2.42u l=0.5u   ; segment 0: two half units in series
XMSC0B NC0M VPC NS0  VDD sg13_lv_pmos w=2.42u l=0.5u   ; segment 0: the one at the copy
* steering: bit k high sends segment k into MNR (VNB), low dumps it to VSS; a PMOS pair on DSk can only split
* the segment, never join VNB to VSS (doc/notes/outbank-trim-steering.md); wide, so DSk stays low
XMT3A  VNB  T3B DS3 VDD sg13_lv_pmos w=6u l=0.5u       ; steer: on when TRIM3 is high (T3B low); 6u per 4/33
XMT3B  VNB  T3B DS3 VDD sg13_lv_pmos w=6u l=0.5u       ; steer, second unit
XMD3A  VSS  T3  DS3 VDD sg13_lv_pmos w=6u l=0.5u       ; dump: on when TRIM3 is low (T3 low)
XMD3B  VSS  T3  DS3 VDD sg13_lv_pmos w=6u l=0.5u       ; dump, second unit
XMT2   VNB  T2B DS2 VDD sg13_lv_pmos w=6u l=0.5u       ; steer
XMD2   VSS  T2  DS2 VDD sg13_lv_pmos w=6u l=0.5u       ; dump
XMT1   VNB  T1B DS1 VDD sg13_lv_pmos w=3u l=0.5u       ; steer, half a unit's width for half its current
XMD1   VSS  T1  DS1 VDD sg13_lv_pmos w=3u l=0.5u       ; dump
XMT0   VNB  T0B DS0 VDD sg13_lv_pmos w=1.5u l=0.5u     ; steer, a quarter
XMD0   VSS  T0  DS0 VDD sg13_lv_pmos w=1.5u l=0.5u     ; dump
* each pin through two inverters, so a segment's two switches act at one threshold
XIA3P  T3B  TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u    ; input inverter
XIA3N  T3B  TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; input inverter
XIB3P  T3   T3B VDD VDD sg13_lv_pmos w=1u l=0.13u      ; second inverter: the bit
XIB3N  T3   T3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; second inverter
XIA2P  T2B  TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u    ; as bit 3
XIA2N  T2B  TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB2P  T2   T2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB2N  T2   T2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIA1P  T1B  TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u    ; as bit 3
XIA1N  T1B  TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB1P  T1   T1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB1N  T1   T1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIA0P  T0B  TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u    ; as bit 3
XIA0N  T0B  TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB0P  T0   T0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB0N  T0   T0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* nmos reference: a plain diode (R22), no cascode (doc/notes/lv-outbank-mnr-plain.md)
XMNR   VNB  VNB VSS VSS sg13_lv_nmos w=80u l=12u ng=8   ; w/l 6.7, vgs 0.20-0.29 V; = mo_k, so the copy is 1:1
* sinks, each its own instance (m= copies would share one mismatch draw); vds set by VNC - vgs(MOC) ~ MNR's vds
XMO1   NO1  VNB VSS VSS sg13_lv_nmos w=80u l=12u ng=8   ; 960 um2; 12u (doc/notes/lv-outbank-sink-length.md)
XMOC1  OUT1 VNC NO1 VSS sg13_lv_nmos w=40u l=0.5u ng=4 ; w/l 80: low vgs keeps the 0.4 V compliance
XMO2   NO2  VNB VSS VSS sg13_lv_nmos w=80u l=12u ng=8   ; = mo1
XMOC2  OUT2 VNC NO2 VSS sg13_lv_nmos w=40u l=0.5u ng=4 ; = moc1
XMO3   NO3  VNB VSS VSS sg13_lv_nmos w=80u l=12u ng=8   ; = mo1
XMOC3  OUT3 VNC NO3 VSS sg13_lv_nmos w=40u l=0.5u ng=4 ; = moc1
XMO4   NO4  VNB VSS VSS sg13_lv_nmos w=80u l=12u ng=8   ; = mo1
XMOC4  OUT4 VNC NO4 VSS sg13_lv_nmos w=40u l=0.5u ng=4 ; = moc1
* park
XMEN   VNB  ENB VSS VSS sg13_lv_nmos w=1u l=0.5u   ; holds vnb at 11-35 mV; ~21 nA off at fast_hot (0.13 %)
* decoupling, each gate rail to its own supply (cmim 1.5 fF/um2), sized by duty (R5)
XCPG   VPG  VDD cap_cmim w=36.5u l=36.5u           ; 2.0 pF: vpg rides vdd at 1 MHz, the copy's vsg stays put
XCNB   VNB  VSS cap_cmim w=36.5u l=36.5u           ; 2.0 pF: holds vnb to vss against ripple through the copy
XCPC   VPC  VDD cap_cmim w=16u l=16u               ; 0.39 pF: <= 0.5 pF for the start-up slew budget
XCNC   VNC  VSS cap_cmim w=16u l=16u               ; 0.39 pF: <= 0.5 pF for the start-up slew budget
.ends pudgem_lv_outbank

* pudgem_outbank: 1:2 pmos copy of the core into an nmos reference, four cascoded 10 uA sinks, rail decoupling,
* and the trim: TRIM3..TRIM0 (TRIM3 the most significant) steer four binary segments of the copy
.subckt pudgem_outbank VDD VSS ENB VPG VPC VNC OUT1 OUT2 OUT3 OUT4 TRIM0 TRIM1 TRIM2 TRIM3
* pmos copy: a fixed part of 26/33 of the 10 uA copy and segments of 1, 2, 4 and 8 x 1/33 (the step s is
* 1/33 = 3.03 % of the code-7 current). Code 7 (0111) steers 26 + 7 = 33/33 into MNR: the untrimmed 1:2
* copy. Codes 0..15 span 26/33..41/33, -21.2 % .. +24.2 %. Every part is always on (R15): the copy draws
* 41/33 x 10 uA = 12.4 uA from VDD at any code, and no switch touches VPG or VPC.
XMPO   NPC  VPG VDD VDD sg13_hv_pmos w=18.91u l=4u ng=2 ; 26/33 of the 24u/4u copy, 9.45u fingers near the core's 12u
XMPOC  VNB  VPC NPC VDD sg13_hv_pmos w=15.76u l=1u ng=2 ; 26/33 of the 20u/1u cascode: same density, same vsd as mp2
* segments: one unit finger carries 4/33 of the copy (segment 2); segment 3 is two units in parallel, segment 1
* two in series, segment 0 four in series, so every segment is made of the same finger. By width alone the unit
* would be 2.909u (4/33 of 24u), but a finger that narrow carries ~3.5 % more than its share against the
* fixed part's 9.45u fingers (narrow-width effect), which put code 7 0.75 % high; 2.80u brings code 7 back to
* the untrimmed 1:2 copy (the bank alone: -0.04 / +0.13 / -0.22 % at tt / slow_cold / fast_hot).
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
* steering: bit k high sends segment k into MNR (VNB), low dumps it to VSS. Each pair is a PMOS differential
* pair whose common source is the segment's cascode drain DSk: current can only leave DSk, so a pin between the
* levels splits the segment between VNB and VSS and never opens a path from VNB to VSS (an NMOS pass pair
* did: both half on, it drained VNB through DSk; doc/notes/outbank-trim-steering.md). DSk sits ~1.3 V either way.
XMT3   VNB  T3B DS3 VDD sg13_hv_pmos w=2u l=0.5u       ; steer: on when TRIM3 is high (T3B low)
XMD3   VSS  T3  DS3 VDD sg13_hv_pmos w=2u l=0.5u       ; dump: on when TRIM3 is low (T3 low)
XMT2   VNB  T2B DS2 VDD sg13_hv_pmos w=2u l=0.5u       ; steer
XMD2   VSS  T2  DS2 VDD sg13_hv_pmos w=2u l=0.5u       ; dump
XMT1   VNB  T1B DS1 VDD sg13_hv_pmos w=2u l=0.5u       ; steer
XMD1   VSS  T1  DS1 VDD sg13_hv_pmos w=2u l=0.5u       ; dump
XMT0   VNB  T0B DS0 VDD sg13_hv_pmos w=2u l=0.5u       ; steer
XMD0   VSS  T0  DS0 VDD sg13_hv_pmos w=2u l=0.5u       ; dump
* each pin through two inverters: TK B from the pin's one threshold, TK from TK B, so a segment's two switches
* never see different thresholds; a pin between the levels only splits that segment's current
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
XMNRC  VNB  VNC NR  VSS sg13_hv_nmos w=17u l=1u    ; 0.85 x moc_k: mnr ~8 mV under the outputs' vds, so mnrc keeps 50 mV at code 0, fast_hot (R17)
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
* VNB carries ~12 pF (the 2 pF cmim and five 60u/12u gates of ~2 pF each), all charged by the copy:
* the bank's share of the start-up time.
* wiring: the block's own comes from its extracted layout (layout/pudgem_outbank.py); the runs
* between blocks belong to the level above
.ends pudgem_outbank

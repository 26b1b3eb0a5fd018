* pudgem_core: constant-gm beta-multiplier core of Pudgem with its disconnecting start-up,
* enable inverter and parking switches. IHP SG13G2, sg13_hv MOS, rppd.
* Ports: VDD VSS EN ENB VPG VPC VNG SUD
*   VPG  PMOS mirror gate rail (MN2's drain, diode through MP2C), ~VDD-1.0 V at tt
*   VNG  NMOS diode rail (MN1), ~0.92 V at tt
*   VPC  PMOS cascode gate rail, made by pudgem_casbias; the start-up also drags it low
*   SUD  drain of the start-up pull-downs (through an EN switch); the level above returns it to
*        VSS through a 0 V probe, so all start-up current taken from VPG and VPC leaves by SUD
* Internal nets kept by name for probing: ns (MN2 common source), p1/p2 (mirror/cascode joins),
* vx (start-up sense node), pd (pull-down drains), sx (MSP/MSPC join).
.subckt pudgem_core VDD VSS EN ENB VPG VPC VNG SUD

*---- beta multiplier -------------------------------------------------------------------------
* MN1: unit NMOS diode, long (L=8u) for low DIBL/CLM; 20 uA -> Vgs ~0.92 V, Vov >= 0.3 V ss/-40
XMN1  VNG  VNG VSS VSS sg13_hv_nmos w=30u l=8u
* MN2: four separate units (own mismatch draws, common-centroid in layout), K=4, drain on VPG
XMN2A VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u
XMN2B VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u
XMN2C VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u
XMN2D VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u
* RS: four equal rppd strips in series, 2u wide, ~1.8 kohm each; 7.2 kohm total sets 20 uA at tt
* (the hand estimate of ~9 kohm gave 14 uA on the kit's models; the current is what is frozen)
XRS1  ns   r1  VSS rppd w=2u l=13.6u
XRS2  r1   r2  VSS rppd w=2u l=13.6u
XRS3  r2   r3  VSS rppd w=2u l=13.6u
XRS4  r3   VSS VSS rppd w=2u l=13.6u
* PMOS mirror: W/L=12 for Vsg ~1.0 V at 20 uA; L=4u for output resistance and matching
XMP1  p1   VPG VDD VDD sg13_hv_pmos w=48u l=4u
XMP2  p2   VPG VDD VDD sg13_hv_pmos w=48u l=4u
* PMOS cascodes on VPC: W/L=40 keeps Vsg ~0.8 V so MP1/MP2 hold Vds - Vdsat >= 50 mV
XMP1C VNG  VPC p1  VDD sg13_hv_pmos w=40u l=1u
XMP2C VPG  VPC p2  VDD sg13_hv_pmos w=40u l=1u

*---- start-up ----------------------------------------------------------------------------------
* MSP: 1:10 copy of the core current (2 uA); its cascode MSPC (VPC, 1:10 of MP2C) lets VX rise
* only once the cascodes can conduct, so a high VPC can't shut the pull-downs off early
XMSP  sx   VPG VDD VDD sg13_hv_pmos w=4.8u l=4u
XMSPC vx   VPC sx  VDD sg13_hv_pmos w=4u   l=1u
* MSN: small, long diode; ~2 uA lifts VX to 2.2-3.1 V, so MPD's VSG stays >= 0.3 V below its
* threshold where VX is lowest and VPG highest (ff, -40 C, 3.6 V: 0.44 V vs 1.04 V)
XMSN  vx   vx  VSS VSS sg13_hv_nmos w=0.45u l=35u
* weak sink on VX: a ~1:20 mirror of the pull-down current (XMKD diode in the pull-down's
* return to SUD). While the core is off the pull-downs conduct and the sink drags VX to VSS
* (positive feedback, R6); once MSP's copy lifts VX they turn off and the sink takes nothing.
* No gate area on EN or VDD touches VX, so supply and enable edges can't pump VX up.
XMKS  vx   kd  VSS VSS sg13_hv_nmos w=0.45u l=5u
* MCX: hold capacitor on VX (NMOS gate, inverted above Vth, ~1.1 pF). MSP's copy is 1/10 of the
* PMOS current that charges VNG's ~5 pF; VX must not reach MPD's threshold (~0.9 V) before VNG
* reaches ~0.95 V: C_VX > 5 pF*0.95/(10*0.9) ~ 0.55 pF, x2 margin. Ties VX to VSS on supply steps.
XMCX  VSS  vx  VSS VSS sg13_hv_nmos w=16u l=16u
* MPD: pull-down of VPG, on while VX is low; W/L=1 gives ~10 uA at the end of its reach (VPG at its
* running level, ss/-40/3.0 V), of the order of the core current; peak ~90 uA with VPG at VDD,
* ff/125/3.6 V; body on VDD (reverse-biased) adds to its shut-off margin
XMPD  pd   vx  VPG VDD sg13_hv_pmos w=2u l=2u
* MPDC: drags VPC low from the zero-current state so the cascodes can't hold the core off (R5);
* its current also leaves through SUD. W/L=0.5: VPC's stand-in diode needs only a few uA
XMPDC pd   vx  VPC VDD sg13_hv_pmos w=1u l=2u
* MSW: EN switch opening the pull-downs' drain path in power-down (VPG/VPC at VDD, VX at VSS)
XMSW  pd   EN  kd  VSS sg13_hv_nmos w=2u l=0.5u
* XMKD: diode carrying all pull-down current out through SUD; reference of the VX sink (W/L=4)
XMKD  kd   kd  SUD VSS sg13_hv_nmos w=4u l=1u

*---- enable ------------------------------------------------------------------------------------
* inverter EN -> ENB for every block's park switches; modest drive, L near minimum
XMIP  ENB  EN  VDD VDD sg13_hv_pmos w=2u l=0.5u
XMIN  ENB  EN  VSS VSS sg13_hv_nmos w=1u l=0.5u
* park switches: EN low puts VPG and VPC at VDD (PMOS, gate EN), VNG and VX at VSS (NMOS, gate ENB)
XMKPG VPG  EN  VDD VDD sg13_hv_pmos w=2u l=0.5u
XMKPC VPC  EN  VDD VDD sg13_hv_pmos w=2u l=0.5u
XMKNG VNG  ENB VSS VSS sg13_hv_nmos w=2u l=0.5u
XMKVX vx   ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends pudgem_core

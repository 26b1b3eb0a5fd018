* pudgem_core: beta-multiplier core, disconnecting start-up, enable buffer and park switches
.subckt pudgem_core VDD VSS EN ENB ENI VPG VPC VNG SUD

* beta multiplier, 20 uA a branch
XMN1  VNG  VNG VSS VSS sg13_hv_nmos w=30u l=8u   ; unit diode; long for low DIBL on VPG (R2)
XMN2A VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u   ; K = 4 as four units, each its own mismatch draw
XMN2B VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u   ; K unit
XMN2C VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u   ; K unit
XMN2D VPG  VNG ns  VSS sg13_hv_nmos w=30u l=8u   ; K unit
XRS1  ns   r1  VSS rppd w=2u l=13.6u             ; RS = 4 x 1.8 kohm sets 20 uA at tt
XRS2  r1   r2  VSS rppd w=2u l=13.6u             ; RS strip
XRS3  r2   r3  VSS rppd w=2u l=13.6u             ; RS strip
XRS4  r3   VSS VSS rppd w=2u l=13.6u             ; RS strip
XMP1  p1   VPG VDD VDD sg13_hv_pmos w=48u l=4u ng=4 ; W/L 12: Vsg ~1.0 V; L for r_out and matching
XMP2  p2   VPG VDD VDD sg13_hv_pmos w=48u l=4u ng=4 ; mirror unit
XMP1C VNG  VPC p1  VDD sg13_hv_pmos w=40u l=1u ng=4 ; W/L 40 keeps MP1 >= 50 mV out of triode
XMP2C VPG  VPC p2  VDD sg13_hv_pmos w=40u l=1u ng=4 ; diode runs through the cascode (R2)

* start-up sense: 1:10 copy of the core current into a small, long diode
XMSP  sx   VPG VDD VDD sg13_hv_pmos w=4.8u l=4u  ; 2 uA copy
XMSPC vx   VPC sx  VDD sg13_hv_pmos w=4u   l=1u  ; VX rises only once the cascodes conduct
XMSN  vx   vx  VSS VSS sg13_hv_nmos w=0.45u l=35u ; VX 2.2-3.1 V: MPD >= 0.3 V below threshold at ff/-40/3.6
XMKS  vx   kd  VSS VSS sg13_hv_nmos w=0.45u l=5u ; ~1:20 of the pull-down current holds VX low while it flows
XMCX  VSS  vx  VSS VSS sg13_hv_nmos w=16u l=16u  ; ~1.1 pF: VX must not release before VNG is charged

* dead-core detector: VNG below about half MN1's overdrive resets VX, so the start-up re-arms (R11)
XMDP  dead VSS VDD VDD sg13_hv_pmos w=0.45u l=40u ; ~1 uA pull-up, nearly flat over corners
XMDN  dead VNG VSS VSS sg13_hv_nmos w=6u l=8u    ; 1/5 of MN1: ~4 uA when running, trips at ~1 uA
XMXR  vx   dead VSS VSS sg13_hv_nmos w=1u l=0.5u ; VX reset while the core is dead
XMCD  VSS  dead VSS VSS sg13_hv_nmos w=4u l=4u  ; ~40 fF: a bare node here stalled ngspice on 1 ns supply steps

* pull-downs, off once VX is up
XMPD  pd   vx  VPG VDD sg13_hv_pmos w=2u l=2u    ; ~10 uA at the end of its reach at slow_cold
XMPDC pd   vx  VPC VDD sg13_hv_pmos w=1u l=2u    ; drags VPC low so the cascodes can't hold the core off (R5)
XMSW  pd   ENI kd  VSS sg13_hv_nmos w=2u l=0.5u  ; opens the pull-down path in power-down
XMKD  kd   kd  SUD VSS sg13_hv_nmos w=4u l=1u    ; carries the pull-down current to SUD; VX sink reference

* enable: EN -> ENB -> ENI, one threshold for every park switch (R12)
XMIP  ENB  EN  VDD VDD sg13_hv_pmos w=2u l=0.5u  ; input inverter
XMIN  ENB  EN  VSS VSS sg13_hv_nmos w=1u l=0.5u  ; input inverter
XMBP  ENI  ENB VDD VDD sg13_hv_pmos w=2u l=0.5u  ; buffer: drives the PMOS park switches here and in casbias
XMBN  ENI  ENB VSS VSS sg13_hv_nmos w=1u l=0.5u  ; buffer
XMKPG VPG  ENI VDD VDD sg13_hv_pmos w=2u l=0.5u  ; park VPG at VDD
XMKPC VPC  ENI VDD VDD sg13_hv_pmos w=2u l=0.5u  ; park VPC at VDD
XMKNG VNG  ENB VSS VSS sg13_hv_nmos w=2u l=0.5u  ; park VNG at VSS
XMKVX vx   ENB VSS VSS sg13_hv_nmos w=1u l=0.5u  ; park VX at VSS
.ends pudgem_core

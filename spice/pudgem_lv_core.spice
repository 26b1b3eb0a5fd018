* pudgem_lv_core: 1.2 V beta-multiplier core, disconnecting start-up, enable buffer and park switches
* sg13_lv only, fingers <= 10 um (R20); no MP2C (doc/notes/lv-core-mp2c-knife-edge.md)
.subckt pudgem_lv_core VDD VSS EN ENB ENI VPG VPC VNG VNC SUD

* beta multiplier, 20 uA a branch at tt
XMN1  VNG  VNG VSS VSS sg13_lv_nmos w=40u l=4u ng=4      ; plain diode on VNG (R22)
XMN1C y1   VNC VNG VSS sg13_lv_nmos w=160u l=0.5u ng=16  ; 2x MN2K's W/L: in triode, never sets the current
XMN2A n2   VNG ns  VSS sg13_lv_nmos w=40u l=4u ng=4      ; K = 4 as four units, each its own mismatch draw
XMN2B n2   VNG ns  VSS sg13_lv_nmos w=40u l=4u ng=4      ; K unit
XMN2C n2   VNG ns  VSS sg13_lv_nmos w=40u l=4u ng=4      ; K unit
XMN2D n2   VNG ns  VSS sg13_lv_nmos w=40u l=4u ng=4      ; K unit
XMN2K VPG  VNC n2  VSS sg13_lv_nmos w=120u l=1u ng=12    ; holds MN2's drain against VDD (R21); l=1u for low DIBL
XRS1  ns   r1  VSS rppd w=2u l=6.4u                      ; RS = 4 x ~0.9 kohm: 20 uA at tt, I*RS 66 mV
XRS2  r1   r2  VSS rppd w=2u l=6.4u                      ; RS strip
XRS3  r2   r3  VSS rppd w=2u l=6.4u                      ; RS strip
XRS4  r3   VSS VSS rppd w=2u l=6.4u                      ; RS strip
XMP1  p1   VPG VDD VDD sg13_lv_pmos w=80u l=2u ng=8      ; mirror; Vsd set by VPC
XMP2  VPG  VPG VDD VDD sg13_lv_pmos w=80u l=2u ng=8      ; plain diode on VPG (R22)
XMP1C y1   VPC p1  VDD sg13_lv_pmos w=40u l=0.5u ng=4    ; cascode

* start-up sense: 1:10 copy of the core current into a stacked diode
XMSP  sx   VPG VDD VDD sg13_lv_pmos w=8u l=2u            ; 2 uA copy (1:10 of MP2)
XMSPC vx   VPC sx  VDD sg13_lv_pmos w=1u l=2u            ; VX rises only once the cascodes conduct
XMSN  vx   vx  vxm VSS sg13_lv_nmos w=0.15u l=2.3u       ; upper diode, strong inversion: rises with T
XMSNB vxm  vxm VSS VSS sg13_lv_nmos w=1u l=1u            ; lower diode, weak inversion: falls with T (R7, R23); 1u, not 4u:
* VX 60 mV higher when hot: pull-down 7 nA at ff, 1.32 V, 125 C, wcs, where 4u gave 41-64 nA (note "The pull-down at fast, hot, high R")
XMKS  vx   kd  VSS VSS sg13_lv_nmos w=1u l=1u            ; 1:20 of the pull-down current holds VX low
XMCX  VSS  vx  VSS VSS sg13_lv_nmos w=10u l=10u          ; ~1 pF: VX waits for VNG (~7 pF)

* dead-core detector: VNG low resets VX, so the start-up re-arms (R11)
XMDP  dead VSS VDD VDD sg13_lv_pmos w=0.15u l=10u        ; weak pull-up, well under 1 uA
XMDN  dead VNG VSS VSS sg13_lv_nmos w=5u l=4u            ; 1/8 of MN1: far above the pull-up while running
XMXR  vx   dead VSS VSS sg13_lv_nmos w=1u l=0.13u        ; VX reset while the core is dead
XMCD  VSS  dead VSS VSS sg13_lv_nmos w=2u l=2u           ; ~40 fF: no bare node on 1 ns supply steps

* pull-downs, off once VX is up
XMPD  pd   vx  VPG VDD sg13_lv_pmos w=2u l=1u            ; W/L 2 for its reach at slow_cold
XMPDC pd   vx  VPC VDD sg13_lv_pmos w=1u l=1u            ; drags VPC low: cascodes and VNC's copy conduct (R5)
XMSW  pd   ENI kd  VSS sg13_lv_nmos w=4u l=0.13u         ; opens the pull-down path in power-down
XMKD  kd   kd  SUD VSS sg13_lv_nmos w=20u l=1u ng=2      ; returns the pull-down current to SUD; VX sink reference

* enable: EN -> ENB -> ENI, one threshold for every park switch (R12)
XMIP  ENB  EN  VDD VDD sg13_lv_pmos w=1u l=0.13u         ; input inverter
XMIN  ENB  EN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; input inverter
XMBP  ENI  ENB VDD VDD sg13_lv_pmos w=2u l=0.13u         ; buffer for the PMOS park switches
XMBN  ENI  ENB VSS VSS sg13_lv_nmos w=1u l=0.13u         ; buffer
XMKPG VPG  ENI VDD VDD sg13_lv_pmos w=2u l=0.13u         ; park VPG at VDD
XMKPC VPC  ENI VDD VDD sg13_lv_pmos w=2u l=0.13u         ; park VPC at VDD
XMKNG VNG  ENB VSS VSS sg13_lv_nmos w=2u l=0.13u         ; park VNG at VSS
XMKVX vx   ENB VSS VSS sg13_lv_nmos w=1u l=0.13u         ; park VX at VSS
.ends pudgem_lv_core

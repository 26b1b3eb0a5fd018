* pudgem_lv_casbias: wide-swing cascode bias of the 1.2 V variant, 1:8 copies of the core (~2.5 uA at tt)
* sg13_lv only, fingers <= 10 um (R20); each diode sized for the middle of its window (doc/notes/lv-casbias-*.md)
.subckt pudgem_lv_casbias VDD VSS EN ENB VPG VPC VNG VNC
* vpc generator: one diode, not two (doc/notes/lv-casbias-vpc-single-diode.md)
XMNV  nv  VNG VSS VSS sg13_lv_nmos w=10u l=16u   ; ~1:8.5 copy of MN1; long: its drain on VPC moves it 6 %, not 12 %
XMNVE VPC EN  nv  VSS sg13_lv_nmos w=2u l=0.13u  ; en switch in the copy branch, ~2 mV
XMPVA VPC VPC VDD VDD sg13_lv_pmos w=1.3u l=4u   ; vpc diode, W/L 0.33: VDD - VPC 0.57 (ff, -40 C) to 0.79 V (fs, 125 C)
* (W/L 0.25 spread 0.58-0.84 V, which left XMNV 16 mV at fs, 1.08 V, 125 C: note "VPC's spread over the crossings")
XMPEN VPC EN  VDD VDD sg13_lv_pmos w=1u l=0.13u  ; park: en low puts vpc at vdd
* vnc generator (doc/notes/lv-casbias-vnc-window.md)
XMPCP nca VPG VDD VDD sg13_lv_pmos w=10u l=2u    ; 1:8 copy of MP1/MP2
XMPCC VNC VPC nca VDD sg13_lv_pmos w=5u l=1u     ; copy cascode, W/L 5 (was 3): less Vsg, XMPCP >= 51 mV at ff, 1.32 V, -40 C
XMNDA ndm ndm VSS VSS sg13_lv_nmos w=2u l=4u     ; lower diode, strong inversion: rises with T
XMNDB VNC VNC ndm VSS sg13_lv_nmos w=40u l=0.5u ng=4 ; upper diode at 4x MOC's density: falls with T
XMNEN VNC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; park: enb high puts vnc at vss
* mp1c -> vng -> xmnv -> vpc is a positive loop, so the core's start-up also drags vpc low (R5, R8)
.ends pudgem_lv_casbias

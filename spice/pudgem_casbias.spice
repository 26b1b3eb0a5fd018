* pudgem_casbias: wide-swing cascode bias for Pudgem (IHP SG13G2, sg13_hv MOS only)
*
* VPC (gate of every PMOS cascode) = VDD - Vsg(XMPV), XMPV a diode fed by a 1:8 NMOS copy of VNG (2.5 uA).
* VNC (gate of every NMOS cascode in the output bank) = Vgs(XMND), XMND a diode fed by a 1:8 PMOS copy
* of the core's cascoded mirror (2.5 uA).
* Each diode runs a quarter to an eighth of the current of the device it biases, so its W/L is ~1/16-1/22 of
* that device's W/L (design review R1), and is set from the window that keeps every stacked device >= 50 mV
* above its Vdsat at tt, slow_cold and fast_hot:
*   VPC: lower edge = mirror MP (48u/4u) Vsd - Vdsat, upper edge = MP2C (diode through cascode) Vsd - Vdsat;
*        the single diode centres this window: VDD - VPC = 1.40 V tt, 1.35 V slow_cold, 1.55 V fast_hot.
*   VNC: lower edge = MO_k (20u/4u) Vds - Vdsat, upper edge = the bank's MNRC (diode through cascode);
*        VNC = 1.10 V tt, 1.10 V slow_cold, 1.16 V fast_hot.
* EN low (ENB high) parks VPC at VDD and VNC at VSS and opens the VPC copy branch: leakage only.
* Start-up (R8): MP1C -> VNG -> XMNV -> VPC is a positive loop. With VNG = 0, XMPV holds VPC near VDD with
* nA only, so the core's start-up must drag VPC too (R5); it needs 0.12 uA at VDD - 0.8 V, 0.5 uA at
* VDD - 1.0 V (tt), at most ~27 uA at VSS. A forced-VPC DC sweep crosses zero once at each corner.
* Supply current 2 x 2.5 uA at tt. No decoupling here: VPC/VNC caps are in pudgem_outbank.
*
.subckt pudgem_casbias VDD VSS EN ENB VPG VPC VNG VNC
* --- VPC generator
* 1:8 copy of MN1 (30u/8u at 20 uA): same L and density, 2.5 uA
XMNV  nv  VNG VSS VSS sg13_hv_nmos w=3.75u l=8u
* enable switch in the copy branch: opens it whatever VNG does when EN is low; Vds ~10 mV of ~1.9 V
XMNVE VPC EN  nv  VSS sg13_hv_nmos w=2u l=0.5u
* VPC diode, W/L 0.3 at 2.5 uA = 1/17 of the cascode's density per amp (40u/1u at 20 uA): Vsg ~ Vsg(casc)
* + Vdsat(mirror) + ~0.15 V; smaller W/L pushes MP2C out of saturation at fast_hot, larger starves MP1/MP2
XMPV  VPC VPC VDD VDD sg13_hv_pmos w=1.2u l=4u
* park switch: EN low pulls VPC to VDD (cascodes off); minimum-ish size, only leakage to fight
XMPEN VPC EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
* --- VNC generator
* 1:8 copy of the core mirror MP1/MP2 (48u/4u at 20 uA): same L and density, 2.5 uA
XMPCP nca VPG VDD VDD sg13_hv_pmos w=6u l=4u
* 1:8 copy of the cascode MP1C/MP2C (40u/1u): keeps the copy's Vsd equal to the core's, so the ratio holds
XMPCC VNC VPC nca VDD sg13_hv_pmos w=5u l=1u
* VNC diode, W/L 0.22 at 2.5 uA = 1/22 of MOC_k's density per amp (20u/1u at 10 uA): Vgs ~ Vgs(MOC)
* + Vdsat(MO) + ~0.1 V; L=4.5u sets the balance between MO_k (slow_cold) and the bank's MNRC (fast_hot)
XMND  VNC VNC VSS VSS sg13_hv_nmos w=1u l=4.5u
* park switch: ENB high pulls VNC to VSS (output cascodes off)
XMNEN VNC ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends pudgem_casbias

# lv cascode bias: VNC follows the NMOS corner twice (open)

What failed: with VPC fixed (note "VPC's spread over the crossings"), three crossings with slow NMOS at 1.08 V
keep XMPCC, the VNC copy's cascode, under 50 mV: sf_lowv_hot -33 mV, ss_lowv_hot_rcwcs 5 mV,
ss_lowv_cold_rcbcs 38 mV; compliance reads -1.08 % and -1.01 % at the first two (limit +-1 %).

Cause: at 1.08 V, 125 C the copy stack needs vdss(XMPCP) 0.20 V + vdss(XMPCC) >= 0.16-0.20 V + 2 x 50 mV under
VNC, so VNC <= ~0.58 V there (0.62 V at sf_lowv_hot). VNC is two NMOS diodes, so it moves by twice the NMOS
threshold spread (~0.14 V) plus ~0.05 V from its branch current (4.1 uA at sf, 125 C; 3.0 uA at ff, 125 C,
wcs): 0.62 V at sf_lowv_hot against 0.43 V at ff_highv_hot_rcwcs. What sets VNC's floor when hot, MN2 under
MN2K, follows one NMOS Vgs plus I*RS + vdss (~0.32 V, the same at every process): MN2 has 74 mV at 0.43 V.
Lowering VNC by 40 mV at those two corners (compliance -0.82 %) would fix both rows, but three more limits
hold VNC where it is:
- OUT1 at tt moves ~0.7 % per 10 mV of VNC (MN2's and the sinks' drains) and reads -1.24 % (iout, +-2 %);
- compliance at ss_lowv_cold_rcbcs reads -0.955 % and gets worse as VNC rises when cold;
- MN1C, in triode over MN1, needs VNC >= ~0.68 V at ss, 1.08 V, -40 C, or it starts to set the current.

Tried (sizes of XMNDA, XMNDB, XMPCC, XMPVA; searched on W/L and L, XMNDA L 0.5-16 um, XMNDB L 0.5-4 um): with
VNC free the best least margin over the corners is 36-38 mV, with OUT1 at tt -4.8 % and MN1C saturated at
slow_cold; with VNC held at tt it is ~25 mV and XMPCP at tt falls under 50 mV; every trade that lowers VNC when
hot raises it when cold (compliance at ss_lowv_cold_rcbcs -1.02 to -1.04 %). A rppd resistor under XMNDA
(20-80 kohm), a PMOS lower diode and a PMOS upper diode did no better: the resistor's rise with temperature
and the PMOS diodes' own process spread replace the NMOS spread. Not kept; the cell keeps XMNDA and XMNDB.

Open: the three crossings' headroom and two compliance figures. A VNC that holds one NMOS Vgs (a replica of
MN2K) over a process-independent ~0.33 V, which stacked MOS diodes don't give, would close them; a lower VNC
with the bank's copy re-centred would reach ~38 mV at most by the same searches.

Runs: transient decks printing each device's vds and vdss (outside the repository, not kept); `signoff sim`
compliance on a copy of the configuration at sf_lowv_hot and ss_lowv_hot_rcwcs with VNC shifted by a source
under XMNDA (-40 mV: -0.82 / -0.83 %; -80 mV: -0.73 / -0.78 %).

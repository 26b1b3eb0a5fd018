* A netlist written for the finger-width test: one sg13_lv finger of 20 um (w=40u, ng=2), which the 1.2 V
* variant must never hold (design review R20), beside fingers of 10 um and less, which it may.
.subckt lv_wide_finger A B VSS
XOK1  A B VSS VSS sg13_lv_nmos w=10u l=1u            ; one 10 um finger: allowed
XOK2  A B VSS VSS sg13_lv_nmos w=40u l=1u ng=4       ; four 10 um fingers: allowed
XOK3  A B VSS VSS sg13_lv_pmos w=0.5u l=0.13u        ; a small finger: allowed
XWIDE A B VSS VSS sg13_lv_pmos w=40u l=1u ng=2       ; two 20 um fingers: refused
.ends lv_wide_finger

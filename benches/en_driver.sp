* en driver: a logic output on its own rail vl, as the sensor's logic drives the EN pin
.subckt en_driver IN OUT VL
xp OUT IN VL VL sg13_hv_pmos w=2u l=0.45u ; pull-up of a small hv logic gate, ~2.5 kohm on
xn OUT IN 0 0 sg13_hv_nmos w=1u l=0.45u   ; pull-down, ~1.5 kohm on
.ends en_driver

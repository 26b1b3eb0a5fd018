* en driver: a logic output on its own rail vl, as the sensor's logic drives the EN pin
.subckt en_driver IN OUT VL
xp OUT IN VL VL sg13_hv_pmos w=2u l=0.45u ; pull-up of a small hv logic gate, ~1 kohm on
xn OUT IN 0 0 sg13_hv_nmos w=1u l=0.45u   ; pull-down, the same strength
.ends en_driver

Known-answer case: the kit's rppd resistor must make 4kT/R thermal noise in .noise
* Some poly resistor models make no noise at all, which would hide RS's share of the core's noise. A
* 7.2 kohm rppd (four 2u x 13.6u strips in series, as RS) carries 20 uA to ground from a 1.0 V source
* behind 1 kohm of ideal resistance; with R_rppd read from the operating point, the current noise must be
* sqrt(4 k T / (1 kohm + R_rppd)). Flicker noise of the resistor, if the model has any, is far below it at
* 1 MHz, where this case reads.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
vsup vdd 0 dc 3.3 ac 1
vcol1 col1 0 0.1728
rcol1 col1 out1 1k
xr1 out1 r1 0 rppd w=2u l=13.6u
xr2 r1 r2 0 rppd w=2u l=13.6u
xr3 r2 r3 0 rppd w=2u l=13.6u
xr4 r3 0 0 rppd w=2u l=13.6u
hsense nsense 0 vcol1 1
.control
op
let r_rppd = v(out1) / (-i(vcol1))
echo "r_ohm = $&r_rppd"
noise v(nsense) vsup lin 1 1meg 1meg
setplot noise1
let in_pa_rthz = onoise_spectrum * 1e12
echo "in_pa_rthz = $&in_pa_rthz"
.endc
.end

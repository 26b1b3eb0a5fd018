Known-answer case: the kit's rppd resistor must make 4kT/R thermal noise in .noise
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ  ; ngspice expands $PDK_ROOT
.temp 27
vsup vdd 0 dc 3.3 ac 1  ; input source for .noise only
vcol1 col1 0 0.1728     ; 20 uA through the strips
rcol1 col1 out1 1k
* rs as in the core: four 2u x 13.6u strips, ~7.2 kohm
xr1 out1 r1 0 rppd w=2u l=13.6u
xr2 r1 r2 0 rppd w=2u l=13.6u
xr3 r2 r3 0 rppd w=2u l=13.6u
xr4 r3 0 0 rppd w=2u l=13.6u
hsense nsense 0 vcol1 1 ; noiseless ccvs, 1 V per A
.control
op
let r_rppd = v(out1) / (-i(vcol1))
echo "r_ohm = $&r_rppd"
* at 1 MHz the strips' flicker noise, if any, is far below their thermal noise
noise v(nsense) vsup lin 1 1meg 1meg
setplot noise1
let in_pa_rthz = onoise_spectrum * 1e12
echo "in_pa_rthz = $&in_pa_rthz"
.endc
.end

Known-answer case for the noise bench's measurement path: a resistor's thermal current noise
.temp 27
vsup vdd 0 dc 3.3 ac 1 ; input source for .noise only
vcol1 col1 0 1.0       ; the column load, as in benches/noise.sp
rcol1 col1 out1 1k
cpin1 out1 0 1p
rdut out1 0 99k        ; the sink: 100 kohm in the loop, sqrt(4kT/100k) = 0.40712 pA/rtHz at 27 C
hsense nsense 0 vcol1 1 ; noiseless ccvs, 1 V per A
.control
noise v(nsense) vsup lin 1 10k 10k
setplot noise1
let in_pa_rthz = onoise_spectrum * 1e12
echo "in_pa_rthz = $&in_pa_rthz"
.endc
.end

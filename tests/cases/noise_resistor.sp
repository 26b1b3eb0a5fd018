Known-answer case for the noise bench's measurement path: a resistor's thermal current noise
* The noise bench reads OUT1's current through a noiseless CCVS (hsense, 1 V per A) on the column load's
* source. Here the sink is a plain 99 kohm resistor behind the load's 1 kohm: the loop's current noise is
* sqrt(4 k T / 100 kohm) = 0.40712 pA/rtHz at 27 C, flat, and the CCVS must read exactly that.
.temp 27
vsup vdd 0 dc 3.3 ac 1
vcol1 col1 0 1.0
rcol1 col1 out1 1k
cpin1 out1 0 1p
rdut out1 0 99k
hsense nsense 0 vcol1 1
.control
noise v(nsense) vsup lin 1 10k 10k
setplot noise1
let in_pa_rthz = onoise_spectrum * 1e12
echo "in_pa_rthz = $&in_pa_rthz"
.endc
.end

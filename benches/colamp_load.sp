* column-amplifier load: the amplifier holds its input at 1.0 V behind 1 kohm of column line
.subckt colamp_load PIN
vcol col 0 1.0   ; the sink current is -i(v.xloadN.vcol)
rcol col PIN 1k  ; column line
cpin PIN 0 1p    ; line and amplifier input at the pin
.ends colamp_load

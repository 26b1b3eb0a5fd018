* Column-amplifier load model, as the architecture gives it: the amplifier holds its input at 1.0 V
* (vcol), reached through 1 kohm of column line, with 1 pF at the output pin. Current leaves vcol at its
* + node, so the sink current is -i(v.xloadN.vcol).
.subckt colamp_load PIN
vcol col 0 1.0
rcol col PIN 1k
cpin PIN 0 1p
.ends colamp_load

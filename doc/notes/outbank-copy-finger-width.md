# Output bank drawn: the PMOS copy's ratio depends on its finger width

What moved: the first run of the bank's own row (`signoff run signoff/pudgem_outbank.toml`, 2026-12-25,
the bench's reference drawn as one 48u/4u finger) gave the outputs +0.46% above half the reference at tt
(+0.51% slow_cold, +0.40% fast_hot), where the schematic bank gave +0.15%. In the whole generator, with the
bank extracted, iout at tt went from -0.87% to -0.56% and the model row from 0.54% to 0.23%
(`signoff sim -j 1 signoff/pudgem.toml iout --corner tt`, `... model --corner tt`, same day).

Cause: at a fixed W/L and bias the kit's HV PMOS carries more current per um in narrow fingers. At
VSG 1.0 V, VSD 0.4 V, 27 C (plain ngspice, 48u/4u in all), 12u fingers carry +0.45% against one 48u finger
and one 24u finger +0.14%; the wrapper's drain and source areas make no difference. The core draws MP2 in
12u fingers (two 24u/4u halves of two fingers); the schematic bank's XMPO is one 24u finger, so the whole
generator's copy ran about 0.3% low until the bank was drawn, and the bench's one-finger reference made the
drawn copy look 0.45% high.

Fix: the bank draws XMPO as two 12u/4u fingers and XMPOC as two 10u/1u fingers, the core's finger widths,
so the 1:2 copy is a count of equal fingers. The bench's reference is the core's MP2 and MP2C as drawn
(ng=4: 12u and 10u fingers); the row then gives +0.010% / +0.008% / +0.011%. The model's mirror block still
sizes MP and MPO as single fingers (model/blocks.py), which is part of its remaining 0.23% at tt.

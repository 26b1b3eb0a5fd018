# pudgem_lv output bank drawn: the bank-alone row misses on the schematic itself (+2.2 to +5.3 %)

**Seen.** `signoff run signoff/pudgem_lv_outbank.toml` (2026-12-26, DRC and LVS clean): the row outbank_copy,
the worst output against half the reference current at code 7, read +3.47 / +2.25 / +5.26 % at tt /
slow_cold / fast_hot on the extracted bank, against +-1 %. `signoff sim signoff/pudgem_lv_outbank.toml
outbank_alone --schematic` gives the same to 0.0001 %: the drawing moves nothing (every device has its
netlist's fingers and finger width), and the bank as designed misses the row.

**Cause.** The bench reproduces the whole generator's power-up (OUT1 9.944 / 6.428 / 17.251 uA, within
0.04 %), so the offset is the bank's own. Device by device in the same decks:
- the PMOS copy into VNB (XMPO and segments 0-2) is -0.15 / -1.58 / +1.22 % from half of MP2's current;
- MO_k carry +3.63 / +3.88 / +4.09 % over MNR. MNR is a plain diode (vds = vgs = VNB, 0.239 / 0.280 /
  0.205 V) while VNC puts NO_k at 0.347 / 0.374 / 0.354 V, 108 / 94 / 148 mV higher, and the lv NMOS at
  L = 12u gains 0.3-0.4 % per 10 mV of vds there (doc/notes/lv-outbank-sink-length.md). The architecture's budget
  line asks for the copies' vds within ~50 mV of the diodes' own.
The schematic was centred on the whole generator's output instead: the core runs 19.22 uA at tt (3.9 % under
20 uA) and the bank's +3.5 % brings OUT1 to 9.944 uA (the iout row, -0.56 %). The 3.3 V bank's row (half the
iout row's 2 %) assumed a bank that copies half the reference within 1 %, which this one does not do at any
corner.

**Fix.** None in the layout. Meeting +-1 % against half the reference needs NO_k within a few tens of mV of VNB
at every corner (VNC ~100-150 mV lower, which takes the sinks' own headroom at fast_hot: the choice that
doc/notes/lv-outbank-sink-length.md leaves open), or the row's reference changed to the bank's designed
gain. Until one of them is chosen the row stays failing, and so does the planted finger slip's check, which
needs the row met without the slip: with the row's limit widened on a copy of the tree (a trial only), the
slip (tests/faults/lv_outbank_sink_finger.patch: +37.0 / +52.3 / +25.7 %) was caught and the rest passed.

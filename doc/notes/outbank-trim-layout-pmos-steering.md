# Output bank with trim: steering switches drawn as NMOS after the netlist made them PMOS (LVS)

What failed: the first LVS of the redrawn bank (before commit b524367, 2026-12-25, same run as the first DRC) reported
'sg13_hv_nmos: 27 in the layout, 19 in the schematic; sg13_hv_pmos: 22 in the layout, 30 in the
schematic', with VNB, DS3, DS2 and ten more nets unmatched.

Cause: the drawing followed the first cut of the trim, where each segment's steer and dump switches were
NMOS 1u/0.5u in the p-type row. The netlist had since made each pair a PMOS differential pair, 2u/0.5u,
common source DSk, bulk VDD (commit d140632; doc/notes/outbank-trim-steering.md), so eight devices
changed type.

Fix: XMTk and XMDk moved to the PMOS row of the trim logic, beside their bit's inverter PMOS; the p-type
row keeps the inverters' NMOS. Each segment's three DSk terminals (its cascode's drain and the pair's
sources) now drop to one channel, so DS0..DS3 need no spine. The next run matched.

# Benches: the EN driver moved every mismatch seed to another part

What failed: once the start-up decks tied EN high through the sg13_hv logic output (benches/en_driver.sp),
OUT1's settled current over the 10 tt seeds read 9.82-10.05 uA in startup_forced and startup_upset, against
9.75-10.01 uA in startup_enable (EN from a source and resistor, no driver) and in every earlier run
(`signoff sim signoff/pudgem.toml startup_forced startup_enable startup_upset --corner tt,slow_cold,fast_hot`,
2026-12-25). A seed no longer meant the same part from deck to deck.

Cause: the kit draws mismatch for each MOS in netlist order. The driver's two devices stood before the
generator in those decks, so they took the first draws of the seed and shifted all of the generator's.

Fix: every deck includes its fixture (benches/dut.inc or benches/startup.inc, the generator first) before
its stimulus, and the driver comes after the generator. startup_step at tt again reads 9.75-10.01 uA over its
seeds (`signoff sim signoff/pudgem.toml startup_step --corner tt`).

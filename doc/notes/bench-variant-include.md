# Benches shared by both variants: signoff reads the deck for its cells, not the variant include

**Seen.** The first cut of the shared decks took the generator only from the variant include that each
configuration chooses (`[spice] include`: benches/pudgem.inc or benches/pudgem_lv.inc), and the decks placed
`xdut ... dut`. `signoff sim signoff/pudgem.toml iout --corner tt` (2026-12-26) then wrote an empty cells.spice and
ngspice stopped on "unknown subckt: ... pudgem_core". Naming the cells in the bench (`cell = [...]`) gave
"the deck of bench iout does not instantiate pudgem_core, ...".

**Cause.** signoff supplies a configuration's cells (schematic or extracted) to a deck only where it reads the
deck instantiating them: it follows the deck's own lines and the files they include, from the top-level
instances down through the subcircuits defined there. The `[spice] include` file is placed first in every run
but is not read for cells. ngspice's `.if` cannot choose between the variants either: it expands the
subcircuits of both branches before it chooses, so the other variant's missing cells stop the run.

**Fix.** Every deck includes benches/generator.inc, which includes both top cells (wiring only) and defines
`dut` and `dut_split` with both variants' instances, so that signoff finds the running configuration's cells
(and only those: the other variant's are not its cells). The variant include, first in the run, defines `dut`,
`dut_split` and the logic driver `en_driver` for its own variant, and ngspice keeps a subcircuit's first
definition ("Warning: redefinition of .subckt dut, ignored"), so only the configuration's variant is simulated.
The command benches build their decks on the run's header, which carries the same variant include, and the
same file. A deck of the 1.2 V run thus holds the 3.3 V top cell's wiring (no device: route capacitors and
instances that are never expanded); tests/test_lv_netlists.py holds every lv deck free of sg13_hv devices and
3.3 V levels. With the refactor, every pudgem row at tt gave the figures of the run before it (iout -0.6103 %,
pulldown 0.1214 nA, linereg 0.613 %, loop_gain 0.6032, headroom 0.0735 V, model 0.0204 %, the trim rows
unchanged; `signoff sim -j 4 signoff/pudgem.toml ... --corner tt`, 2026-12-26), the one deck changed on purpose
being startup_enable (doc/notes/bench-enable-parked-op.md).

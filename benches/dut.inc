* the generator on its fixture, its trim pins at code 7: decks add the supply source vsup on node src and drive node en.
* The generator (subcircuit dut, its nets xdut.xg.NET) and the logic driver come from the variant include that
* the configuration chooses. Include this first: the en driver's mos then draw their mismatch after the
* generator's, and a seed is the same part in every deck.
.param vmin=3.0 vmax=3.6 ; the supply range: the corner's params (these defaults: the hv variant's)
.include benches/generator.inc
.include benches/colamp_load.sp
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 dut
.include benches/trim_pins.inc
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load

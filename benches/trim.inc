* the generator on its fixture with its trim pins driven (benches/trim_bits.inc): each deck sets the bit nodes
* b0..b3 and the supply source vsup on node src, and drives node en (generator and driver: the variant include)
.param vmin=3.0 vmax=3.6 ; the supply range: the corner's params (these defaults: the hv variant's)
.include benches/generator.inc
.include benches/colamp_load.sp
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 dut
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
.include benches/trim_bits.inc

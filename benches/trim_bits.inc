* the trim pins driven from the bit nodes b0..b3 (0 or 1, TRIM3 the most significant) that a deck sets: each
* pin is a logic output on the generator's rail (the variant include's en_driver, inverting), its input the bit's
* complement, so the pin follows b_k with a logic gate's own edges
eltrim vltr 0 vdd 0 1
bnb0 nb0 0 v=v(vltr)*(1-v(b0))
bnb1 nb1 0 v=v(vltr)*(1-v(b1))
bnb2 nb2 0 v=v(vltr)*(1-v(b2))
bnb3 nb3 0 v=v(vltr)*(1-v(b3))
xtrim0 nb0 trim0 vltr en_driver
xtrim1 nb1 trim1 vltr en_driver
xtrim2 nb2 trim2 vltr en_driver
xtrim3 nb3 trim3 vltr en_driver

* the trim pins tied to code 7 (0111, the untrimmed current), each by a logic output on the generator's rail,
* as EN is (the variant include's en_driver inverts, so an input at VSS drives its pin high)
xtrim0 0   trim0 vltr en_driver
xtrim1 0   trim1 vltr en_driver
xtrim2 0   trim2 vltr en_driver
xtrim3 vltr trim3 vltr en_driver
eltrim vltr 0 vdd 0 1

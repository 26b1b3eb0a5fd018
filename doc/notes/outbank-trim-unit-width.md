# Trim: the segments' 2.909u unit put code 7 0.75 % high

**Seen.** The redrawn bank with the trim (commit b524367; `signoff run signoff/pudgem_outbank.toml`,
2026-12-25, the bank extracted): row outbank_copy read +0.761 / +0.925 / +0.585 % at tt / slow_cold /
fast_hot against 1 %; the same bank as a schematic read +0.754 / +0.919 / +0.578 %. Before the trim the row
read +0.01 %.

**Cause.** The unit finger was sized by width alone, 4/33 of the 24u copy = 2.909u at 4u. At a fixed VSG and
VSD the kit's HV PMOS carries more current per um in a narrow finger (plain ngspice at tt against the core's
12u fingers: a 2.909u/4u finger +2.4 %, a 5.8u one +0.6 %); with the series stacks the segments carried about
3.5 % more than their share, and at code 7 their 7/33 put the copy 0.75 % high.

**Fix.** The unit finger is 2.80u (netlist and layout; commit afa0ddf), sized for its current rather than its
width: outbank_copy then read -0.04 / +0.13 / -0.22 % with the bank extracted (`signoff run
signoff/pudgem_outbank.toml`, commit afa0ddf). The binary ratios are unchanged, since every segment is made
of the same finger.

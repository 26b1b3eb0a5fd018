# Output bank drawn: the 30-seed mismatch figure moved from 0.364% to 0.400%

What moved: with the bank extracted, `signoff sim -j 1 signoff/pudgem.toml mismatch --corner tt` (30 fixed
seeds, 2026-12-25) gave an output-to-output sigma of 0.400% against 0.364% with the schematic bank, at the
0.4% budget and inside the 0.5% stretch limit.

Cause: a new draw, not a wider spread. The drawn bank has each 60u/12u device as two 30u/12u halves and each
cascode as two halves, so every seed now draws other numbers for other devices. The kit's mismatch model
scales each instance's threshold offset with 1/sqrt(W·L) (its fixed width and length offsets, 3 nm, are
1e-4 of these sizes), so two halves in parallel spread as one whole device does. One hundred seeds agree:
0.314% with the schematic bank and 0.336% with the drawn one (`signoff sim -j 1 ... mismatch --corner tt
--samples 100`, the schematic one on a copy of signoff/pudgem.toml without the bank's layout, same day);
a 30-seed sigma itself scatters by about 13%.

Fix: none in the circuit. The row stays a 30-seed row as the locked table sets it; its figure is 0.400%.

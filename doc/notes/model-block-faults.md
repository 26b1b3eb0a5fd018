# Model: two faults of its own blocks, found against the transistors

**The mirror block loaded VPG.** The first mirror block (model/blocks.py) put its noise copy of an MN2
unit with its drain on the block's VPG node, which the MP2 diode sets. That unit's current (I2/4) then ran
through MP2 too, so the block read MP1 against MP2 as 1.25 and the law gave I2 = 27.4 uA at tt where the
whole generator runs 19.9 uA. Cause: a device meant to sit at VPG's voltage was wired to VPG's node. Fix:
the unit's drain is held at VPG's voltage by a buffer (a unity-gain VCVS), which draws nothing from it; the
block then reads m_p = 1.00002 and the model's OUT1 lies 0.54 % from the transistors at tt.

**The noise of a PMOS extrapolated with the wrong flicker slope.** The first noise model built each
device's density from its operating-point outputs as sid (1 + fknee / f), which assumes flicker falling as
1/f. It gave 5.78 pA/rtHz at 10 kHz at tt where `.noise` on the whole generator gives 4.25. Cause: the kit's
HV PMOS has a flicker exponent of 1.152 (its model's `efo`), so at 10 kHz its flicker is about 2.3 times
below what 1/f from 1 Hz gives; the NMOS (exponent 1.0) matched. Fix: the noise block runs `.noise` on
each device alone, every terminal held at its operating point and its drain current read by a 1 V/A sense,
from 10 Hz to 10 MHz, and the model interpolates that spectrum: 4.28 pA/rtHz at tt, within 1 % of the
transistors.

Runs: plain ngspice block decks and `signoff sim signoff/pudgem.toml model --corner tt` while the model was
written (2026-12-25), on the schematic cascode bias and bank of that time.

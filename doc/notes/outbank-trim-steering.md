# Trim steering: an NMOS pass pair drained VNB at a pin's threshold

**Seen.** First cut of the trim (commit 4b29349: each segment's cascode drain DSk switched by two NMOS, one to
VNB, one to VSS), 2026-12-25. `trim_dc` at tt on the schematic (`signoff sim signoff/pudgem.toml trim_dc
--corner tt --schematic`): with TRIM0 ramped slowly through its inverters' threshold, OUT1 fell
from 9.75 uA to 0.02 uA at 1.50 V on the pin and came back at 1.6 V.

**Cause.** With the pin at the threshold both gates sit near VDD/2. The dump NMOS (source at VSS) conducts
far better than the steer NMOS (source at VNB, ~1 V up), so DSk falls toward VSS; the steer NMOS then has
DSk as its source, with ~1.6 V of gate drive, and passes VNB's charge through DSk and the dump to VSS. VNB,
the sinks' gate rail, collapses. A pass switch conducts both ways; a pair of them in series from VNB to VSS
is a path whenever both are half on.

**Fix.** Each pair is a PMOS differential pair with DSk as its common source (steer: drain VNB, gate TkB;
dump: drain VSS, gate Tk). Current can only leave DSk, so a pin between the levels splits the segment
between VNB and VSS and never joins them. DSk sits near 1.3 V in either state, so the segment's cascode
keeps its operating point (commit d140632). After the fix, the same run: OUT1 rises monotonically with each pin (worst
excursion 0.07 % of the pin's change, numerical noise), VPG moves 0.14 mV and VNG 0.001 mV.

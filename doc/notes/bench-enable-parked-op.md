# startup_enable: seeds lost in the parked operating point at t = 0

**Seen.** On the extracted blocks of commit 96f5afb, `make startup-seeds` lost seed 231 of startup_enable at tt:
ngspice stopped before the run began. Rerun alone (the deck of `signoff sim signoff/pudgem.toml startup_enable
--corner tt --samples 2 --seed 231`, its `.option seed` set to 231, run by hand in ngspice-45 on 2026-12-26), its
log reads: "singular matrix: check nodes xdut.xcore.net_45_44_35_7 and xdut.xcore.net_43_14_21_67" (the inner
joins of RS's strip chain, X14-X41-X39 in the extracted core), then dynamic and true gmin stepping fail, source
stepping fails, the rppd model warns that its internal voltages V(i1,c) and V(i2,c) exceed its vmax, and the
transient operating point stops with "timestep too small; trouble with node vdd". No waveform, so no figure.
On the schematics of 4b29349 three of ten seeds at tt had stopped the same way (the noise attempts' record).

**Cause.** The bench, not the circuit. The deck asked for a DC operating point with the supply already at vdd
and EN low: the parked state, where every rail is held by a park switch and many nodes (the mirrors' and the
bank's segment nodes under their cascodes, RS's joins with nothing through them) are set by leakage alone.
Newton from an all-zero guess with 3.3 V applied overshoots; the rppd model's internal nodes run past its vmax
and the matrix goes singular on RS's joins. Gmin and source stepping follow the same path, and ngspice's
transient fallback ramps every source at once from zero, which in some mismatch draws also stalls. The same
hard point made the tt and fast_hot runs converge only through the transient fallback before
(doc/notes/bench-enable-op-fallback.md). The forced-rail decks met it earlier and were changed the same way
(doc/notes/bench-transient-op.md).

**Fix.** The deck no longer asks for that point. The supply steps up at 0.2 us with EN held low by its source,
so the operating point at t = 0 is the unpowered circuit and the transient itself parks every rail, as a chip
that powers up with EN low does; EN still rises at 3 us, 2.8 us after the supply is up. The held run (supply and
EN up from the start, the 1 us kick) is unchanged. The EN dips now sit at 0.6 and 0.5 of vdd (design review
R12, R24), in place of 1.8 V and 2.0 V.

**Runs** (the deck of commit e8f3bcc, signoff 1.6c, ngspice-45, 2026-12-26):
- seed 231 at tt on the extracted blocks, run by hand as above: it runs, t_settle 1.244 us, OUT1 9.837 uA;
- `signoff sim signoff/pudgem.toml startup_enable --corner tt --samples 300` (extracted): all 300 seeds give a
  figure, 1.216 to 1.259 us, and no run's log reaches ngspice's transient fallback;
- `signoff sim signoff/pudgem.toml startup_enable --corner tt --schematic --samples 10`: all 10 give a figure,
  1.131 to 1.159 us, none through the fallback.
The other corners and the 1.2 V variant run in `make test` (the README's results).

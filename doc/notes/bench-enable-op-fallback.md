# startup_enable: the parked operating point now needs ngspice's transient fallback

**Seen.** `signoff run signoff/pudgem.toml` on the trimmed design (every block extracted, 2026-12-25): signoff
notes for bench startup_enable that an operating point converged only by ngspice's transient fallback, in
the runs at tt (9 of 10 seeds) and fast_hot (10 of 10); slow_cold converges by source stepping. The same deck
on commit 6d5cfca (before the trim) converged by source stepping at tt.

**Cause.** The deck's first operating point is the parked state (EN low until 3 us, VDD already up). In
both designs the extracted core has a nearly singular node, the free end of RS's dummy strip (ngspice warns
"singular matrix: check node xdut.xcore.net_47_74_21_67"), and gmin stepping fails on it; source stepping
used to succeed. The trimmed bank adds nodes that float while parked: every segment's copy and cascode are
off with VPG at VDD, leaving NSk and the series stacks' inner nodes on leakage alone. Source stepping now
fails too, and ngspice falls back to a transient operating point.

**Effect, and why it stays.** None on the figures: the fallback finds the parked state that the deck means
to start from (VPG and VPC at VDD, VNG at VSS, OUT1 at zero current), EN then rises at 3 us, and the held
run that checks the settled value is driven to the running state by its own 1 us forcing current. The
row's figures (1.23-1.56 us over 30 runs) match the design before the trim to within the bank's new load.
The note stands in the run's log as signoff prints it.

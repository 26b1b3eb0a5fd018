# Benches: three slips found when the blocks were joined

Each was found with `signoff sim signoff/pudgem.toml BENCH --corner tt` on 2026-12-25, while the blocks were
first joined.

- noise: the deck gave no figure ("indexing a scalar", then "itran: no such variable"). Cause: a .noise
  sweep of one frequency gives a one-point vector, which the deck indexed as [0]; and `op` makes a new
  current plot, so the transient's measured current was no longer in reach. Fix: read the one-point vector
  whole, and take the transient's value from its own plot (tran1.i_tran_ua) before comparing it with the
  operating point's.
- gmr: every point failed with "unknown subckt pudgem_casbias". Cause: a command bench's $SIGNOFF_NETLIST
  holds only the cells its `cell` key names, and it named the core alone, while the bench powers up the
  whole generator. Fix: the bench names all three leaf cells.
- startup_ramp10, startup_ramp100, startup_dc: signoff refused the rows as not measured, because all 10
  seeds printed the same figure (0 us; 1 point), so nothing showed that mismatch acted. Fix: the measurement
  scripts also print an analog figure beside it: OUT1's settled current (i_final_ua) and VPG at the running
  point (vpg_op_v). Both vary over the seeds (9.75-10.01 uA and 2.299-2.304 V at tt).

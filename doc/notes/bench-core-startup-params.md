# Core row bench: a .param read inside .control

What failed: the first `signoff sim signoff/pudgem_core.toml core_startup --corner tt` (2026-12-25) gave
no value: ngspice 'RHS "(tlast - tref) * 1e6" invalid' and four more.

Cause: the deck computed the reference instant as a .param (tref, from vdd) and used it in .control,
where netlist parameters are not vectors.

Fix: the deck measures the supply's top value (meas ... max v(src)) and computes the reference instant
in .control. The next runs gave t_settle_us = 0.665 (tt), 0.636 (slow_cold), 0.694 (fast_hot).

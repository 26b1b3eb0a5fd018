# Extracted core: two benches find core devices by instance name

What failed: once pudgem.toml gave pudgem_core its layout, `signoff sim signoff/pudgem.toml headroom
--corner tt` and `signoff sim signoff/pudgem.toml gmr --corner tt` (2026-12-25) gave no value:
headroom stopped with ngspice 'no such device or model name n.xdut.xcore.xmn2a.nsg13_hv_nmos' (and 14
more), and gmr exited with 'pudgem_core has no single instance XMN1' at all nine points.

Cause: Magic's extraction renumbers the devices (X0..X46); only nets keep their names, and only those
labelled in the layout. headroom reads @n.xdut.xcore.xmn2a...[vds] by name; gmr looks for the lines XMN1
and XRS* in the pudgem_core subcircuit of $SIGNOFF_NETLIST.

Fix: both benches find the core's devices by their nets in $SIGNOFF_NETLIST (benches/measure/netlist.py):
headroom, now a command bench (benches/headroom.py), takes every copy or mirror on a bias rail and every
cascode, leaving out diodes, switches and the start-up's sense devices; gmr takes MN1 as the NMOS diode from
VNG to VSS and RS as the rppd path from ns to VSS. Each stops with no figure when a group is missing. The
benches that read only nets and ports (startup_*, pulldown, iq) run on the extracted core unchanged. In the
CI run on commit 72fc5dc both rows are met on the extracted core (headroom 0.109 / 0.089 / 0.094 V, gm·R
-3.22 / -3.85 / +2.90 %).

# Extracted core: two benches find core devices by instance name

What failed: once pudgem.toml gave pudgem_core its layout, `signoff sim signoff/pudgem.toml headroom
--corner tt` and `signoff sim signoff/pudgem.toml gmr --corner tt` (2026-12-25) gave no value:
headroom stopped with ngspice 'no such device or model name n.xdut.xcore.xmn2a.nsg13_hv_nmos' (and 14
more), and gmr exited with 'pudgem_core has no single instance XMN1' at all nine points.

Cause: Magic's extraction renumbers the devices (X0..X46); only nets keep their names, and only those
labelled in the layout. headroom reads @n.xdut.xcore.xmn2a...[vds] by name; gmr looks for the lines XMN1
and XRS* in the pudgem_core subcircuit of $SIGNOFF_NETLIST.

Fix: open (signoff/pending, pudgem:spec:headroom and pudgem:spec:gmr): each bench must find the core's
devices by their nets in $SIGNOFF_NETLIST (MN1 is the NMOS with drain and gate on VNG; MN2's units have
drain VPG, gate VNG, source ns; RS runs from ns to VSS, labelled in the layout). The benches that read
only nets and ports (startup_*, pulldown, iq) run on the extracted core unchanged.

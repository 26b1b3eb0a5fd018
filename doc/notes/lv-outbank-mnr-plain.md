# pudgem_lv output bank: MNR a plain diode, no MNRC

MNR is a plain NMOS diode (gate = drain = VNB), as R22 asks, and the bank has no MNRC.

- Inside the diode loop (pudgem's MNR through MNRC) the two devices share MNR's vgs: 0.20 V at fast_hot
  (80u/12u, 16.5 uA) against vdss of ~0.19 V each. It cannot hold two saturated devices.
- Outside the loop, an MNRC (gate VNC) between the copy and the plain diode cannot change MNR's vds, which
  stays its vgs, so it buys no copy accuracy. Its own current is set by vgs = VNC - VNB, the same as a sink
  cascode's, while the PMOS copy forces the reference current into its drain: two current sources in series,
  the node between them finding its level only on MNRC's output slope, and running into the PMOS cascodes or
  into MNRC's triode at the corners. It would also take the steer switches' drain, already the tightest node
  of the bank (doc/notes/lv-outbank-trim-steering-stack.md).

The copy's accuracy rests instead on VNC putting MO_k's vds near MNR's (10-27 mV above it on the stand-in,
MOC's DIBL), centred by the copy's width (doc/notes/lv-outbank-copy-centring.md).

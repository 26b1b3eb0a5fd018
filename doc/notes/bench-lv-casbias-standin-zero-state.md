# lv cascode bias alone: the first stand-in core held a zero-current state at slow_cold

**Seen.** benches/lv_casbias_alone.sp as first written, `signoff sim signoff/pudgem_lv_casbias.toml casbias_alone
--corner slow_cold --schematic` (2026-12-26): VNC 0.011 V, VPG 1.047 V, the stand-in OUT1 0.00005 uA, no figure
(tt and fast_hot read 0.120 and 0.142 V).

**Cause.** The stand-in drew VPG's current through a copy of one MN2 unit under a copy of MN2K, whose gate is
VNC; VNC comes from a copy of VPG. With no start-up, that loop holds a zero state, and at ss, -40 C nothing
kicked it out.

**Fix.** VPG comes from an ideal source of the core's branch current out of the MP2 copy, as VNG does into MN1's;
the MN2/MN2K copies keep their margins with MN2K's drain held at VPG by a controlled source. Then 0.123 / 0.120 /
0.146 V on the schematics; in the CI run of commit e9f0ad3, extracted and with the crossing sizes, 0.098 / 0.092 /
0.124 V.

# lv cascode bias: VPC's spread over the crossings

What failed: at the crossings of sweeps/lv_crossings.toml (whole generator, schematics, code 7) the PMOS diode
on VPC (XMPVA 0.25u/1u) put VDD - VPC at 0.583 V (ff, 1.32 V, -40 C, wcs) and 0.835 V (fs, 1.08 V, 125 C). The
headroom row read XMNV 16 mV (fs_lowv_hot) and 27 mV (ss_lowv_hot_rcwcs), the bank's segment cascode XMSC0A
40 / 47 mV there, and XMPCP 39 / 46 / 48 mV at ff_highv_cold_rcwcs / _rcbcs / ff_highv_hot_rcwcs.

Cause: XMPVA is strongly inverted (Vov 0.26 V at ff, -40 C to 0.48 V at ss, 125 C) and its current, a copy of
the core's, doubles from cold to hot, so VDD - VPC rises 0.18 V with temperature on top of the PMOS spread. The
window is narrow: VDD - VPC >= ~0.57 V at ff, -40 C (MP1 73 mV, XMS0A 65 mV above vdss) and <= ~0.80 V at
1.08 V, 125 C, where XMNV's vdss is 0.22-0.23 V (its gate is VNG, its drain VPC).

Fix: XMPVA 1.3u/4u (W/L 0.33): VDD - VPC 0.573 to 0.790 V. XMNV 62 / 76 mV, XMSC0A 78 / 90 mV, MP1 65 mV and
XMS0A 56 mV at ff_highv_cold_rcwcs. The lower VPC at the low end cost XMPCP its Vsd, so XMPCC went from 3u/1u to
5u/1u (W/L 5, ~35 mV less Vsg): XMPCP >= 51 mV at every corner. Tried: W/L 0.3-0.5 at L = 1, 2, 16 and 32 um
(spread 0.21-0.25 V, or the whole range shifted low); L = 4 and 8 um at W/L 0.33-0.35 are the flattest that
keep the low end.

Side effects: VDD - VPC at tt 0.718 -> 0.688 V lowers MP1's Vsd, so OUT1 at tt reads -1.24 % (was -0.56 %; the
iout row allows +-2 %). With VPC higher at fast and hot, the pull-down at ff, 1.32 V, 125 C, wcs grew from 41 to
64 nA (note "The pull-down at fast, hot, high R").

Runs: whole-generator transient decks printing each device's vds and vdss (outside the repository, not kept),
and `signoff sim` on a copy of the configuration with each trial cell, at every corner of
sweeps/lv_crossings.toml; then `signoff sim signoff/pudgem_lv.toml headroom --corner tt` (and slow_cold,
fast_hot): 70.5 / 71.2 / 81.6 mV (were 65.9 / 65.0 / 61.3 mV).

Pudgem design-review table
==========================

The project's record of every finding of its design reviews: the plan's review (R1-R10), the later review
of the plan (P1), the review of the landed netlists (R11-R14) and the repairs that review asked of the
benches (A2-A5), the review of the plan beyond the specification (R15-R19: the trim pins, the noise
attempts, the layout's plates), the review of the plan for the 1.2 V variant pudgem_lv (R20-R24), and the
review of the plan to draw it (R25-R29; R28, the model on the variant, comes with its model) with what drawing
it found (S1, X1, B1, E1), and a DRC reading of the drawn blocks outside the project (L1). Each row gives the finding, its severity, the fix (or the reason for none) and the test
or run that covers it, with the figure it gave.

Unless a row says otherwise, figures come from the CI run of 2026-12-26 on commit aabbb91 (``bash .ci/run``
from a clean clone beside ../shared with an empty HOME, which calls ``make test``; signoff 1.6c,
ngspice-45): ``signoff run`` on signoff/pudgem.toml, pudgem_core.toml, pudgem_casbias.toml and
pudgem_outbank.toml, each SIGNOFF PASS, with the three planted circuit faults and the layout fault caught, and
on signoff/pudgem_lv.toml, SIGNOFF OPEN (its model row pending) with its planted fault caught; 108 pytest
cases passed. In that run pudgem's three blocks are simulated from their layouts, extracted with capacitance,
and the routes between them are estimates in the top cell; pudgem_lv's blocks are schematics. Rows R25-R27, R29,
S1, X1, B1 and E1 quote the CI run of 2026-12-26 on commit e9f0ad3 (the same command; 24 min 24 s on 8 cores;
126 pytest cases passed; SIGNOFF PASS on pudgem and its three blocks and on pudgem_lv_core and
pudgem_lv_casbias, SIGNOFF OPEN on pudgem_lv (its model row) and pudgem_lv_outbank (its own copy row, B1); all
six planted faults caught), in which both variants' blocks are simulated from their extracted layouts. Row L1
quotes the CI run of 2026-12-27 on commit 9212fc5 (the same command; 51 min 9 s on 8 cores; 135 pytest cases
passed; the same verdicts, all six planted faults caught). Every
row runs at trim code 7 but the trim rows. Start-up and trim figures are the worst over 10 mismatch seeds;
"tt / slow_cold / fast_hot" lists the worst at each corner. "Closed" means that run met the row.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 28 12

   * - id
     - finding
     - severity
     - fix (or reason for none)
     - test or run, figure
     - closed
   * - R1
     - cascode-bias diodes scaled twice, leaving the bank's sinks and reference and MP1/MP2 in triode
     - high
     - diodes at 1/17 (VPC) and 1/22 (VNC) of the biased device's current density
     - project row ``headroom``: \|Vds\| - \|Vdsat\| of every stacked device (found by its nets, so it holds
       on the extracted blocks), at every corner and trim codes 0, 7 and 15: least 0.074 / 0.059 / 0.054 V
       (at least 0.05; at code 7 alone 0.100 / 0.082 / 0.098 V); the cascode bias's own row
       ``casbias_alone``: 0.110 / 0.089 / 0.092 V
     - yes
   * - R2
     - MN2's drain is VPG, so its DIBL and CLM reach the core current; line regulation and the model's K
     - medium
     - MN1/MN2 at L = 8 um; the model carries MN2's in-circuit Vds (its drain pull, from the NMOS unit
       held at MN2's drain voltage in the model's devices block) and its body effect
     - row ``linereg``: 0.61 / 0.70 / 0.47 % (limit 1; the plan's 0.5 % budget is exceeded at tt and
       slow_cold); row ``model``: 0.020 / 0.041 / 0.039 % (limit 3)
     - yes
   * - R3
     - overdrives grow ~1.6x at fast_hot while Vth falls: headroom sized at tt fails there
     - high
     - output overdrive ~0.2 V at tt; stacks sized at slow_cold and fast_hot
     - rows ``headroom`` (above), ``gmr`` at every corner: gm·R -3.27 / -3.91 / +2.98 % worst (limit 10),
       and ``model`` at fast_hot: 0.039 %
     - yes
   * - R4
     - the noise bench could not measure current noise, and its .op could leave the core off
     - medium
     - a noiseless CCVS reads the load source's current; the .op output current must match the transient's
       within 1 % or no figure is printed
     - bench ``noise``; known answers in tests/test_noise_path.py (a resistor's 4kT/R, the kit's rppd makes
       thermal noise), 91 pytest cases pass in the same run
     - yes (method); the row itself is missed, see R10
   * - R5
     - the start-up budget counted small-signal C/gm only, not the slews of decoupled rails; VPC starting
       at VDD blocks the cascodes
     - high
     - cmim sized by duty (2 pF on VPG and VNB, 0.39 pF on VPC and VNC); MPDC also drags VPC low
     - the start-up rows at slow_cold: step 1.57, ramp10 0, ramp100 0, enable 1.56, forced 1.53 us (limit 5)
     - yes
   * - R6
     - VX starts high after EN, a forced hold or a 1 ns step, so MPD has little overdrive left
     - high
     - a sink that mirrors the pull-down's own current and a hold capacitor on VX (the plan's EN-gated sink
       pumped VX up: doc/notes/core-vx-sink-pumping.md, core-early-release.md)
     - rows ``startup_enable``, ``startup_forced``, ``startup_step``: 1.25 / 1.56 / 1.27, 1.25 / 1.53 / 1.22,
       1.16 / 1.57 / 1.17 us
     - yes
   * - R7
     - the shut-off margin is smallest at ff, -40 C, 3.6 V, not at fast_hot
     - medium
     - MSN sized for 0.3 V of margin there
     - row ``pulldown`` at -40 and 125 C, 3.0 and 3.6 V at every corner: worst 0.122 nA (slow_cold, 125 C,
       3.6 V; limit 50); the fault startup_msn_short (MSN ten times too short) makes it fail
     - yes
   * - R8
     - a one-way VPG sweep misses a blocked state held by the MP1C -> VNG -> casbias copy -> VPC loop
     - medium
     - VPG swept up and down, then VPC forced and swept up and down with VPG free; opcount.py merges the
       zero crossings
     - row ``startup_dc``: op_count 1 in all 30 runs; known answers in tests/test_measure.py (one, two, three
       crossings, a zero at a sweep's end, a sweep cut short)
     - yes
   * - R9
     - t_settle's reference and final value were fragile (touch-only supply, moving ramp, wrong state)
     - medium
     - reference instant from the stimulus, final value checked against the deck's held run
     - benches/measure/settle.py with known-answer waveforms in tests/cases/ (touch-only supply, moving
       ramp, wrong state, stuck at zero, brown-out, worst output and start in either order, and one held
       state a segment for the trim's code changes); 91 pytest cases pass
     - yes
   * - R10
     - the core's thermal noise at 10 uA with a 1:1 copy is above the 3 pA/rtHz stretch limit
     - low (stretch row)
     - core at 20 uA a branch and a 2:1 copy (iq 60.0 uA at tt with the trim's segments, limit 70); five
       further attempts in doc/attempts/noise.md, none kept: on the earlier design the best (source
       degeneration of both mirrors, a longer core pair) gave 2.43 / 1.99 / 3.14 pA/rtHz at 3.35 us of
       start-up at slow_cold; on the trimmed design, within 3.0 us of start-up and every other row, 2.51 /
       2.01 / 3.32 pA/rtHz (attempt 4, on the schematics)
     - bench ``noise`` (stretch): 4.20 / 3.49 / 5.42 pA/rtHz (limit 3)
     - no: missed, in signoff/pending
   * - P1
     - the start-up could shut itself off while the cascode rail still holds the core at zero current
     - high
     - MSP has its own series cascode on VPC, so VX rises only when the core can conduct; since R11's fix
       the dead-core detector holds VX low too
     - project row ``startup_forced_vpc`` (VPG low, VPC at VDD, VNG at VSS, then released): 1.07 / 1.16 /
       1.01 us (limit 5)
     - yes
   * - R11
     - after the core collapses from the running state, VX keeps its charge (~2 V on ~1.1 pF) and the
       pull-downs stay off: 7.74 us at slow_cold
     - high
     - a dead-core detector resets VX whenever VNG falls below about half MN1's overdrive; the release
       still waits for VNG (doc/notes/core-vx-memory.md)
     - project row ``startup_upset`` (VPG, VNG, VPC forced alone and together for 50 ns, 300 ns and 1 us
       from the running state): 1.34 / 1.42 / 1.38 us; ``startup_forced`` also forces from the running
       state (above). Before the fix, on the schematic core of commit 55c5502 (``signoff sim`` of the same
       benches): upset 3.24 / 8.18 / 2.28 us, forced 3.00 / 8.00 / 2.05 us
     - yes
   * - R12
     - the park switches took EN, VX's reset took ENB: a partial EN level parked the rails without
       resetting VX (5.23 us at slow_cold)
     - medium
     - EN -> ENB -> ENI: every PMOS park switch takes ENI, every NMOS one ENB, at one threshold; R11's
       detector also covers it (doc/notes/core-partial-enable.md)
     - row ``startup_enable`` with EN dips from the running state to 0.6 and 0.5 of vdd and to 0 V for 1, 20
       and 200 ns (R24; to 1.8 V and 2.0 V before): 1.25 / 1.55 / 1.27 us. Before the fix (commit 55c5502,
       schematic, dips to 1.8 and 2.0 V): 2.51 / 5.50 / 1.87 us
     - yes
   * - R13
     - the forced-rail rows held the rails from t = 0, so they never showed a dead core with VX charged
     - medium
     - rows that force from the running state
     - as R11 and R12
     - yes
   * - R14
     - the top cell held an ideal 0 V source between SUD and VSS
     - medium
     - the top cell returns SUD to VSS by a wire; the pull-down bench wires the three leaf cells with its
       own 0 V probe
     - row ``pulldown`` on the bench's own wiring (R7); spice/pudgem.spice holds the three instances and
       the estimated capacitance of the routes between them, no source
     - yes
   * - R15
     - a trim that switched segments at their cascode gates put a switch on the core's own VPC rail, with two
       thresholds: a TRIM pin between the levels could pull VPC to VDD and stop the core
     - high
     - current steering in the bank alone: the fixed copy and four binary segments always on, each segment
       under its own cascode, its current steered into MNR or dumped by a PMOS differential pair on its
       cascode drain (an NMOS pass pair, first drawn, drained VNB at a pin's threshold:
       doc/notes/outbank-trim-steering.md); each pin through two inverters; no switch on VPG, VPC, VNG or VNC
     - project rows ``trim_dc_core``: each pin held from 0 V to VDD at 50 mV points, VPG and VNG move
       0.14 / 0.07 / 0.19 mV at most (limit 1); ``trim_dc_monotonic``: OUT1's excursion against the
       pin's rise 0.38 / 0.30 / 0.20 % of the pin's step (limit 1); ``trim_change`` and
       ``trim_change_pd``: all four pins switched while running, outputs settled in 0.54 / 0.60 / 0.50 us
       (limit 5), the pull-down at most 1.93 / 1.08 / 1.55 nA (limit 50). The copy draws 41/33 of 10 uA
       at any code, so the supply current does not depend on it
     - yes
   * - R16
     - noise degeneration shared by the copy's fixed part and its segments divides the trim range by 1 + gm·R
     - medium
     - the copy is not degenerated; the noise attempts on the trimmed design that degenerate it give each unit
       finger its own resistor (doc/attempts/noise_attempt4.md), and none is kept
     - project rows ``trim_range_0`` and ``trim_range_15`` over 10 seeds at every corner: -20.86 / -20.92 /
       -20.79 % and +23.77 / +23.84 / +23.68 % at their least (limits at most -19, at least +22);
       ``trim_step``: worst step 0.896 / 0.879 / 0.913 mean steps (limits 0.5 to 1.5)
     - yes
   * - R17
     - the bank's stacks move with the code while VNC stays at code 7's level: a part trimmed at 27 C keeps
       its code over temperature
     - medium
     - headroom at codes 0, 7 and 15; MNRC at 17u/1u (0.85 of MOC_k), so MNRC keeps 50 mV at code 0 and
       fast_hot while MNR keeps it at code 15 and slow_cold (20u left MNRC 0.048 V on the schematic); VNC
       stays as the cascode bias makes it
     - row ``headroom`` over codes 0, 7 and 15: least 0.074 / 0.059 / 0.054 V (limit 0.05); the least are
       MNR at code 15 (tt, slow_cold) and MNRC at code 0 (fast_hot)
     - yes
   * - R18
     - trimming moves gm·R with the code by design, and the gm·R bench biased its replica at 2 x OUT1, right
       only at code 7
     - medium
     - every specification row at code 7; the gm·R bench biases its replica from MN1's own drain current; the
       datasheet states the trim's purpose and what it does to gm·R
     - row ``gmr`` at code 7 as locked: -3.27 / -3.91 / +2.98 %; project row ``gmr_trim`` at codes 0 and
       15, each against its own code's value at tt, 3.3 V, 27 C: -3.27 / -3.91 / +2.98 % (limit 10), the
       same as at code 7, since the replica follows the core and the trim does not reach it
     - yes
   * - R19
     - the bank's VNB cmim covered the middle of the sink array only and the VPG cmim the copy only: a step
       that a common centroid does not cancel and that extraction and the mismatch bench do not see
     - medium
     - the bank redrawn with the trim: no plate over any matched array (XCNB and XCPG in a column beside the
       arrays, over the spines, channels and part of the trim logic; XCNC and XCPC right of the cascode rows)
     - the bank's script (layout/pudgem_outbank.py) and picture (doc/pudgem_outbank_layout.png);
       ``make mismatch-corners`` on commit 11758f3 (doc/notes/mismatch-corners.md): sigma of
       (I1 - I2)/mean 0.318 / 0.378 / 0.237 % over 30 seeds (stretch 0.5); slow_cold gave 0.435 % before
       the redraw, on other draws. A plate's step is a systematic offset that neither this bench nor
       extraction shows, so the record does not measure the repair: the script and picture do
     - yes
   * - R20
     - the kit's low-voltage model does not scale with one finger's width past ~10 um: a pair in 20 um and
       80 um fingers gave gm·R -12.4 % at ff, 125 C, against -4.8 % in 5 um fingers
     - high
     - every sg13_lv device of pudgem_lv is drawn in fingers of at most 10 um (w/ng), the 1.2 V plan's device
       table remeasured that way
     - tests/test_lv_netlists.py: refuses the 20 um finger of tests/cases/lv_wide_finger.spice and finds none
       in the variant's four cells; row ``gmr`` on pudgem_lv over 1.08/1.2/1.32 V and -40/27/125 C:
       -1.83..+0.38 / -1.54..+0.79 / -2.34..-0.16 % (limit 10)
     - yes
   * - R21
     - MN2's drain on VPG moves ~0.24 V over the 1.2 V supply range; with low-voltage DIBL and I·RS of 50-90 mV
       the core current moved 4-7 %
     - high
     - MN2's four units under an NMOS cascode on VNC (XMN2K, 120u/1u), and MN1's diode under one too (in
       triode over the plain diode: doc/notes/lv-core-mn1c-current-limit.md); the cascode bias's VNG copy made
       16 um long (doc/notes/lv-core-line-regulation.md)
     - row ``linereg`` on pudgem_lv, 1.08 to 1.32 V: 0.64 / 0.74 / 0.56 % (limit 1; the plan's 0.5 % budget
       is missed at tt and slow_cold, inside the limit)
     - yes
   * - R22
     - a diode connected through its own cascode cannot split its Vgs between two saturated devices at
       1.2 V (MP2 at fast_hot: margins summing to -0.02 V; MNR's Vgs ~0.16 V)
     - high
     - MP2 and MNR are plain diodes; MP2's cascode went (between two current sources it could not be held in
       saturation: doc/notes/lv-core-mp2c-knife-edge.md) and MN2's cascode drains onto VPG; MNR has none
       (doc/notes/lv-outbank-mnr-plain.md); the copies' Vds set by VPC (one strongly inverted diode:
       doc/notes/lv-casbias-vpc-single-diode.md) and VNC (two stacked diodes: doc/notes/lv-casbias-vnc-window.md);
       the trim segments' cascodes at the fixed part's density (doc/notes/lv-outbank-trim-steering-stack.md)
     - row ``headroom`` on pudgem_lv, every stacked device at codes 0, 7 and 15: 0.066 / 0.065 / 0.061 V
       (at least 0.05); row ``compliance``: -0.82 / -0.90 / -0.75 % with the pins at 0.4 V (limit 1)
     - yes
   * - R23
     - the start-up's shut-off rests on VPG, ~0.95 V at fast_hot: an MPD near W/L 1 carries ~120 nA there with
       VX at 0.65 V
     - high
     - the sense diode is two stacked devices, one strongly inverted (VX rises with temperature) over one weakly
       inverted (falls), so VX is 0.85 V at ff, 125 C, 1.32 V with MSPC saturated and 0.75 V at ff, -40 C;
       MPD is W/L 2 for its reach at slow_cold (doc/notes/lv-core-vx-cold-shutoff.md,
       doc/notes/lv-core-mpd-reach.md)
     - row ``pulldown`` on pudgem_lv at -40 and 125 C, 1.08 and 1.32 V: 0.84 / 0.47 / 4.05 nA (limit 50);
       start-up at slow_cold with that MPD: startup_step 2.34 us, startup_enable 2.71 us (limit 5); the
       planted fault (the upper sense diode ten times too short) reads 782 nA and is caught
     - yes
   * - R24
     - decks and scripts held absolute levels and hv names: EN dips fixed at 1.8 and 2.0 V (above a 1.2 V
       supply), gmr's reference at 3.3 V, the EN and trim drivers and the scripts' device names sg13_hv
     - medium
     - every deck takes the generator, the logic driver and the names from the variant include that the
       configuration chooses (benches/pudgem.inc, benches/pudgem_lv.inc; doc/notes/bench-variant-include.md);
       supply limits from the corners' vmin and vmax, the nominal supply (vmin + vmax)/2; the EN dips at 0.6
       and 0.5 of vdd
     - tests/test_lv_netlists.py (every deck that pudgem_lv.toml names, with its includes: no sg13_hv, no
       3.3 V level; the dips' fractions within 0.3..0.7) and tests/lv_run_decks.py on every deck that the 1.2 V
       run simulated (641 decks, 30 startup_enable runs: no finding); every pudgem row on the shared decks
       as in the table of the README
     - yes
   * - R25
     - the row library draws 3.3 V devices only: a ThickGateOx box over every MOS row and the nmosHV/pmosHV
       PCells, and a gate bar as wide as the fingers it joins
     - high
     - layout/rows.py takes the device family (``new_block(name, "lv")``): lv rows use the kit's nmos/pmos
       PCells with no ThickGateOx; a gate shorter than a contact's poly gets a 0.32 um head, and lv via pads are
       0.29 x 0.50 um, so the pads of a 0.13 um gate's strips keep M2.b (the first lv drawing, XMNVE and
       XMNEN: three M1.d and three M2.b errors before the fix); pudgem's three GDS are unchanged by it
       (compared shape for shape)
     - tests/test_lv_layout.py: the three lv blocks' GDS hold no ThickGateOx shape, pudgem's core does; DRC and
       LVS of each lv block in the run below: zero DRC errors and an LVS match on pudgem_lv_core, pudgem_lv_casbias and pudgem_lv_outbank
     - yes
   * - R26
     - LVS adds parallel fingers and drops ng, so a finger split that differs from the netlist passes it, and the
       low-voltage model does not scale past 10 um a finger
     - high
     - every lv device drawn with its netlist's fingers; tests/lv_fingers.py, after signoff, reads each lv
       block's extracted netlist: every device group (by its nets) has the schematic's finger count, and each
       finger its width and length within 1 %; the variant's layout fault is such a slip (the sink MO1 in four
       20 um fingers, tests/faults/lv_outbank_sink_finger.patch), which LVS passes
     - tests/lv_fingers.py on the run below: 91 fingers in 29 groups (core), 12 in 9 (cascode bias), 106 in 49 (bank), no finding; its known answers in tests/test_lv_fingers.py (a 20 um
       split, a 10.5 um finger, an unlabelled net refused); the layout fault caught by row ``iout``
       (+30.9 % at tt, limit 2)
     - yes
   * - R27
     - the gm·R bench took MN1 as exactly one NMOS diode; extraction writes one device a finger (pudgem_lv's MN1
       has four), and a finger may list its source first, which the headroom bench's device search also
       misread: on the first extracted lv run it took the start-up's sense cascode XMSPC for a stacked device
       (headroom -0.143 V at slow_cold) and MNR's diode fingers for sinks, and on pudgem it read half the
       core's cascode fingers
     - high
     - benches/gmr.py takes MN1 as every finger on (VNG, VNG, VSS), sums their drain currents and builds the
       replica of the same lines; benches/headroom.py tells drains from sources by their nets, never by their
       order on a line
     - tests/test_gmr_fingers.py (a four-finger core, tests/cases/gmr_core_4finger.spice, one finger drawn
       source first) and tests/test_headroom_groups.py (both variants' schematics split into fingers and with
       drain and source swapped: the same devices, finger for finger); rows ``gmr`` and ``gmr_trim`` on the
       extracted lv core: -1.74..+0.26 / -1.53..+0.50 / -2.12..+0.06 % (limit 10), gmr_trim the same; ``headroom``: 0.0705 / 0.0712 / 0.0816 V (at least 0.05); pudgem's figures unchanged (headroom 0.0735 / 0.0594 / 0.0543 V, as in the run of fa66ba5)
     - yes
   * - R29
     - RS is 3.6 kohm in pudgem_lv and extraction is capacitance only, so wire in series with RS is seen by no
       simulation; summed from the drawn geometry, pudgem's own core carried 148 ohm (2.06 % of its 7.2 kohm,
       about -2.2 % of the current): single vias and 0.3 um tracks through two channels
     - high
     - both cores draw MN2's common source and RS's foot as short, wide straps with via arrays, and RS's foot
       meets MN1's source at one VSS point (doc/notes/layout-rs-series-wires.md, doc/notes/layout-core-rs-straps.md)
     - the note's sums from the drawn geometry and the kit's sheet and via resistances: pudgem_lv_core 1.38 ohm
       (0.038 % of RS), pudgem_core 2.10 ohm (0.029 %), both under 0.1 %; row ``iout``: pudgem -0.61 %, pudgem_lv -1.24 % at tt
     - yes
   * - S1
     - startup_dc on pudgem_lv at slow_cold reached every sweep's first operating point only through ngspice's
       transient fallback (all 10 seeds); gmin and source stepping failed, the rppd model's internal voltages
       passed its vmax (9.9e9 V) at every RS strip
     - medium
     - cause: nodes held by leakage alone (the start-up's return kd and the pull-downs' drain pd, which carry
       nothing once the core runs), with no gmin in the OpenVAF-compiled models; the deck sets SPICE's customary
       1e-12 S at every node (``.option rshunt=1e12``; doc/notes/bench-startup-dc-gmin.md)
     - 30 runs of each variant (the row's 10 seeds at three corners; pudgem extracted, pudgem_lv on its
       schematics) with no transient fallback, op_count 1 in each; in the run below, on the extracted lv
       blocks: 30 runs, op_count 1 in each, no transient fallback (nor in pudgem's 30)
     - yes
   * - X1
     - the three locked corners are not the specification's whole range: pudgem_lv's schematics at nine
       crossings left the plan's budgets (headroom -19.6 mV at the cascode bias's XMPCC at ss, 1.08 V, 125 C,
       wcs; compliance -1.008 % there; XMPCP 46-48 mV at ff, 1.32 V; pulldown 40.9 nA and linereg 0.88 % at
       ff, 1.32 V, 125 C, wcs)
     - high
     - VPC's diode W/L 0.33 (its spread over the crossings), VNC's copy cascode W/L 5 (XMPCP's margin at ff),
       the sense stack's lower diode 1u (VX 60 mV higher when hot); notes lv-crossings-vpc-spread.md,
       -pulldown.md, -linereg.md, -vnc-process.md. VNC's own spread (two stacked NMOS diodes follow the NMOS
       corner twice) is not closed: every sizing that lowers VNC when hot raises it when cold, and MN1C and
       the iout row hold it where it is. Cost of the lower diode: at fast_hot VX (0.94 V) sits at MSPC's
       ceiling, MSPC 36 mV into triode where R23 asked for it saturated; the shut-off holds (pulldown 2.35 nA
       at fast_hot)
     - ``make crossings VARIANT=lv`` on commit 5096391, every block extracted (doc/notes/crossings.md):
       93 of 98 runs met; pulldown 7.2 nA and linereg 0.58 % at ff, 1.32 V, 125 C, wcs; XMPCP >= 51 mV at every
       crossing; missed: headroom at XMPCC -33 / 5 / 38 mV at sf, 1.08 V, 125 C / ss, 1.08 V, 125 C, wcs /
       ss, 1.08 V, -40 C, bcs, and compliance -1.077 / -1.008 % at the first two (signoff/pending)
     - no: open in signoff/pending
   * - B1
     - the 1.2 V bank alone copies +3.2 / +1.8 / +5.1 % above half its reference (the row on the block alone,
       limit 1 % as pudgem's): MNR is a plain diode at Vds = VNB while VNC holds the sinks' drains 94-148 mV
       higher; the plan's budget (the copies' Vds within ~50 mV of the diodes' own) is missed, and the core's
       -4 % at tt hides it in the whole generator
     - medium
     - none yet: VNC 100-150 mV lower takes the sinks' headroom at fast_hot, and a level-shifted MNR is a new
       block (doc/notes/lv-outbank-layout-copy-row.md)
     - row ``outbank_copy`` of signoff/pudgem_lv_outbank.toml, extracted: +3.20 / +1.82 / +5.12 % (limit 1); iout of the whole generator
       pudgem -0.61 %, pudgem_lv -1.24 % at tt (limit 2)
     - no: open in signoff/pending
   * - E1
     - supply rejection of pudgem_lv rises on its extracted blocks: 1.22 / 1.88 / 0.72 % against 0.83 / 1.32 /
       0.49 % on the same schematics (``signoff run signoff/pudgem_lv.toml`` on the schematics of commit
       5096391, 2026-12-26), 0.12 % from the limit at slow_cold; pudgem's fell on extraction (A3)
     - medium
     - none yet: the extra coupling from VDD (wire capacitance onto VNC, VNB or the core's inner nets) is not
       traced; the limit holds at every corner and crossing
     - row ``psr`` in the run above (limit 2); ``make crossings VARIANT=lv``: 1.88 % at slow_cold, the worst of
       14 crossings
     - met; its cause open
   * - L1
     - LU.b on pudgem_lv_casbias at (27.62, 11.70) um, found by a DRC run that reads the rule over every part
       of an N+ area: the middle of XMNV (10u/16u between two dummies of its size) about 25 um from the row's
       tap columns. The kit's KLayout deck, which signoff's drc runs, flags only an N+ area no part of which
       comes within 20 um of a tie, so signoff passed it
     - medium
     - a substrate tie strip 1 um above XMNV and above each of its dummies, all three alike for matching; the
       block 76.09 x 41.10 um (doc/notes/lv-casbias-layout-lub-reach.md). tests/latchup.py reads every part of
       every N+ area of the six drawn blocks in ``make test``; README, Known issues
     - tests/latchup.py in the run above: 0 findings on all six blocks (on the block as it was drawn before: the
       one area, x 21.00-34.24, y 6.70-16.70 um); its known answers in tests/test_latchup.py; row
       ``casbias_alone`` 0.098 / 0.092 / 0.124 V as before, signoff/pudgem_lv_casbias.toml SIGNOFF PASS
     - yes
   * - A2
     - benches fed VDD and EN from ideal sources with ideal edges
     - medium
     - every deck feeds VDD through 1 ohm and drives EN from a logic output of the variant's own kind (the
       variant include's en_driver) or a source behind 2 kohm with 2 ns edges
     - every row of the run above
     - yes
   * - A3
     - schematic blocks simulated without wire loads
     - medium
     - all three blocks are drawn, and every row simulates their extracted layouts; the routes between the
       blocks are estimates in the top cell, VPG and VPC over a VDD shield (a load from VPG to VSS costs
       supply rejection: doc/notes/outbank-vpg-wire-psr.md)
     - every row of the run above; psr 0.66 / 0.82 / 0.47 % (limit 2). With the schematic bias and bank
       and their estimated loads to VSS (CI run of commit e807ca7) it read 0.81 / 1.02 / 0.59 %
     - yes
   * - A4
     - the self-biased loop's stability was not shown
     - medium
     - none needed: the loop gain stays below 0.8 with no peaking
     - row ``loop_gain``, now in the locked table, the loop broken at VNG (benches/loop_gain.sp says why
       there): 0.603 / 0.598 / 0.615 (limit 0.8), each at DC; the same deck at tt printed 0.59 at 1 MHz and
       0.16 at 10 MHz; on pudgem_lv 0.555 / 0.546 / 0.569
     - yes
   * - A5
     - startup_dc reached some sweep points only by ngspice's transient fallback
     - medium
     - the probes force VPG and VPC through 25 kohm, which follows the start-up latch's S-shaped curve
       without folds (doc/notes/bench-transient-op.md)
     - row ``startup_dc``: no transient fallback in the 30 runs; some points, at the fold that the
       dead-core detector adds, are reached by gmin stepping rather than from the preceding point (in the
       run above 47 at tt, 82 at slow_cold and 40 at fast_hot, over 10 seeds of about 2,650 points each)
     - yes (no fallback); the gmin-stepped points stand as described

# Pudgem

Pudgem is a constant-gm bias generator for an image-sensor column readout on IHP SG13G2. It sinks four
cascoded currents of 10 uA (at the typical corner) into column amplifiers whose inputs sit at 1.0 V, from a
3.0-3.6 V analog rail that it shares with the sensor's digital logic, over -40 to 125 C. Its figure of merit
is gm·R, held within 10% over process, supply and temperature. A self-biased beta-multiplier core with a 1:4
NMOS pair, an rppd source resistor and cascoded PMOS mirrors sets the current. A disconnecting start-up pulls
the PMOS gate rail (and the cascode rail) down from the zero-current state, and then shuts itself fully off.
All devices are sg13_hv MOS, rppd and cap_cmim. EN high runs; EN low parks every rail and leaves leakage only.
Four static trim pins (TRIM3..TRIM0) scale the outputs together in steps of 1/33 (3.03 %) from -21 % to +24 %
by steering segments of the bank's copy, so a part can be set to 10 uA at test; code 7 is the untrimmed
current, and every row of the specification is taken there.

The whole generator is on transistors (hand-written SPICE), with a bench for every row of the specification
and signoff in CI. All three blocks are drawn by short klayout.db scripts with the kit's PCells
(layout/pudgem_core.py, pudgem_casbias.py, pudgem_outbank.py; their pictures are doc/pudgem_*_layout.png),
each signed off alone (signoff/pudgem_core.toml, pudgem_casbias.toml, pudgem_outbank.toml: DRC, LVS and a
row of its own), and every row of signoff/pudgem.toml simulates the three layouts extracted; the routes
between the blocks are estimates in the top cell. A Python model of the errors and noise
(model/pudgem_model.py) takes its numbers from block simulations at each corner and is held to the
transistors by the model row. **The datasheet is [doc/datasheet.rst](doc/datasheet.rst)**: pins, the
electrical table over the corners, the modes, the curves and the records too long for CI. What is not met
is listed in signoff/pending.

## Pins (top cell `pudgem`, spice/pudgem.spice)

| pin | kind | use |
|---|---|---|
| VDD | supply | 3.0-3.6 V analog rail, shared with digital logic (it carries ripple) |
| VSS | ground | substrate and every NMOS bulk |
| EN | input, 0/VDD CMOS | high runs; low parks VPG and VPC at VDD and VNG, VNC, VNB at VSS |
| TRIM0..TRIM3 | inputs, 0/VDD CMOS, static | trim code, TRIM3 the most significant; 7 (0111) is the untrimmed current; each pin passes two inverters in the bank and steers one segment of the copy (no switch on any rail of the core or the cascode bias) |
| OUT1..OUT4 | output | cascoded NMOS sinks; each drives a column-amplifier load held near 1.0 V |

The current follows the constant-gm law (gm·R fixed, so I ∝ 1/(µ·Cox·R²)). At code 7 it is untrimmed and taken
as drawn, as the specification takes every figure. In the run named below, OUT1 settled from 9.85 to 10.04 uA
over the tt seeds, from 7.57 to 7.74 uA over the slow_cold seeds and from 14.44 to 14.69 uA over the fast_hot
seeds (`i_final_ua` of startup_step); with no mismatch draw it is 9.94 uA at tt (the iout row, -0.61 %).

## Block diagram

```
EN ──►┌────────────────────┐ VPG ─────────────►┌────────────────┐
      │ pudgem_core        │ VNG ─────────────►│ pudgem_casbias │
      │  beta multiplier   │◄──────────── VPC ─┤  wide-swing    │
      │  1:4 NMOS, rppd,   │ ENB ─────────────►│  cascode bias  ├─ VNC ─┐
      │  cascoded PMOS,    │ ENI ─────────────►└────────────────┘       │
      │  start-up, EN buf. │ VPG, VPC, ENB ──►┌─────────────────────────┐ │
      └──┬─────────────────┘                  │ pudgem_outbank          │◄┘
         │ SUD                                │  PMOS copy 1:2 -> NMOS  ├──► OUT1..OUT4
     wire in the top cell (benches: 0 V probe)│  (26/33 fixed + 4 trim  │    (column loads
         │                                    │  segments, steered)     │     at 1.0 V)
        VSS                     TRIM0..3 ────►│  4 cascoded NMOS sinks  │
                                              │  cmim: VPG,VPC to VDD;  │
                                              │        VNB,VNC to VSS   │
                                              └─────────────────────────┘
```

- **pudgem_core** (spice/pudgem_core.spice): MN1 (30u/8u diode) and MN2 (four separate 30u/8u units) with
  RS (7.2 kohm rppd, four strips) set 20 uA a branch. MP1/MP2 (48u/4u) under cascodes MP1C/MP2C (40u/1u, on
  VPC); the PMOS diode runs through MP2C. Start-up: MSP (a 1:10 copy on VPG) under its own cascode on VPC
  feeds VX into MSN, a small, long diode. While the core is off, VX is low and MPD pulls VPG down and MPDC
  pulls VPC down, both through SUD. Once the core runs, VX rises and both pull-downs turn off. A dead-core
  detector (a 1/5 copy of MN1 against a ~1 uA pull-up) resets VX whenever VNG falls, so a core that dies
  from the running state starts again at once. EN passes an inverter (ENB) and a buffer (ENI): every park
  switch, here and in the cascode bias, acts at that one threshold, on VPG, VPC, VNG and VX.
- **pudgem_casbias** (spice/pudgem_casbias.spice): 2.5 uA branches. VPC comes from an NMOS copy of VNG into a
  diode-connected PMOS of 1/17 the cascode's density; VNC from a cascoded PMOS copy into a diode-connected
  NMOS of 1/22 the output cascode's density. Drawn with each copy between dummies of its own size.
- **pudgem_outbank** (spice/pudgem_outbank.spice): a 10 uA PMOS copy into the NMOS reference MNR (60u/12u),
  which is diode-connected through its cascode MNRC (17u/1u, 0.85 of the sinks' cascode so that it keeps its
  margin at code 0). It feeds four MO_k (60u/12u) under MOC_k (20u/1u), each its own instance. The copy is a
  fixed part XMPO (26/33 of it) and four binary segments of 1, 2, 4 and 8 x 1/33, built from one 2.80u/4u
  unit finger (in parallel, alone, or two and four in series), each under its own cascode and always on. A
  PMOS differential pair on each segment's cascode drain steers it into MNR (bit 1) or dumps it to VSS
  (bit 0); each TRIM pin passes two inverters, so both sides of a pair switch at one threshold, and a pin
  between the levels only splits its segment. The copy draws 41/33 of 10 uA whatever the code. Decoupling:
  2 pF on VPG and on VNB, 0.39 pF on VPC and on VNC. Drawn with the reference and the sinks in halves in a
  two-row common centroid, the fixed copy and the segments' units in one matched row with one centroid,
  the steering pairs and inverters beside it, and the cmim plates beside the arrays (no plate over part of
  a matched array: design review R19).
- **pudgem** (spice/pudgem.spice): the three blocks wired, with estimates of the routes between them (VPG
  and VPC over a VDD shield) until the top level is drawn.

Each device's size has its reason beside it in the netlist. Design failures met on the way, with their causes
and fixes, are in doc/notes/. doc/design_review.rst is the project's table of design-review findings, each with
the test or run that shows it closed.

## Results

<!-- results:begin -->
Figures of the CI run of 2026-12-27 on commit 9212fc5 (`bash .ci/run` from a clean clone beside ../shared with an empty HOME, which calls `make test`: signoff 1.6c, ngspice-45, `signoff run` on the eight configurations at once, 51 min 9 s on 8 cores; pudgem and its three drawn blocks SIGNOFF PASS, pudgem_lv SIGNOFF OPEN with its model row pending, its core and cascode bias SIGNOFF PASS and its bank SIGNOFF OPEN with its own copy row pending; every planted fault caught); every row at trim code 7 but the trim rows; each cell is the worst at that corner over its mismatch seeds or its supply and temperature points (`*`: outside the limit).

| row | limit | tt | slow_cold | fast_hot | netlists | status |
|---|---|---|---|---|---|---|
| iout: Settled current of each output at typical, deviation of the worst output from 10 uA | -2 to 2 % | -0.6104 | - | - | core, casbias, outbank extracted | met |
| startup_step: Start-up after 1 ns supply steps, power-on and brown-out | <= 5 us | 1.171 | 1.58 | 1.176 | core, casbias, outbank extracted | met |
| startup_ramp10: Start-up on a 10 us supply ramp | <= 5 us | 0 | 0 | 0 | core, casbias, outbank extracted | met |
| startup_ramp100: Start-up on a 100 us supply ramp | <= 5 us | 0 | 0 | 0 | core, casbias, outbank extracted | met |
| startup_enable: Start-up when EN rises with the supply already up | <= 5 us | 1.256 | 1.562 | 1.276 | core, casbias, outbank extracted | met |
| startup_forced: Start-up from the PMOS gate rail forced to VDD and the NMOS gate rail to ground | <= 5 us | 1.262 | 1.542 | 1.226 | core, casbias, outbank extracted | met |
| startup_dc: Operating points found by a DC sweep of the start-up node: only the intended one | = 1 | 1 | 1 | 1 | core, casbias, outbank extracted | met |
| pulldown: Start-up pull-down device current after settling, at 125 C (and -40 C) | <= 50 nA | 0.1186 | 0.1196 | 0.1155 | core, casbias, outbank extracted | met |
| gmr: gm*R of a replica NMOS, deviation from its value at tt, 3.3 V, 27 C | -10 to 10 % | -3.266 | -3.908 | 2.977 | core, casbias, outbank extracted | met |
| linereg: Output current change from VDD 3.0 V to 3.6 V | <= 1 % | 0.6131 | 0.6973 | 0.4699 | core, casbias, outbank extracted | met |
| psr: Output ripple for 100 mVpp at 1 MHz on VDD through 1 ohm, share of DC | <= 2 % | 0.6864 | 0.8553 | 0.4953 | core, casbias, outbank extracted | met |
| iq: Own supply current at the VDD pin, outputs excluded | <= 70 uA | 60.01 | - | - | core, casbias, outbank extracted | met |
| loop_gain: Core loop gain, broken at VNG: peak magnitude over 1 Hz to 1 GHz | <= 0.8 | 0.6032 | 0.5983 | 0.6153 | core, casbias, outbank extracted | met |
| model: Python model against transistors: output current error | <= 3 % | 0.0205 | 0.0406 | 0.0393 | core, casbias, outbank extracted | met |
| noise: Output current noise at 10 kHz, from .noise | <= 3 pA/rtHz | 4.204 * | 3.491 * | 5.415 * | core, casbias, outbank extracted | missed (stretch) |
| mismatch: Output-to-output mismatch, sigma of (I1 - I2)/mean | <= 0.5 % | 0.3177 | - | - | core, casbias, outbank extracted | met (stretch) |
| headroom: Least saturation margin Vds - Vdsat of every stacked device (design review R1, R3) | >= 0.05 V | 0.07351 | 0.05936 | 0.05428 | core, casbias, outbank extracted | met |
| startup_forced_vpc: Start-up from VPG forced low with VPC at VDD and VNG at VSS (a start-up that sensed VPG alone would stop here) | <= 5 us | 1.083 | 1.177 | 1.02 | core, casbias, outbank extracted | met |
| startup_upset: Start-up after VPG, VNG and VPC, alone and together, are forced from the running state for 50 ns to 1 us (design review R11, R13) | <= 5 us | 1.347 | 1.437 | 1.386 | core, casbias, outbank extracted | met |
| trim_range_0: Trim reach down: every output at code 0 against code 7, 100 x (I(0)/I(7) - 1), the least reach of the four; covers the untrimmed spread over the kit's corners (12.13 uA at ss, resistors bcs) with mismatch and a margin | <= -19 % | -20.86 | -20.92 | -20.79 | core, casbias, outbank extracted | met |
| trim_range_15: Trim reach up: every output at code 15 against code 7, 100 x (I(15)/I(7) - 1), the least reach of the four; covers the untrimmed spread (8.30 uA at ff, resistors wcs) with mismatch and a margin | >= 22 % | 23.77 | 23.84 | 23.68 | core, casbias, outbank extracted | met |
| trim_step: Trim steps over one run that walks the codes 0 to 15: the step farthest from the run's mean step (I(15) - I(0))/15, over the 15 steps and the four outputs, in mean steps (monotonic, DNL within half a step) | 0.5 to 1.5 | 0.8963 | 0.8795 | 0.9132 | core, casbias, outbank extracted | met |
| trim_change: Trim code changed while running, all four pins at once with 1 ns edges, 7 -> 0 -> 15 -> 7: every output within 1% of the new code's steady value, from the change | <= 5 us | 0.546 | 0.5977 | 0.5055 | core, casbias, outbank extracted | met |
| trim_change_pd: Trim code changed while running (as trim_change): the start-up pull-down's current at its largest, from settling through the three changes, so the core never re-enters start-up | <= 50 nA | 1.783 | 1.067 | 1.539 | core, casbias, outbank extracted | met |
| trim_dc_core: Each trim pin in turn held from 0 V to VDD (50 mV points of a 50 mV/us ramp), the others at code 7: the core's rails VPG and VNG, largest peak-to-peak (design review R15) | <= 1 mV | 0.1386 | 0.06663 | 0.1942 | core, casbias, outbank extracted | met |
| trim_dc_monotonic: Each trim pin in turn held from 0 V to VDD (as trim_dc_core): OUT1's largest excursion against the rise that the pin gives (a fall, or beyond either code's value), share of that pin's step; the transient's own resolution is ~0.1% | <= 1 % | 0.3772 | 0.3005 | 0.199 | core, casbias, outbank extracted | met |
| gmr_trim: gm*R of the replica NMOS at trim codes 0 and 15, each against its own code's value at tt, 3.3 V, 27 C, the one farther from 0 (design review R18) | -10 to 10 % | -3.266 | -3.908 | 2.977 | core, casbias, outbank extracted | met |
| core_startup: The core alone: its branch current within 1% of final after a 1 ns supply step | <= 5 us | 0.666 | 0.6387 | 0.7017 | core extracted, alone | met |
| casbias_alone: The cascode bias alone, on stand-ins of the core's mirror and the bank's stacks: least Vds - Vdsat of a device that VPC or VNC biases or sits under (design review R1, R3). VPC and VNC each have a window, not a level: too near their rail starves the cascodes that the core's and the bank's diodes run through, too far from it the mirrors and sinks below them; 50 mV is the margin the whole generator's headroom row holds. | >= 0.05 V | 0.1103 | 0.08868 | 0.09184 | casbias extracted, alone | met |
| outbank_copy: The bank alone, fed as the core feeds it (MP2 under MP2C as drawn; the cascode bias's levels at each corner): worst output's deviation from half the reference current. Limit: half the iout row's 2%, the other half left to the core's own law | -1 to 1 % | -0.03774 | 0.1301 | -0.2171 | outbank extracted, alone | met |
<!-- results:end -->

CI's time on this 8-core machine: the run above took 51 min 9 s, every configuration at once (`make signoff`),
with both variants on their extracted blocks, over the 30 minutes that CI aims at. The same command took 24 min
24 s on commit e9f0ad3, whose pudgem sources are those of the run above and whose pudgem rows read the same;
pudgem's rows alone took 2,214 s of the run above, more than that whole run, so the machine ran slower than
then.

pudgem's core was redrawn for the wires in series with RS (design review R29: 148 ohm, 2.06 % of RS, before;
2.10 ohm after, doc/notes/layout-rs-series-wires.md), which no simulation sees (extraction is capacitance only):
against the CI run of commit aabbb91, iout and headroom read the same and the start-up rows move by at most
0.02 us (ns carries twice its wire capacitance). startup_enable powers up parked and dips EN to 0.6 and 0.5 of
vdd (design review R24; doc/notes/bench-enable-parked-op.md); startup_dc sets SPICE's customary gmin at every node
(doc/notes/bench-startup-dc-gmin.md), with the same count. loop_gain is a row of the locked table.

iout, iq and mismatch are rows at tt alone, as the locked table sets them; every other row is run at all three
corners: `tt` (tt, 3.3 V, 27 C), `slow_cold` (ss, 3.0 V, -40 C, res/cap wcs) and `fast_hot` (ff, 3.6 V,
125 C, res/cap bcs). The start-up rows run 10 fixed mismatch seeds at each corner. The pull-down row runs at
-40 and 125 C and at 3.0 and 3.6 V at each corner, and the gm·R row at every combination of 3.0/3.3/3.6 V
and -40/27/125 C. The benches feed VDD through 1 ohm and drive EN and the trim pins from logic outputs
(the variant include's logic driver, benches/pudgem.inc), EN tied high where an integrator ties it and the trim
pins at code 7 (benches/trim_pins.inc); startup_forced and startup_enable also start from the running state
(a rail force, EN dips), and the project row startup_upset forces each rail from it (design review
R11-R13). The model row runs the Python model's block simulations and the whole generator at each corner
(benches/model.py). The headroom row covers trim codes 0, 7 and 15 (design review R17).

The trim rows are the project's own, at every corner (design review R15-R18): `trim_range_0`, `trim_range_15`
and `trim_step` from one run that walks the codes 0 to 15 (benches/trim_walk.sp, 10 seeds); `trim_change`
and `trim_change_pd`, all four pins switched at once while running, 7 -> 0 -> 15 -> 7, with the start-up
pull-down read throughout (benches/trim_change.sp, 10 seeds); `trim_dc_core` and `trim_dc_monotonic`, each
pin held from 0 V to VDD at 50 mV points (benches/trim_dc.sp); `gmr_trim`, gm·R at codes 0 and 15 against
each code's own value at tt, 3.3 V, 27 C (benches/gmr.py biases its replica from MN1's own current).
Planted faults, each caught in that run: XMSN drawn ten times too short (pulldown row), the fixed part of
the bank's PMOS copy drawn at its cascode's width (model row), trim segments 3 and 2 swapped (trim_step row)
and a slip in RS's layout table (LVS).

The datasheet (doc/datasheet.rst) carries the records too long for CI: the current over temperature on
transistors beside the model, every trim code at each corner beside the model (`make trim-sweep`), the
trimmed current over the kit's corners (`make trim-accuracy`), the start-up rows over 300 seeds (before the
trim), the model's noise spectrum and mismatch, and the mismatch record at slow_cold and fast_hot (`make
mismatch-corners`, doc/notes/mismatch-corners.md). An earlier record, on earlier design sources: `make
crossings` (nine crossings of process, supply, temperature and passives; doc/notes/crossings.md). The noise
row's five attempts are in doc/attempts/noise_attempt1.md to noise_attempt5.md, one record each, beside their
summary doc/attempts/noise.md; the locked limits mark the row out of reach.

## The 1.2 V variant, pudgem_lv

pudgem_lv is the same generator on the kit's low-voltage MOS (sg13_lv_nmos, sg13_lv_pmos; rppd and cap_cmim as
pudgem's) for a 1.2 V rail: VDD 1.08 to 1.32 V, -40 to 125 C, the same pins in the same order, the same trim and
the same four 10 uA sinks into column loads held at 1.0 V, and an added row: each output within 1 % with its pin
at 0.4 V (a 1.2 V column amplifier's tail). Its cell names differ from pudgem's, so both can sit on one chip. Its
three blocks are drawn by short klayout.db scripts with the kit's sg13_lv PCells (layout/pudgem_lv_core.py,
pudgem_lv_casbias.py, pudgem_lv_outbank.py, on the same row library as pudgem's, in its lv family: no
ThickGateOx, a contact head on 0.13 um gates), each signed off alone (signoff/pudgem_lv_core.toml,
pudgem_lv_casbias.toml, pudgem_lv_outbank.toml: DRC, LVS and a row of its own); its rows are the locked
signoff/pudgem_lv.limits.toml, run by signoff/pudgem_lv.toml on the same benches as pudgem, every one on the
three layouts extracted.

| block | drawn | area | matching |
|---|---|---|---|
| pudgem_lv_core | ![core](doc/pudgem_lv_core_layout.png) | 155.97 x 72.00 um (11,230 um2) | MN1 and MN2's four units in one common-centroid row with a dummy at each end, MN1C and MN2K beside it; MP1 and MP2 interdigitated between dummies, MP1C and MSP beside them; RS's four strips between dummy strips; MN2's common source and RS's foot on wide straps with via arrays, meeting MN1's source at one VSS point (1.38 ohm in series with RS, 0.038 %: doc/notes/layout-rs-series-wires.md) |
| pudgem_lv_casbias | ![casbias](doc/pudgem_lv_casbias_layout.png) | 76.09 x 41.10 um (3,127 um2) | each copy of the core (XMNV, XMPCP, XMPCC) between dummies of its own size; a substrate tie strip over XMNV and over each of its dummies, all three alike, since their 16 um length puts XMNV's middle 25 um from the row's tap columns (LU.b) |
| pudgem_lv_outbank | ![outbank](doc/pudgem_lv_outbank_layout.png) | 212.95 x 161.26 um (34,340 um2) | MNR and MO1..MO4 as four quarters each in a 2-D common centroid with dummies, the cascodes in their own row; the fixed copy's fingers and the segments' units in one row mirrored about one centroid; the cmim plates beside the arrays |

Every device is drawn with the fingers its netlist gives (tests/lv_fingers.py reads the extracted netlists
after signoff: LVS adds parallel fingers, so it can't tell a 20 um finger from two of 10 um).

- **pudgem_lv_core** (spice/pudgem_lv_core.spice): MN1 (40u/4u in four 10u fingers) a plain diode and MN2 four
  such units over RS (4 x 0.9 kohm rppd), 20 uA a branch at tt. MN2 works under a cascode on VNC, which holds its
  drain against the supply (design review R21); MN1's cascode sits over its plain diode in triode. MP2 (80u/2u) is
  a plain diode on VPG (R22) and MP1 works under its cascode on VPC. The start-up is pudgem's: a 1:10 copy into a
  stacked sense diode (one device in strong inversion over one in weak inversion, so that VX holds the pull-down
  off both cold and hot: R7, R23), pull-downs on VPG and VPC through an EN switch to SUD, the ~1 pF hold on VX,
  the dead-core detector, and EN through an inverter and a buffer.
- **pudgem_lv_casbias** (spice/pudgem_lv_casbias.spice): VPC from a ~1:8 NMOS copy of VNG into one strongly
  inverted PMOS diode (W/L 0.33: VDD - VPC 0.69 to 0.71 V at the three corners, 0.57 to 0.79 V over the
  crossings); VNC from a cascoded 1:8 PMOS copy of VPG into two
  stacked NMOS diodes. VNC serves the bank's sink cascodes and the core pair's cascodes.
- **pudgem_lv_outbank** (spice/pudgem_lv_outbank.spice): the 10 uA PMOS copy (a fixed 26/33 and four segments of
  one 4.78u/2u unit finger, each under its own cascode on VPC, steered by PMOS pairs as in pudgem) into MNR, a
  plain diode (R22); four MO_k (80u/12u) under MOC_k (40u/0.5u) on VNC; 2 pF on VPG and VNB, 0.39 pF on VPC and
  VNC.
- **pudgem_lv** (spice/pudgem_lv.spice): the three blocks wired, with route estimates as pudgem's.

Every sg13_lv device is drawn in fingers of at most 10 um (R20: the low-voltage model does not scale past that);
tests/test_lv_netlists.py refuses a wider finger and any sg13_hv device in the variant's cells. The benches are
pudgem's: a deck takes its device under test, the logic drivers of its pins and the names its scripts look for
from the variant include that the configuration chooses (benches/pudgem.inc, benches/pudgem_lv.inc; `[spice]
include`), and its supply range from the corner's vmin and vmax; every level is written against the supply (R24;
doc/notes/bench-variant-include.md). The variant's corners are `tt` (tt, 1.2 V, 27 C), `slow_cold` (ss, 1.08 V,
-40 C, wcs) and `fast_hot` (ff, 1.32 V, 125 C, bcs). Planted faults: the start-up's upper sense diode drawn ten
times too short in netlist and layout alike (tests/faults/lv_startup_msn_short.patch), caught by the pulldown row;
and in the layout, the sink MO1 drawn in four 20 um fingers where eight of 10 um were meant
(tests/faults/lv_outbank_sink_finger.patch), which LVS passes and the iout row catches.

<!-- results-lv:begin -->
Figures of the CI run of 2026-12-27 on commit 9212fc5 (`bash .ci/run` from a clean clone beside ../shared with an empty HOME, which calls `make test`: signoff 1.6c, ngspice-45, `signoff run` on the eight configurations at once, 51 min 9 s on 8 cores; pudgem and its three drawn blocks SIGNOFF PASS, pudgem_lv SIGNOFF OPEN with its model row pending, its core and cascode bias SIGNOFF PASS and its bank SIGNOFF OPEN with its own copy row pending; every planted fault caught); every row at trim code 7 but the trim rows; each cell is the worst at that corner over its mismatch seeds or its supply and temperature points (`*`: outside the limit).

| row | limit | tt | slow_cold | fast_hot | netlists | status |
|---|---|---|---|---|---|---|
| iout: Settled current of each output at typical, deviation of the worst output from 10 uA | -2 to 2 % | -1.241 | - | - | core, casbias, outbank extracted | met |
| startup_step: Start-up after 1 ns supply steps, power-on and brown-out | <= 5 us | 1.133 | 2.495 | 0.7971 | core, casbias, outbank extracted | met |
| startup_ramp10: Start-up on a 10 us supply ramp | <= 5 us | 0 | 1.562 | 0 | core, casbias, outbank extracted | met |
| startup_ramp100: Start-up on a 100 us supply ramp | <= 5 us | 0 | 0 | 0 | core, casbias, outbank extracted | met |
| startup_enable: Start-up when EN rises with the supply already up | <= 5 us | 1.13 | 2.929 | 0.9081 | core, casbias, outbank extracted | met |
| startup_forced: Start-up from the PMOS gate rail forced to VDD and the NMOS gate rail to ground | <= 5 us | 1.12 | 2.467 | 0.8045 | core, casbias, outbank extracted | met |
| startup_dc: Operating points found by a DC sweep of the start-up node: only the intended one | = 1 | 1 | 1 | 1 | core, casbias, outbank extracted | met |
| pulldown: Start-up pull-down device current after settling, at 125 C (and -40 C) | <= 50 nA | 0.8219 | 0.4715 | 2.353 | core, casbias, outbank extracted | met |
| gmr: gm*R of a replica NMOS, deviation from its value at tt, 1.2 V, 27 C | -10 to 10 % | -1.742 | -1.526 | -2.117 | core, casbias, outbank extracted | met |
| linereg: Output current change from VDD 1.08 V to 1.32 V | <= 1 % | 0.6537 | 0.7696 | 0.5479 | core, casbias, outbank extracted | met |
| psr: Output ripple for 100 mVpp at 1 MHz on VDD through 1 ohm, share of DC | <= 2 % | 1.218 | 1.885 | 0.7246 | core, casbias, outbank extracted | met |
| iq: Own supply current at the VDD pin, outputs excluded | <= 70 uA | 55.9 | - | - | core, casbias, outbank extracted | met |
| loop_gain: Core loop gain, broken at VNG: peak magnitude over 1 Hz to 1 GHz | <= 0.8 | 0.5566 | 0.5482 | 0.5705 | core, casbias, outbank extracted | met |
| model: Python model against transistors: output current error | <= 3 % | - | - | - | core, casbias, outbank extracted | not measured (pending) |
| noise: Output current noise at 10 kHz, from .noise | <= 3 pA/rtHz | 10 * | 7.758 * | 13.92 * | core, casbias, outbank extracted | missed (stretch) |
| mismatch: Output-to-output mismatch, sigma of (I1 - I2)/mean | <= 0.5 % | 0.2696 | - | - | core, casbias, outbank extracted | met (stretch) |
| headroom: Least saturation margin Vds - Vdsat of every stacked device (design review R1, R3) | >= 0.05 V | 0.0705 | 0.07121 | 0.08161 | core, casbias, outbank extracted | met |
| startup_forced_vpc: Start-up from VPG forced low with VPC at VDD and VNG at VSS (a start-up that sensed VPG alone would stop here) | <= 5 us | 1.013 | 2.323 | 0.4071 | core, casbias, outbank extracted | met |
| startup_upset: Start-up after VPG, VNG and VPC, alone and together, are forced from the running state for 50 ns to 1 us (design review R11, R13) | <= 5 us | 0.915 | 1.477 | 0.9604 | core, casbias, outbank extracted | met |
| trim_range_0: Trim reach down: every output at code 0 against code 7, 100 x (I(0)/I(7) - 1), the least reach of the four; pudgem's limit, which covers this variant's untrimmed spread over the kit's corners too (11.65 uA at ss, resistors bcs: sweeps/lv_spread.toml) | <= -19 % | -20.33 | -20.26 | -20.14 | core, casbias, outbank extracted | met |
| trim_range_15: Trim reach up: every output at code 15 against code 7, 100 x (I(15)/I(7) - 1), the least reach of the four; pudgem's limit, which covers this variant's spread too (8.61 uA at ff, resistors wcs: sweeps/lv_spread.toml) | >= 22 % | 23.1 | 23.1 | 22.89 | core, casbias, outbank extracted | met |
| trim_step: Trim steps over one run that walks the codes 0 to 15: the step farthest from the run's mean step (I(15) - I(0))/15, over the 15 steps and the four outputs, in mean steps (monotonic, DNL within half a step) | 0.5 to 1.5 | 1.098 | 1.143 | 0.9365 | core, casbias, outbank extracted | met |
| trim_change: Trim code changed while running, all four pins at once with 1 ns edges, 7 -> 0 -> 15 -> 7: every output within 1% of the new code's steady value, from the change | <= 5 us | 0.6536 | 0.6627 | 0.6569 | core, casbias, outbank extracted | met |
| trim_change_pd: Trim code changed while running (as trim_change): the start-up pull-down's current at its largest, from settling through the three changes, so the core never re-enters start-up | <= 50 nA | 10.12 | 6.194 | 18.27 | core, casbias, outbank extracted | met |
| trim_dc_core: Each trim pin in turn held from 0 V to VDD (50 mV points of a 50 mV/us ramp), the others at code 7: the core's rails VPG and VNG, largest peak-to-peak (design review R15) | <= 1 mV | 0.01172 | 0.0008377 | 0.06571 | core, casbias, outbank extracted | met |
| trim_dc_monotonic: Each trim pin in turn held from 0 V to VDD (as trim_dc_core): OUT1's largest excursion against the rise that the pin gives (a fall, or beyond either code's value), share of that pin's step; the transient's own resolution is ~0.1% | <= 1 % | 0.1159 | 0.5005 | 0.0616 | core, casbias, outbank extracted | met |
| gmr_trim: gm*R of the replica NMOS at trim codes 0 and 15, each against its own code's value at tt, 1.2 V, 27 C, the one farther from 0 (design review R18) | -10 to 10 % | -1.742 | -1.526 | -2.117 | core, casbias, outbank extracted | met |
| compliance: Each output with its pin at 0.4 V against its value at 1.0 V, the worst output's change | -1 to 1 % | -0.816 | -0.9037 | -0.7517 | core, casbias, outbank extracted | met |
| lv_core_startup: The core alone, with the cascode bias's schematic for VPC and VNC: its branch current within 1% of final after a 1 ns supply step | <= 5 us | 0.3485 | 0.821 | 0.357 | core extracted, alone | met |
| casbias_alone: The 1.2 V cascode bias alone, on stand-ins of the core's mirror and pair and of the bank's copy and sinks: least Vds - Vdsat of a device that VPC or VNC biases or sits under (design review R1, R3). 50 mV is the margin the whole generator's headroom row holds. | >= 0.05 V | 0.0982 | 0.09191 | 0.124 | casbias extracted, alone | met |
| outbank_copy: The bank alone, fed as the core feeds it (MP2 a plain diode; the cascode bias's levels at each corner): worst output's deviation from half the reference current. Limit: half the iout row's 2%, the other half left to the core's own law | -1 to 1 % | 3.204 * | 1.816 * | 5.123 * | outbank extracted, alone | missed |
<!-- results-lv:end -->

Open on this variant, each in signoff/pending with its figures:
- the model row: model/ carries pudgem's structure only, and pudgem_lv.toml has no model bench yet;
- the noise stretch row, recorded as out of reach (three attempts in doc/attempts/lv_noise_attempt1.md to
  lv_noise_attempt3.md with their summary doc/attempts/lv_noise.md, none kept: the best reached 5.65 / 4.53 /
  7.39 pA/rtHz; 81 % of the noise is the PMOS mirror's flicker);
- the bank's own row (outbank_copy of signoff/pudgem_lv_outbank.toml, so that configuration ends SIGNOFF OPEN):
  alone, the bank copies 1.8 to 5.1 % above half its reference (the table above), since MNR is a plain diode while VNC holds the
  sinks' drains ~0.1 V higher; the whole generator meets its rows, the core running ~4 % under its 20 uA at tt
  (doc/notes/lv-outbank-layout-copy-row.md);
- the crossings outside the locked corners (`make crossings VARIANT=lv`, doc/notes/crossings.md): 93 of 98 runs
  met on the extracted blocks; at three crossings with slow NMOS at 1.08 V the cascode bias's XMPCC keeps -33 to
  38 mV of its 50 mV and compliance reads -1.08 % and -1.01 %: VNC, two stacked NMOS diodes, follows the NMOS
  corner twice (doc/notes/lv-crossings-vnc-process.md).

Met with little margin, its cause not traced: supply rejection on the extracted blocks reads 1.22 / 1.88 /
0.72 % (the table above) against 0.83 / 1.32 / 0.49 % on the schematics (`signoff run signoff/pudgem_lv.toml`
on the schematics of commit 5096391; limit 2; design review E1).

Two records outside CI (sweeps/lv_spread.toml; the datasheet's section on the variant, on the schematics of
commit 26df0a3 and 64c8c0c): untrimmed at 27 C and 1.2 V the outputs span 8.61 to 11.65 uA over the kit's
process and resistor corners, inside the trim's reach; in power-down a parked sink leaks 0.52 uA at ff, 125 C
(8.8 nA at tt).

## Known issues

Breaches of the kit's rules or of the project's own limits that `signoff run` does not show are listed here by
the name they carry (NAME:CHECK:ITEM), each with its state and the check that shows it; a miss among them stays
here, with its figure, and not in signoff/pending. None is open.

| name | rule | state | shown by |
|---|---|---|---|
| pudgem_lv_casbias:drc:pudgem_lv_casbias/LU.b | the kit's LU.b: each part of N+ active outside the N-well within 20 um of a substrate tie | met: a tie strip over XMNV and over each of its dummies; 0 findings on all six drawn blocks in the CI run named under Results | tests/latchup.py in `make test`; the kit's KLayout deck, which signoff's drc runs, flags an N+ area under LU.b only when no part of it comes within 20 um of a tie, so it passes a long device tied near its ends alone |

## Set-up

Needs: ngspice (45), KLayout (0.30), the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, and python3 with numpy,
pytest and matplotlib (`python3 -m pip install -r requirements.txt`).

    make run     # power the generator up at tt: the four settled output currents, start-up time, supply current
    make test    # unit tests of the measurement scripts and the model, the layouts, then `signoff run` on each
                 # configuration in signoff/ (all eight at once, each into build/signoff-logs/NAME.log, printed
                 # whole when all have ended), the 1.2 V run's decks read for hv devices and 3.3 V levels
                 # (tests/lv_run_decks.py), the 1.2 V blocks' extracted fingers against their schematics
                 # (tests/lv_fingers.py), every drawn block's N+ active within 20 um of a substrate tie
                 # (tests/latchup.py, LU.b over every part of an area), then the pending list
    make layout  # both variants' six blocks' GDS from their scripts (build/gds/); make layout-png their pictures

Records too long for CI (make targets; each writes what it ran beside its result):

    make crossings         # each block's shortest bench at the crossings of sweeps/crossings.toml;
                           # VARIANT=lv: pudgem_lv's at those of sweeps/lv_crossings.toml
    make mismatch-corners  # mismatch at slow_cold and fast_hot (30 seeds), gm*R over 10 seeds
    make datasheet-plots   # the datasheet's curves, in order: make temp-sweep (OUT1..4 over -40..125 C in 5 C
                           # steps at 3.0/3.3/3.6 V on transistors), make model-records (the model over the
                           # same points, its noise spectra and 10,000 mismatch draws), make curves (start-up,
                           # gm*R, supply rejection, compliance, noise, power-down); doc/curve_*.png,
                           # doc/records/temp_sweep.csv
    make startup-seeds     # the start-up rows with 300 mismatch seeds at each corner (hours):
                           # doc/records/startup_seeds.md, doc/startup_seeds.png
    make trim-sweep        # all 16 trim codes at each corner on transistors beside the model:
                           # doc/records/trim.csv, doc/curve_trim.png
    make trim-accuracy     # the trim walk at 27 C, 3.3 V over the kit's process and resistor corners, each
                           # part's code chosen as a tester would: doc/records/trim_accuracy.md

`signoff` is the project's sign-off tool, and the project needs it. It runs every bench at the corners,
supplies, temperatures and mismatch seeds that the locked table (signoff/pudgem.limits.toml, a copy of the
specification's) sets, and holds each figure to its limit. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending
(it exits 0, and CI passes). SIGNOFF FAIL or ERROR fails `make test` and CI. `.ci/run` installs what the run
uses and calls `make test`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | each variant's three leaf cells and the level above, hand-written SPICE: pudgem*.spice (3.3 V) and pudgem_lv*.spice (1.2 V) |
| benches/ | one plain ngspice deck a row; `gmr.py`, `headroom.py`, `model.py` (command benches); `core_startup.sp`, `casbias_alone.sp`, `outbank_alone.sp` and the 1.2 V variant's `lv_core_startup.sp`, `lv_casbias_alone.sp`, `lv_outbank_alone.sp` (each drawn block alone, for its own configuration); `colamp_load.sp` (column-amplifier load model); `pudgem.inc`, `pudgem_lv.inc` (the variant includes that the configurations choose: the generator as the decks place it, the logic output `en_driver` that drives EN and the trim pins, the names the scripts look for); `generator.inc` (both top cells, for signoff's reading of a deck); `dut.inc` (the generator, 1 ohm of supply resistance, the loads, the trim pins at code 7 by `trim_pins.inc`, the supply range's defaults); `compliance.sp` (the 1.2 V variant's outputs at 0.4 V); `startup.inc` (that, and the control block the start-up decks share); `trim_walk.sp`, `trim_change.sp`, `trim_dc.sp` (the trim rows; `trim.inc` and `trim_bits.inc` drive the pins from bit nodes) |
| benches/curves/ | the datasheet curves' decks, run by `make curves`: `psr_ac.sp` (supply rejection, 10 kHz-100 MHz), `compliance.sp` (OUT1's current against its pin voltage), `noise_spectrum.sp` (OUT1's noise, 10 Hz-10 MHz), `powerdown.sp` (supply current and output leakage with EN low) |
| benches/measure/ | start-up time (`settle.py`), supply ripple (`ripple.py`), operating-point count (`opcount.py`), the trim figures (`trim.py`), devices found by their nets and the command benches' fixture (`netlist.py`) |
| model/ | `pudgem_model.py` (the equations), `blocks.py` (the block simulations that give them their numbers at a corner), `records.py` (the model's records: a point, the noise spectrum, mismatch draws) |
| tests/ | pytest: known-answer waveforms in tests/cases/ (written by tests/cases/make_cases.py), noise-path cases run in ngspice, the model's known answers and refusals, the curve scripts' refusals of missing or unreadable runs, the 1.2 V variant's netlists (fingers at most 10 um, low-voltage MOS only) and decks (no hv device or 3.3 V level, EN dips between 0.3 and 0.7 of vdd), its drawn blocks (no ThickGateOx), the finger check's and gm·R's known answers on extraction-like netlists, headroom's device search on finger-split copies, the latch-up reach check's known answers on small layouts drawn in the test; lv_run_decks.py, lv_fingers.py and latchup.py, run after signoff; tests/faults/ (the planted faults' patches) |
| layout/ | rows.py (rows, channels and tracks, shared by the block scripts; hv and lv device families), plates.py (the banks' cmim plates and their via stacks), pudgem_core.py, pudgem_casbias.py, pudgem_outbank.py and pudgem_lv_core.py, pudgem_lv_casbias.py, pudgem_lv_outbank.py (the drawn blocks, `make layout`), plot_layout.py (their pictures, `make layout-png`) |
| signoff/ | pudgem.limits.toml (locked), pudgem.toml (cells, benches, the project's rows, three circuit faults), pudgem_core.toml, pudgem_casbias.toml, pudgem_outbank.toml (each drawn block: DRC, LVS, its own row; the core's the layout fault), pudgem_lv.limits.toml (locked), pudgem_lv.toml (the 1.2 V variant: its cells drawn, the same benches, the project's rows and compliance, its start-up fault and its layout fault), pudgem_lv_core.toml, pudgem_lv_casbias.toml, pudgem_lv_outbank.toml (each 1.2 V block: DRC, LVS, its own row), pending |
| doc/ | datasheet.rst, design_review.rst (design-review table), notes/ (design failures and records), attempts/ (recorded attempts at a missed row), records/ (the record targets' tables), results_table.py (writes both results tables), plot_curves.py, plot_model.py and plot_trim.py (the curve_*.png plots), the layout pictures |
| sweeps/ | runs outside CI and `make test`: the record targets' configurations and scripts (crossings, mismatch corners, curves, temp-sweep, model records, start-up seeds, trim-sweep, trim-accuracy; lv_spread.toml, the 1.2 V variant's untrimmed spread over the kit's corners), the noise attempts' configuration, per-device breakdown and its two scripts for degenerated cells (doc/attempts/) |

Pudgem: constant-gm bias generator, four cascoded 10 uA sinks
==============================================================

IHP SG13G2, sg13_hv MOS, rppd and cap_cmim only. Reference manual for integrators.

.. contents::
   :local:
   :depth: 1

Overview
--------

Pudgem biases the column amplifiers of an image-sensor readout. A self-biased beta-multiplier core sets a
current whose gm·R is fixed by design (a 1:4 NMOS pair and an rppd resistor, gm1·RS = 1 in square law), so
the column amplifiers' own gm, built from the same kind of device, tracks the resistor rather than the
process. Four cascoded NMOS sinks deliver the current into column-amplifier inputs held near 1.0 V. The
block runs from the sensor's 3.0-3.6 V analog rail, which it shares with digital logic, over -40 to 125 C,
and has an enable pin and a disconnecting start-up that shuts itself off once the core runs.

- Four sinks of 10 uA at typical (at code 7, untrimmed, taken as drawn), each its own instance, matched to one
  reference.
- Trim: four static pins scale the four outputs together in 16 steps of 1/33 (3.03 %), -21 % to +24 % of the
  untrimmed current, by steering segments of the bank's copy; the core and the cascode bias never see the
  code.
- gm·R of a replica NMOS within 10 % over process, supply and temperature.
- Start-up within 5 us of VDD crossing 3.0 V, from supply steps and ramps, enable, forced rails and upsets
  from the running state; no stuck state over the DC sweep of the start-up node.
- Power-down by EN: every rail parked, leakage only.
- Decoupling on every gate rail to its own supply (2 pF on VPG and VNB, 0.39 pF on VPC and VNC).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - pin
     - kind
     - description
   * - VDD
     - supply
     - 3.0-3.6 V analog rail; may carry the digital logic's ripple (rejection below)
   * - VSS
     - ground
     - substrate and every NMOS bulk; the start-up's return SUD is wired to VSS inside the top cell
   * - EN
     - input, CMOS 0/VDD
     - high: enabled; low: power-down. Drive it from a logic output on the same rail; one threshold (an
       inverter and a buffer inside) acts on every park switch, so a partial level or a glitch cannot leave
       the start-up disarmed
   * - TRIM0..TRIM3
     - input, CMOS 0/VDD, static
     - trim code, TRIM3 the most significant; code 7 (0111) is the untrimmed current (see Trim). Drive them
       from logic outputs on the same rail, or tie them. Each pin passes two inverters inside the bank; a
       pin between the levels splits its own segment between the outputs and a dump to VSS, and touches no
       other rail
   * - OUT1..OUT4
     - output, current sink
     - cascoded NMOS sinks; each into a column-amplifier input held near 1.0 V (the load model is 1.0 V
       behind 1 kohm with 1 pF at the pin)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply VDD (fed through up to 1 ohm)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - output pin voltage for the table below (column amplifier input)
     - \-
     - 0.99
     - \-
     - V
   * - EN high / low
     - VDD - 0.3
     -
     - 0.3
     - V
   * - TRIM0..TRIM3 high / low
     - VDD - 0.3
     -
     - 0.3
     - V

Electrical characteristics
--------------------------

Conditions: VDD 3.0-3.6 V, -40 to 125 C, each output into its column load (1.0 V behind 1 kohm). "min" and
"max" are the extremes over the three locked corners (tt: tt process, 3.3 V, 27 C; slow_cold: ss, 3.0 V,
-40 C, resistors and capacitors wcs; fast_hot: ff, 3.6 V, 125 C, bcs) and, where a row says so, their
supply and temperature points and mismatch seeds; "typ" is tt. Every figure is at trim code 7 (untrimmed, as
drawn) unless the row names a code.

The source column names the run:

- **T**: the CI run of commit aabbb91 on 2026-12-26 (``bash .ci/run`` from a clean clone with an empty HOME,
  which calls ``make test``; signoff 1.6c, ngspice-45): ``signoff run`` on every configuration, each row at
  its corners, start-up and trim rows over 10 fixed mismatch seeds. pudgem's three blocks are simulated from
  their extracted layouts (capacitance); SIGNOFF PASS on pudgem's four configurations. Every pudgem figure of
  this table is as in the run before it (commit fa66ba5) but startup_enable's, whose deck changed (its worst,
  1.55 us at slow_cold, stays under the table's start-up figures). pudgem's core has been redrawn since (the
  wires in series with RS, design review R29); the CI runs of commits e9f0ad3 and 9212fc5 (run L below) give
  pudgem's rows with the new core in the README's results table, the same in both (iout and headroom as here;
  start-up within 0.03 us).
- **C**: ``make curves`` on commit 11758f3 (the design sources of T), no mismatch draw, every block extracted.
- **M**: ``make model-records`` on commit 9fbca6e (the design sources of T): the Python model (block
  simulations at the corner, then its equations); marked "model".
- **R**: ``make trim-sweep`` on commit 11758f3: every code at each corner, no mismatch draw, every block
  extracted, beside the model (doc/records/trim.csv).
- **A**: ``make trim-accuracy`` on commit 11758f3: the trim walk at 27 C and 3.3 V at the kit's 15 process
  and resistor corners, no mismatch draw, every block extracted (doc/records/trim_accuracy.md).
- **S**: ``make startup-seeds`` on commit d28b113, 300 mismatch seeds a corner, before the trim: the core
  extracted, the cascode bias and the bank still schematics with estimated wire loads (see Records).

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - output current, each of OUT1..OUT4
     - settled; min slow_cold, max fast_hot, over 10 seeds
     - 7.57
     - 9.94
     - 14.69
     - uA
     - T (``i_final_ua`` of startup_step; typ: ``iout``, -0.61 % from 10 uA)
   * - trim range: OUT1..OUT4 at codes 0 and 15 against code 7
     - each corner, 10 seeds; the least reach
     - -20.79
     -
     - +23.68
     - %
     - T (rows ``trim_range_0``, ``trim_range_15``: at most -19, at least +22)
   * - trim step, in the run's mean step (I(15) - I(0))/15
     - each corner, 10 seeds, every step and output
     - 0.88
     -
     - 1.04
     -
     - T (row ``trim_step``, 0.5 to 1.5)
   * - trimmed current at 27 C, 3.3 V, worst output
     - the kit's 15 process and resistor corners, code chosen at test
     - -0.87
     -
     - +1.93
     - % from 10 uA
     - A (see Trim)
   * - gm·R of a replica NMOS, deviation from tt, 3.3 V, 27 C
     - every corner at 3.0/3.3/3.6 V and -40/27/125 C
     - -3.91
     -
     - +2.98
     - %
     - T (row ``gmr``, limit +-10; codes 0 and 15 against their own reference: row ``gmr_trim``, the same figures)
   * - line regulation, 3.0 V to 3.6 V
     - each corner
     -
     - 0.61
     - 0.70
     - %
     - T (row ``linereg``, limit 1)
   * - supply rejection: output ripple for 100 mVpp at 1 MHz through 1 ohm
     - each corner
     -
     - 0.66
     - 0.82
     - % of DC
     - T (row ``psr``, limit 2)
   * - supply rejection, worst over 10 kHz to 100 MHz
     - small signal, each corner
     -
     - 0.66
     - 0.82
     - % of DC
     - C (peak near 1 MHz)
   * - own supply current, outputs excluded
     - tt; the same at every code (the copy draws 41/33 of 10 uA)
     -
     - 60.0
     -
     - uA
     - T (row ``iq``, limit 70)
   * - start-up time, worst of every start-up row
     - supply steps, 10 and 100 us ramps, EN, forced rails, upsets; 10 seeds a corner
     -
     - 1.34
     - 1.57
     - us
     - T (limit 5; typ: worst at tt)
   * - start-up time over 300 seeds a corner
     - the specification's start-up rows, before the trim
     -
     -
     - 1.52
     - us
     - S (5,400 runs; none stuck, none failed)
   * - outputs settled after a trim code change while running
     - 7 -> 0 -> 15 -> 7, all pins at once, 10 seeds a corner
     -
     - 0.54
     - 0.60
     - us
     - T (row ``trim_change``, limit 5)
   * - start-up pull-down current once running
     - -40 and 125 C, 3.0 and 3.6 V at every corner
     -
     -
     - 0.122
     - nA
     - T (row ``pulldown``, limit 50)
   * - start-up pull-down current through trim code changes
     - each corner, 10 seeds, its largest from settling on
     -
     -
     - 1.93
     - nA
     - T (row ``trim_change_pd``, limit 50)
   * - least saturation margin of a stacked device
     - every corner, trim codes 0, 7 and 15
     - 0.054
     - 0.074
     -
     - V
     - T (row ``headroom``, at least 0.05)
   * - output compliance: lowest pin voltage with the current within 1 % of its value at 1.0 V
     - each corner
     - 0.20
     - 0.24
     - 0.31
     - V
     - C
   * - output resistance
     - pin at 0.9-1.1 V, each corner
     - 345
     - 348
     -
     - Mohm
     - C
   * - output current noise at 10 kHz
     - each corner
     - 3.49
     - 4.20
     - 5.42
     - pA/rtHz
     - T (row ``noise``, stretch 3: **missed**); model 3.49 / 4.21 / 5.44 (M)
   * - output-to-output mismatch, sigma of (I1 - I2)/mean
     - tt, 30 seeds
     -
     - 0.32
     -
     - %
     - T (row ``mismatch``, stretch 0.5); 0.378 at slow_cold and 0.237 at fast_hot by ``make mismatch-corners`` (doc/notes/mismatch-corners.md)
   * - output-to-output mismatch, sigma, model
     - 10,000 draws a corner
     - 0.23
     - 0.31
     - 0.37
     - %
     - M (model)
   * - OUT1 sigma about its mean, model
     - 10,000 draws a corner
     - 0.73
     - 0.91
     - 1.08
     - %
     - M (model)
   * - core loop gain (peak, 1 Hz-1 GHz)
     - each corner
     - 0.598
     - 0.603
     - 0.615
     -
     - T (row ``loop_gain``, limit 0.8)
   * - model against transistors, worst output
     - each corner
     -
     - 0.020
     - 0.041
     - %
     - T (row ``model``, limit 3)
   * - model against transistors over temperature
     - tt, -40 to 125 C in 5 C steps, 3.0/3.3/3.6 V
     - -0.11
     -
     - +0.06
     - %
     - C and M (doc/records/temp_sweep.csv)
   * - model against transistors over the trim codes
     - each corner, codes 0 to 15
     -
     -
     - 0.042
     - %
     - R (doc/records/trim.csv)
   * - power-down supply current
     - EN low, each corner
     -
     - 0.06
     - 3.7
     - nA
     - C (max at fast_hot)
   * - power-down output leakage, each output
     - EN low, each corner
     -
     - <0.001
     - 0.12
     - nA
     - C
   * - area, the three drawn blocks
     - core 10,426 (its RS straps redrawn, R29); cascode bias 1,329; bank 21,195 um2
     -
     - 32,950
     -
     - um2
     - ``make layout`` (routes between the blocks not drawn)

Modes
-----

**Enabled (EN high).** The core runs at 20 uA a branch; the bank copies it at 1:2 into the reference and the
four sinks. The start-up's pull-downs are off (their residual current is the ``pulldown`` figure above).

**Power-down (EN low).** VPG and VPC are parked at VDD, VNG, VNC and VNB at VSS, the start-up's node VX at
VSS with the pull-down path opened. The generator draws leakage only (the power-down rows above, from
``make curves``); the outputs sink leakage only.

**Trimmed (any code).** The same as enabled, with OUT1..OUT4 scaled together by (1 + (code - 7)/33); the pins
may change while the part runs (row ``trim_change``: the outputs reach 1 % of the new code's value within
0.60 us, and the start-up's pull-down stays at 1.93 nA at most, so the core never re-enters start-up).

**Start-up.** From the zero-current state a pull-down drags VPG (and the cascode rail VPC) low; a 1:10 copy
of the core current into a small, long diode raises VX and shuts the pull-downs off once the core runs. A
dead-core detector resets VX whenever VNG collapses, so a core stopped from the running state (a rail
upset, an EN dip) starts again at once. Every start-up row of the specification and the project's own
(forced VPC, upsets from the running state) is met at every corner with 10 fixed mismatch seeds in CI; the
300-seed record is below.

Trim
----

**What it is for.** The untrimmed current follows the constant-gm law, I ∝ 1/(µ·RS²), and the resistor's
process spread dominates it: at 27 C and 3.3 V, code 7, OUT1 spans 8.30 uA (ff, resistors wcs) to 12.12 uA
(ss, resistors bcs) over the kit's process and resistor corners (A). The trim sets the delivered current at
test. It scales the four outputs together; it does not touch the core, so the core's current, its start-up
and its rails are the same at every code.

**How.** The bank's PMOS copy is a fixed part (26/33 of the 1:2 copy) and four binary segments (1, 2, 4 and 8
x 1/33), each its own copy under its own cascode, always on. Bit k high steers segment k into the NMOS
reference, bit 0 dumps it to VSS, through a PMOS differential pair on the segment's cascode drain. The copy
draws 41/33 x 10 uA from VDD at any code, so the supply current does not change with the code. Each TRIM pin
passes two inverters, so both sides of a pair switch at one threshold; a pin held between the levels splits
its segment and moves OUT1 monotonically between the two codes' values (row ``trim_dc_monotonic``), and no
switch touches VPG, VPC, VNG or VNC (row ``trim_dc_core``: VPG and VNG move 0.19 mV at most while a pin
goes from 0 V to VDD).

.. math::

   I_{out}(code) = I_{out}(7) \cdot \left(1 + \frac{code - 7}{33}\right)

.. list-table:: OUT1 at each code, no mismatch draw (R; the model beside it stays within 0.042 %)
   :header-rows: 1
   :widths: 10 14 18 18 18 22

   * - code
     - TRIM3..0
     - tt, uA
     - slow_cold, uA
     - fast_hot, uA
     - I(code)/I(7) at tt
   * - 0
     - 0000
     - 7.851
     - 6.034
     - 11.517
     - 0.7899
   * - 1
     - 0001
     - 8.152
     - 6.266
     - 11.955
     - 0.8202
   * - 2
     - 0010
     - 8.450
     - 6.497
     - 12.390
     - 0.8502
   * - 3
     - 0011
     - 8.751
     - 6.730
     - 12.828
     - 0.8804
   * - 4
     - 0100
     - 9.039
     - 6.953
     - 13.248
     - 0.9094
   * - 5
     - 0101
     - 9.340
     - 7.185
     - 13.687
     - 0.9397
   * - 6
     - 0110
     - 9.638
     - 7.416
     - 14.122
     - 0.9697
   * - 7
     - 0111
     - 9.939
     - 7.649
     - 14.560
     - 1.0000
   * - 8
     - 1000
     - 10.227
     - 7.872
     - 14.980
     - 1.0290
   * - 9
     - 1001
     - 10.528
     - 8.105
     - 15.419
     - 1.0593
   * - 10
     - 1010
     - 10.827
     - 8.335
     - 15.854
     - 1.0893
   * - 11
     - 1011
     - 11.128
     - 8.568
     - 16.293
     - 1.1196
   * - 12
     - 1100
     - 11.416
     - 8.791
     - 16.713
     - 1.1486
   * - 13
     - 1101
     - 11.717
     - 9.024
     - 17.152
     - 1.1789
   * - 14
     - 1110
     - 12.016
     - 9.255
     - 17.587
     - 1.2090
   * - 15
     - 1111
     - 12.317
     - 9.488
     - 18.026
     - 1.2393

.. figure:: curve_trim.png

   OUT1 against the code at the three corners on transistors, beside the Python model, and the model's error
   (``make trim-sweep``; doc/records/trim.csv).

**Rows (T, every corner, 10 mismatch seeds where matching matters).**

.. list-table::
   :header-rows: 1
   :widths: 42 14 14 14 16

   * - row
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - ``trim_range_0``: codes 0 against 7, least reach of the four outputs
     - at most -19 %
     - -20.86
     - -20.92
     - -20.79
   * - ``trim_range_15``: codes 15 against 7, least reach
     - at least +22 %
     - +23.77
     - +23.84
     - +23.68
   * - ``trim_step``: the step farthest from the mean step, in mean steps
     - 0.5 to 1.5
     - 0.896
     - 0.879
     - 0.913
   * - ``trim_change``: settled after each of 7 -> 0 -> 15 -> 7, us
     - at most 5
     - 0.54
     - 0.60
     - 0.50
   * - ``trim_change_pd``: pull-down current through the changes, nA
     - at most 50
     - 1.93
     - 1.08
     - 1.55
   * - ``trim_dc_core``: VPG and VNG peak-to-peak, each pin 0 V to VDD, mV
     - at most 1
     - 0.14
     - 0.07
     - 0.19
   * - ``trim_dc_monotonic``: OUT1 against the pin's rise, % of its step
     - at most 1
     - 0.38
     - 0.30
     - 0.20
   * - ``gmr_trim``: gm·R at codes 0 and 15 against their own reference, %
     - -10 to +10
     - -3.27
     - -3.91
     - +2.98
   * - ``headroom`` over codes 0, 7 and 15, V (code 0 / 7 / 15)
     - at least 0.05
     - 0.127 / 0.100 / 0.074
     - 0.101 / 0.082 / 0.059
     - 0.054 / 0.098 / 0.115

**Choosing the code at test.** Measure OUT1 at code 7, I(7), at 27 C and 3.3 V, and set

.. math::

   code = 7 + \mathrm{round}\left(\frac{10\,\mu A / I(7) - 1}{s}\right), \quad s = 1/33,

clamped to 0..15. The code then holds over supply and temperature; the headroom row covers codes 0, 7 and 15
at every corner. Over the kit's 15 process and resistor corners at 27 C and 3.3 V (A,
doc/records/trim_accuracy.md) the code so chosen delivers 1.93 % from 10 uA at worst
(fs, resistors bcs, code 3): a step is s·I(7), so the code leaves up to half of it, 1.26 % to 1.84 % of
10 uA depending on the untrimmed current (1.75 % at that corner), plus each code's own departure from
1 + (code - 7)·s, up to 0.3 % of I(7) (R: +0.20 % at code 0, -0.31 % at code 15 at tt).

**What trimming does to gm·R.** The constant-gm core fixes gm·R of a device that carries the core's own
current density. Trimming scales the delivered current by I(code)/I(7), so a column amplifier's input pair
biased from OUT1 changes its gm by the square root of that ratio: a part trimmed from 8.3 to 10 uA raises
that gm, and its gm·R, by sqrt(10/8.3), about 10 %. That is the trim's intent (it sets the current, not gm·R). At any
fixed code the core still holds gm·R over supply and temperature: row ``gmr_trim`` judges gm·R at codes 0
and 15 against each code's own value at tt, 3.3 V and 27 C (-3.91 to +2.98 %, limit 10), and the locked ``gmr``
row is taken at code 7.

Curves
------

Each plot names the run that made it in its bottom line.

.. figure:: curve_startup.png

   Start-up after a 1 ns supply step at the three corners, and the restart after a 1 us brown-out.
   ``make curves``, bench ``startup_step`` with no mismatch draw.

.. figure:: curve_temp.png

   OUT1 against temperature in 5 C steps at 3.0, 3.3 and 3.6 V, tt process: the whole generator on
   transistors (``make temp-sweep``) beside the Python model (``make model-records``), with the model's
   error against the model row's 3 % limit.

.. figure:: curve_gmr_temp.png

   gm·R of a replica NMOS against temperature at three supplies, tt process (``make curves``, bench ``gmr``).

.. figure:: curve_psr.png

   Output ripple for 100 mV peak-to-peak on the supply (fed through 1 ohm), in % of DC, 10 kHz to 100 MHz
   (small-signal), with the transient ``psr`` bench's figure at 1 MHz beside it (``make curves``).

.. figure:: curve_noise.png

   OUT1's current noise, 10 Hz to 10 MHz, from ``.noise`` on transistors and from the Python model
   (``make curves`` with the model's spectra of ``make model-records``).

.. figure:: curve_compliance.png

   OUT1's current against its pin voltage, OUT2..OUT4 on their loads (``make curves``).

.. figure:: curve_mismatch.png

   10,000 draws of the Python model over the devices' mismatch at each corner: OUT1 - OUT2 and OUT1 about
   its mean (``make model-records``).

.. figure:: startup_seeds.png

   t_settle of the start-up rows over 300 mismatch seeds at each corner (``make startup-seeds``).

.. figure:: pudgem_core_layout.png

   The core's layout (layout/pudgem_core.py; ``make layout-png``): the MN1/MN2 row in common centroid
   (dummy, two MN2 units, MN1, two MN2 units, dummy), RS between dummy strips, the PMOS mirror in a b b a
   order with its cascodes beside.

.. figure:: pudgem_outbank_layout.png

   The output bank's layout (layout/pudgem_outbank.py): the reference and the four sinks in halves in a
   two-row common centroid with dummies, the cascodes mirrored above them; at the top the matched copy row
   (the fixed part's two fingers and the segments' nine units about one centroid, unit dummies at the ends),
   the steering pairs and the trim inverters beside it; the cmim plates (outlines) beside the arrays, over
   none of them.

.. figure:: pudgem_casbias_layout.png

   The cascode bias's layout (layout/pudgem_casbias.py): each copy between dummies of its own size.

Records
-------

Sweeps too long for CI are make targets; each writes a small table that names its run.

**Output current over temperature** (``make temp-sweep``, then ``make model-records``; table
doc/records/temp_sweep.csv, plot ``curve_temp.png``). The whole generator on transistors at tt process,
-40 to 125 C in 5 C steps at 3.0, 3.3 and 3.6 V (102 points, every block extracted, no mismatch draw),
beside the Python model at the same points, at code 7, on the design sources of T (temp-sweep on commit
11758f3, model-records on 9fbca6e). At 3.3 V OUT1 rises from 8.67 uA at -40 C to 12.60 uA at 125 C (+45 %):
the constant-gm law sets gm·R, not the current, and the current follows 1/(mu·RS^2). From 3.0 V to 3.6 V it
moves by 0.71 % at -40 C and by 0.47 % at 125 C. The model stays within -0.11 % to +0.06 % of the
transistors at every point.

**Every trim code at each corner** (``make trim-sweep``; table doc/records/trim.csv, plot ``curve_trim.png``).
One transient a corner powers the generator up at code 7 and then holds each code 0 to 15 for 5 us, the
pins switched by logic drivers; each code's OUT1..OUT4 is the mean over the last 1 us of its hold, beside
the model's prediction at the same corner. Codes 0 and 15 give -21.01 / -21.12 / -20.90 % and +23.93 /
+24.04 / +23.80 % of code 7 at tt / slow_cold / fast_hot; the model stays within 0.042 % of the
transistors at every code (its limit in this record is 0.5 %).

**Trimmed current over the kit's corners** (``make trim-accuracy``; table doc/records/trim_accuracy.md).
The trim walk at 27 C and 3.3 V at each of the kit's process corners (tt, ss, ff, sf, fs) crossed with its
resistor and capacitor corners (typical, bcs, wcs): OUT1 at code 7 from 8.30 uA (ff, wcs) to 12.12 uA (ss,
bcs), and with the code chosen as in Trim, from -0.87 % to +1.93 % of 10 uA.

**Start-up over 300 mismatch seeds** (``make startup-seeds``; table doc/records/startup_seeds.md, plot
``startup_seeds.png``).
The specification's six start-up rows (supply step with a brown-out, 10 us and 100 us ramps, EN rising
with the supply up and EN dips, forced rails, the DC sweep of the start-up node) with mismatch seeds 1 to
300 at each of the three corners: 5,400 runs on commit d28b113, before the trim, where the core was
simulated from its extracted layout and the cascode bias and the bank were schematics with estimated wire
loads (they were drawn afterwards, and the bank redrawn with the trim; the CI rows on the drawn blocks are
the table's T figures). Not rerun on the trimmed design. **No run stuck and none
failed**: every transient run settled to its held value, and every DC sweep found one operating point.
The worst start-up is 1.52 us (startup_step at slow_cold, seed 188; limit 5 us); the medians are 1.12 us
at tt, 1.50 us at slow_cold and 1.13 us at fast_hot for the supply step, and both ramps settle before the
supply crosses 3.0 V in all 900 runs each. OUT1 settled between 7.38 uA (slow_cold) and 14.85 uA
(fast_hot) over the seeds.

The Python model
----------------

model/pudgem_model.py holds the equations; model/blocks.py the block simulations that give them their
numbers at a corner; benches/model.py compares the model with the whole generator on transistors (the
``model`` row). The core's current solves the constant-gm law with the NMOS unit's simulated
characteristic (its diode curve, the body effect of MN2's lifted source, MN2's drain at VPG) and RS with
its temperature and voltage coefficients; the copy and the bank add their mirror errors and the sinks'
output resistance at the pin's voltage; the noise of each device is referred to OUTk through the core's
loop gain and the bank's pole. The copy is taken at the trim code: its fixed part and each steered segment
carry their design ratio times an error that a block simulation of each (the series stacks and steering
pairs as drawn) gives at the corner, and each unit finger draws its own mismatch. Design intent (K = 4,
the 1:2 copy, the 26/33 fixed part and the binary segments, the 1:1 bank, every size) is fixed in the
model, so a device drawn at another size shows as a model error (the planted fault
tests/faults/outbank_copy_width.patch is caught that way).

Integration notes
-----------------

- Return VSS to the substrate next to the block; every NMOS bulk is VSS.
- Route VPG and VPC between the blocks over a VDD shield, as the top cell's route estimates assume: a wire
  load from VPG to VSS works against the VPG-to-VDD decoupling and costs supply rejection (in an earlier
  state of the design, 18 fF from VPG to VSS moved the 1 MHz ripple at tt from 0.57 % to 0.72 %).
- Keep the OUTk pins at or above the compliance voltage in the table; the sinks are cascoded and hold their
  current down to it.
- Untrimmed (code 7), plan the column amplifiers for the spread in the table (about -24 % to +48 % of typical
  over the corners, gm·R within 10 %). Trimmed at test (see Trim), the delivered current at 27 C sits within
  1.93 % of 10 uA over the kit's corners and then follows temperature as the untrimmed current does.
- Tie or drive TRIM0..TRIM3 to full CMOS levels; a pin left floating between the levels splits its segment
  and draws its inverter's crossover current.

Known limitations
-----------------

- Output current noise misses the stretch limit of 3 pA/rtHz at 10 kHz at every corner (figures in the
  table). The beta multiplier's positive loop (T about 0.6) multiplies its own devices' noise by about
  1/(1 - T)^2 in power; five recorded attempts (doc/attempts/noise_attempt1.md to noise_attempt5.md, with
  their summary doc/attempts/noise.md) show the trade against start-up time:
  within 3.0 us of start-up and every other row met, the best reached 2.51 / 2.01 / 3.32 pA/rtHz on the
  schematics, still over the limit at fast_hot, and none is kept.
- The 1.2 V variant pudgem_lv is drawn (three blocks, each signed off alone, every row on their extracted
  layouts); its model row, its curves and its records come next, and its bank's own copy row and five runs
  of its crossings are open (see The 1.2 V variant).
- The trim is a fixed binary code with no memory: the integrator's logic or straps hold it.
- The top level is not drawn: the routes between the three drawn blocks are estimates in spice/pudgem.spice
  (28 fF on VPG and VPC over a VDD shield, 12-28 fF on the others); an integrator's routing should stay
  within them.

The 1.2 V variant (pudgem_lv)
-----------------------------

pudgem_lv is the same generator on the kit's low-voltage MOS (sg13_lv_nmos and sg13_lv_pmos, every device in
fingers of at most 10 um; rppd and cap_cmim as pudgem's) for a 1.2 V analog rail. It has pudgem's pins in the
same order, its trim (the same codes and steps, by the same steering) and its four cascoded 10 uA sinks. Its cell
names differ (pudgem_lv, pudgem_lv_core, pudgem_lv_casbias, pudgem_lv_outbank), so both variants can sit on one
chip. Its blocks are schematics: every figure below is on transistors with no layout extracted. The
differences from pudgem: MP2 and MNR are plain diodes (no cascode in their diode loops), MN2 works under a
cascode on VNC that holds its drain against the supply, and the start-up's sense diode is a strongly inverted
device over a weakly inverted one so that the pull-down stays off from -40 to 125 C.

Pins: as pudgem's (Pins above), with VDD 1.08-1.32 V and EN and TRIM0..TRIM3 at CMOS levels of that rail (high
above VDD - 0.2 V, low below 0.2 V; drive them from 1.2 V logic outputs, never from a 3.3 V domain).

.. list-table:: Operating conditions of pudgem_lv
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply VDD (fed through up to 1 ohm)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - output pin voltage (column amplifier input); the sinks hold their current within 1 % down to 0.4 V
     - 0.4
     - 0.99
     - \-
     - V

Electrical characteristics of pudgem_lv. Conditions as for pudgem: the three corners tt (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, wcs) and fast_hot (ff, 1.32 V, 125 C, bcs), trim code 7 unless a row names codes,
start-up and trim rows over 10 fixed mismatch seeds. **L**: the CI run of commit 9212fc5 on 2026-12-27 (``bash
.ci/run`` from a clean clone with an empty HOME; signoff 1.6c, ngspice-45), ``signoff run
signoff/pudgem_lv.toml``, its three blocks simulated from their extracted layouts (capacitance). **P**:
``signoff sim -j 3 sweeps/lv_spread.toml powerdown --corner tt,slow_cold,fast_hot`` on the schematics of commit
64c8c0c (2026-12-26, before the cascode bias's crossing sizes), the power-down deck of pudgem's curves on this
variant, no mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - output current, each of OUT1..OUT4
     - settled; min slow_cold, max fast_hot, over 10 seeds
     - 6.15
     - 9.88
     - 17.29
     - uA
     - L (``i_final_ua`` of startup_step; typ: ``iout``, -1.24 % from 10 uA, limit +-2)
   * - trim range: codes 0 and 15 against code 7, the least reach
     - each corner, 10 seeds
     - -20.14
     -
     - +22.89
     - %
     - L (rows ``trim_range_0``, ``trim_range_15``: at most -19, at least +22)
   * - trim step, in the run's mean step
     - each corner, 10 seeds
     - 0.92
     -
     - 1.14
     -
     - L (row ``trim_step``, 0.5 to 1.5)
   * - gm·R of a replica NMOS, deviation from tt, 1.2 V, 27 C
     - every corner at 1.08/1.2/1.32 V and -40/27/125 C
     - -2.12
     -
     - +0.50
     - %
     - L (row ``gmr``, limit +-10; ``gmr_trim`` the same)
   * - line regulation, 1.08 V to 1.32 V
     - each corner
     -
     - 0.65
     - 0.77
     - %
     - L (row ``linereg``, limit 1)
   * - supply rejection: output ripple for 100 mVpp at 1 MHz through 1 ohm
     - each corner
     -
     - 1.22
     - 1.88
     - % of DC
     - L (row ``psr``, limit 2)
   * - own supply current, outputs excluded
     - tt
     -
     - 55.9
     -
     - uA
     - L (row ``iq``, limit 70)
   * - start-up time, worst of every start-up row
     - supply steps, 10 and 100 us ramps, EN, forced rails, upsets; 10 seeds a corner
     -
     - 1.13
     - 2.93
     - us
     - L (limit 5; max: EN rising at slow_cold)
   * - outputs settled after a trim code change while running
     - 7 -> 0 -> 15 -> 7, 10 seeds a corner
     -
     - 0.65
     - 0.66
     - us
     - L (row ``trim_change``, limit 5)
   * - start-up pull-down current once running
     - -40 and 125 C, 1.08 and 1.32 V at every corner
     -
     -
     - 2.35
     - nA
     - L (row ``pulldown``, limit 50)
   * - start-up pull-down current through trim code changes
     - each corner, 10 seeds
     -
     -
     - 18.3
     - nA
     - L (row ``trim_change_pd``, limit 50)
   * - least saturation margin of a stacked device
     - every corner, trim codes 0, 7 and 15
     - 0.0705
     - 0.0705
     -
     - V
     - L (row ``headroom``, at least 0.05)
   * - output current with the pin at 0.4 V against 1.0 V, worst output
     - each corner
     - -0.90
     - -0.82
     -
     - %
     - L (row ``compliance``, limit +-1)
   * - output current noise at 10 kHz
     - each corner
     - 7.76
     - 10.00
     - 13.92
     - pA/rtHz
     - L (row ``noise``, stretch 3: **missed**; three attempts, none kept: doc/attempts/lv_noise.md)
   * - output-to-output mismatch, sigma of (I1 - I2)/mean
     - tt, 30 seeds
     -
     - 0.27
     -
     - %
     - L (row ``mismatch``, stretch 0.5)
   * - core loop gain (peak, 1 Hz-1 GHz)
     - each corner
     - 0.548
     - 0.557
     - 0.571
     -
     - L (row ``loop_gain``, limit 0.8)
   * - power-down supply current
     - EN low, each corner
     -
     - 34
     - 2,106
     - nA
     - P (max at fast_hot)
   * - power-down output leakage, each output
     - EN low, each corner
     -
     - 8.8
     - 516
     - nA
     - P (max at fast_hot)

The output current spreads further over the corners than pudgem's (-38 % to +74 % of typical against -24 % to
+48 %): the constant-gm law follows the low-voltage devices' mobility, and the pair sits nearer weak inversion.
gm·R, which the column amplifiers see, holds within 2.4 %. At 27 C and 1.2 V, untrimmed, the outputs span
8.61 uA (ff, resistors and capacitors wcs) to 11.65 uA (ss, bcs), 9.94 uA at tt, over the kit's eleven process
and resistor corners (``signoff sim`` of the iout deck on sweeps/lv_spread.toml, commit 26df0a3, 2026-12-26, no
mismatch draw): reaching 10 uA takes -14.2 % to +16.1 %, inside the trim's -20.1 % / +22.8 % above. The trim
walk at each of those corners, as pudgem's ``make trim-accuracy`` records it, is not yet run for pudgem_lv.
In power-down the low-voltage devices leak far more than pudgem's when hot: each parked sink carries 0.52 uA at
ff, 125 C (5 % of its running current; 8.8 nA at tt), and the supply 2.1 uA. A column amplifier that must see no
current from a parked generator at 125 C needs its own switch. The three blocks are drawn by short klayout.db scripts (layout/pudgem_lv_core.py, pudgem_lv_casbias.py,
pudgem_lv_outbank.py; pictures doc/pudgem_lv_*_layout.png): the core 155.97 x 72.00 um, the cascode bias
76.09 x 41.10 um (a substrate tie strip over XMNV and over each of its dummies, LU.b), the bank 212.95 x 161.26 um
with its four plates: 48,697 um2 of blocks in all (signoff's LVS areas in run L: 11,230, 3,127 and 34,340 um2). Open, each in
signoff/pending: the bank alone copies 1.8 to 5.1 % above half its reference (MNR a plain diode, the sinks'
drains ~0.1 V higher; the whole generator meets its rows); at three crossings with slow NMOS at 1.08 V the
cascode bias's XMPCC keeps less than 50 mV and compliance reads -1.08 % and -1.01 % (``make crossings
VARIANT=lv``, doc/notes/crossings.md). Not yet given: the model row (the model carries pudgem only), and the
curves and records of pudgem's Curves and Records sections.

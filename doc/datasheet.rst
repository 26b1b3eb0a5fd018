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

- Four sinks of 10 uA at typical (untrimmed, taken as drawn), each its own instance, matched to one reference.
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

Electrical characteristics
--------------------------

Conditions: VDD 3.0-3.6 V, -40 to 125 C, each output into its column load (1.0 V behind 1 kohm). "min" and
"max" are the extremes over the three locked corners (tt: tt process, 3.3 V, 27 C; slow_cold: ss, 3.0 V,
-40 C, resistors and capacitors wcs; fast_hot: ff, 3.6 V, 125 C, bcs) and, where a row says so, their
supply and temperature points and mismatch seeds; "typ" is tt. Every figure is untrimmed, as drawn.

The source column names the run:

- **T**: the ``make test`` run of commit d3bb35f on 2026-12-25 (signoff 1.6c, ngspice-45): ``signoff run``
  on every configuration, each row at its corners, start-up rows over 10 fixed mismatch seeds. All three
  blocks are simulated from their extracted layouts (capacitance). Verdict SIGNOFF PASS on all four
  configurations.
- **C**: ``make curves`` on commit cd2303f (same design sources as d3bb35f), no mismatch draw, every block
  extracted.
- **M**: ``make model-records`` on commit cd2303f: the Python model (block simulations at the corner, then
  its equations); marked "model".
- **S**: ``make startup-seeds`` on commit d28b113, 300 mismatch seeds a corner; the core extracted, the
  cascode bias and the bank still schematics with estimated wire loads (see Records).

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
     - 7.54
     - 9.94
     - 14.71
     - uA
     - T (``i_final_ua`` of startup_step; typ: ``iout``, -0.56 % from 10 uA)
   * - gm·R of a replica NMOS, deviation from tt, 3.3 V, 27 C
     - every corner at 3.0/3.3/3.6 V and -40/27/125 C
     - -3.91
     -
     - +2.98
     - %
     - T (row ``gmr``, limit +-10)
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
     - 0.61
     - 0.76
     - % of DC
     - T (row ``psr``, limit 2)
   * - supply rejection, worst over 10 kHz to 100 MHz
     - small signal, each corner
     -
     - 0.61
     - 0.76
     - % of DC
     - C (peak near 1 MHz)
   * - own supply current, outputs excluded
     - tt
     -
     - 57.6
     -
     - uA
     - T (row ``iq``, limit 70)
   * - start-up time, worst of every start-up row
     - supply steps, 10 and 100 us ramps, EN, forced rails, upsets; 10 seeds a corner
     -
     - 1.31
     - 1.57
     - us
     - T (limit 5; typ: worst at tt)
   * - start-up time over 300 seeds a corner
     - the specification's start-up rows
     -
     -
     - 1.52
     - us
     - S (5,400 runs; none stuck, none failed)
   * - start-up pull-down current once running
     - -40 and 125 C, 3.0 and 3.6 V at every corner
     -
     -
     - 0.122
     - nA
     - T (row ``pulldown``, limit 50)
   * - least saturation margin of a stacked device
     - every corner
     - 0.089
     - 0.109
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
     - 343
     - 348
     -
     - Mohm
     - C
   * - output current noise at 10 kHz
     - each corner
     - 3.49
     - 4.21
     - 5.44
     - pA/rtHz
     - T (row ``noise``, stretch 3: **missed**); model 3.50 / 4.23 / 5.48 (M)
   * - output-to-output mismatch, sigma of (I1 - I2)/mean
     - tt, 30 seeds
     -
     - 0.31
     -
     - %
     - T (row ``mismatch``, stretch 0.5)
   * - output-to-output mismatch, sigma, model
     - 10,000 draws a corner
     - 0.23
     - 0.31
     - 0.37
     - %
     - M (model)
   * - OUT1 sigma about its mean, model
     - 10,000 draws a corner
     - 0.71
     - 0.88
     - 1.04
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
     - 0.23
     - 0.43
     - %
     - T (row ``model``, limit 3)
   * - model against transistors over temperature
     - tt, -40 to 125 C in 5 C steps, 3.0/3.3/3.6 V
     - -0.32
     -
     - +0.44
     - %
     - C and M (doc/records/temp_sweep.csv)
   * - power-down supply current
     - EN low, each corner
     -
     - 0.03
     - 2.2
     - nA
     - C (max at fast_hot)
   * - power-down output leakage, each output
     - EN low, each corner
     -
     - <0.001
     - 0.11
     - nA
     - C
   * - area, the three drawn blocks
     - core 10,634; cascode bias 1,329; bank 13,675 um2
     -
     - 25,638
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

**Start-up.** From the zero-current state a pull-down drags VPG (and the cascode rail VPC) low; a 1:10 copy
of the core current into a small, long diode raises VX and shuts the pull-downs off once the core runs. A
dead-core detector resets VX whenever VNG collapses, so a core stopped from the running state (a rail
upset, an EN dip) starts again at once. Every start-up row of the specification and the project's own
(forced VPC, upsets from the running state) is met at every corner with 10 fixed mismatch seeds in CI; the
300-seed record is below.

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
   two-row common centroid with dummies, the cascodes mirrored above them, the copy beside its cascode;
   the cmim plates (outlines) over and beside the devices they decouple.

.. figure:: pudgem_casbias_layout.png

   The cascode bias's layout (layout/pudgem_casbias.py): each copy between dummies of its own size.

Records
-------

Two sweeps too long for CI are make targets; each writes a small table that names its run.

**Output current over temperature** (``make temp-sweep``, then ``make model-records``; table
doc/records/temp_sweep.csv, plot ``curve_temp.png``). The whole generator on transistors at tt process,
-40 to 125 C in 5 C steps at 3.0, 3.3 and 3.6 V (102 points, every block extracted, no mismatch draw),
beside the Python model at the same points. At 3.3 V OUT1 rises from 8.65 uA at -40 C to 12.63 uA at 125 C
(+46 %): the constant-gm law sets gm·R, not the current, and the current follows 1/(mu·RS^2). From 3.0 V to
3.6 V it moves by 0.71 % at -40 C and by 0.47 % at 125 C. The model stays within -0.32 % to +0.44 % of the transistors
at every point.

**Start-up over 300 mismatch seeds** (``make startup-seeds``; table doc/records/startup_seeds.md, plot
``startup_seeds.png``).
The specification's six start-up rows (supply step with a brown-out, 10 us and 100 us ramps, EN rising
with the supply up and EN dips, forced rails, the DC sweep of the start-up node) with mismatch seeds 1 to
300 at each of the three corners: 5,400 runs on commit d28b113, where the core was simulated from its
extracted layout and the cascode bias and the bank were schematics with estimated wire loads (they were
drawn afterwards; the CI rows on the drawn blocks are the table's T figures). **No run stuck and none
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
loop gain and the bank's pole. Design intent (K = 4, the 1:2 copy, the 1:1 bank, every size) is fixed in
the model, so a device drawn at another size shows as a model error (the planted fault
tests/faults/outbank_copy_width.patch is caught that way).

Integration notes
-----------------

- Return VSS to the substrate next to the block; every NMOS bulk is VSS.
- Route VPG and VPC between the blocks over a VDD shield, as the top cell's route estimates assume: a wire
  load from VPG to VSS works against the VPG-to-VDD decoupling and costs supply rejection (in an earlier
  state of the design, 18 fF from VPG to VSS moved the 1 MHz ripple at tt from 0.57 % to 0.72 %).
- Keep the OUTk pins at or above the compliance voltage in the table; the sinks are cascoded and hold their
  current down to it.
- The currents are untrimmed: plan the column amplifiers for the spread in the table (about -24 % to +48 %
  of typical over the corners, gm·R within 10 %).

Known limitations
-----------------

- Output current noise misses the stretch limit of 3 pA/rtHz at 10 kHz at every corner (figures in the
  table). The beta multiplier's positive loop (T about 0.6) multiplies its own devices' noise by about
  1/(1 - T)^2 in power; three recorded attempts (doc/attempts/noise.md) show the trade against start-up time.
- The currents are untrimmed; trim pins and a 1.2 V sg13_lv variant are later work.
- The top level is not drawn: the routes between the three drawn blocks are estimates in spice/pudgem.spice
  (28 fF on VPG and VPC over a VDD shield, 12-28 fF on the others); an integrator's routing should stay
  within them.

Puflinear datasheet
===================

Puflinear is a front end for a resistive sensor half-bridge on SKY130
(sky130A). In its default range (range 0) it amplifies the bridge's
differential voltage by 2.5 V/V about a 0.8 V reference, so
``out = vref + 2.5 (inp - inm)`` spans 0.3 to 1.3 V for inputs of up to
+-200 mV. A second range (range 1) gives 10 V/V over +-50 mV. The output
drives 5 pF. The channel runs from 1.6 to 1.98 V over -40 to 85 C and draws
136 uA at 1.8 V.

A class AB flipped voltage follower (FVF-AB) cell copies each input onto a
low-impedance node, and R between the two nodes turns the difference into a
current. Class AB copies of both cells deliver twice that current to the
virtual ground ``sum`` of a two-stage Miller transimpedance stage with
Rf = 25 kOhm. R is a string of eight 2.5 kOhm res_high_po units and Rf ten of
the same unit: range 0 takes the whole string (20 kOhm) and range 1 its two
centre units (5 kOhm), switched at Kelvin taps, so each cell's sense and
force reach a tap through switches of their own and no switch is in the
gain. The gain 2 Rf / R is a ratio of one unit, so it holds over process
and temperature. A replica cell
with a servo holds each cell's quiescent current to the bias reference,
while the peak signal current is 20 uA from about 4 uA of quiescent current.

.. code-block:: text

    inp ──10k── ┌──────────── gm_core (drawn) ─────────────┐
                │ fvfab P ─ R string, range switches ─ N    │
    inm ──10k── │ class AB copies (N direct, P flipped) ────┼ sum ┐   ┌── tia ───────────┐
                └──────▲ vbp vbq vqn vcp ───────────────────┘     └───┤ two-stage Miller │── out (5 pF)
                ┌──────┴── quiescent ───────────────────────┐         │ Rf 25k, Cf       │
                │ fvfab Q (replica on vref), servo, IB2 and │         │ vref (0.8 V)     │
                │ cascode bias lines                        │         └────────▲─────────┘
                └──────▲ ib_core ───────────────────────────┘                  │ ib_tia
                     bias (beta multiplier + start-up) ────────────────────────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Connects to
   * - ``vdd``
     - supply
     - 1.6 to 1.98 V
     - the analog supply
   * - ``vss``
     - supply
     - 0 V
     - ground, which is also the substrate tie
   * - ``inp``
     - input
     - 0.6 to 1.0 V
     - the sensing side of the half-bridge, through its 10 kOhm Thevenin
       impedance; gate load only
   * - ``inm``
     - input
     - 0.8 V
     - the reference side of the half-bridge, through 10 kOhm; gate load only
   * - ``vref``
     - input
     - 0.8 V
     - the output reference; gate load only (the stage's input pair and the
       replica cell)
   * - ``out``
     - output
     - 0.3 to 1.3 V
     - the load, up to 5 pF
   * - ``hi_on``
     - input
     - 0 or ``vdd``
     - range control, CMOS level: high closes the range 1 switches
   * - ``lo_off``
     - input
     - 0 or ``vdd``
     - range control, CMOS level: high opens the range 0 switches
   * - ``chop``
     - input
     - 0 or ``vdd``
     - chopper control, CMOS level: low parks the transimpedance stage's
       chopper in its straight state, a square wave chops it

Both range inputs low is range 0 and both high is range 1. A range change
is make-before-break: ``hi_on`` rises before ``lo_off``, and ``lo_off``
falls before ``hi_on``. With ``hi_on`` high and ``lo_off`` low both switch
pairs are closed and the gain lies between the two ranges. The control
logic ``ctrl`` (``rtl/ctrl.sv``, a macro of its own from the stock OpenROAD
flow) drives all three pins from ``clk``, ``rst_n``, ``range_sel`` and
``chop_en``: it holds two clock periods between ``hi_on`` and ``lo_off``
and chops at f_clk/32. With ``ctrl`` acting from a 4 MHz clock, the output
settles within 0.1 % of its new value 6.1, 8.3 and 7.3 us after
``range_sel`` changes at tt, ss and ff (bridge at 40 mV, extracted core).
This datasheet characterises the default mode, chopper parked; the chopped
channel's rows are in the README.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply ``vdd``
     - 1.6 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 0.8 V (bridge excited from 1.6 V)
   * - Differential input ``inp - inm``
     - -200 to +200 mV in range 0, -50 to +50 mV in range 1
   * - Source impedance
     - 10 kOhm on each input (20 kOhm bridge arms)
   * - Reference ``vref``
     - 0.8 V from a low-impedance source
   * - Load
     - 5 pF

Electrical characteristics
--------------------------

The figures come from ``signoff run signoff/puflinear.toml`` as ``make test``
runs it on this tree, read from the run's ``spec/table.md`` and
``spec/values.csv`` (in ``build/signoff/puflinear/``). Minimum and maximum
are taken over the corners tt (1.8 V, 27 C), ss (1.6 V, -40 C, res and cap
high) and ff (1.98 V, 85 C, res and cap low), and the typical figure is tt.
Rows that the specification states at one corner have that corner's figure
alone. In the source column, "extracted" means transistors with the
transconductor core simulated from its extracted layout (capacitance only)
and bias, quiescent and tia from their schematics; "model" means the
Verilog-A model with parameters from that corner's block runs.

.. list-table::
   :header-rows: 1
   :widths: 34 18 8 8 8 10 14

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Gain, best fit over +-200 mV
     - 2.425 to 2.575
     - 2.495
     - 2.506
     - 2.508
     - V/V
     - extracted
   * - Output error against 0.8 V + 2.5 x input, settled, at -200, 0,
       +200 mV
     - at most 25
     - 1.24
     - 1.24
     - 2.08
     - mV
     - extracted
   * - THD, 400 mVpp at 1 kHz, transient
     - at most 0.5 (0.2 stretch)
     - 0.019
     - 0.021
     - 0.034
     - %
     - extracted
   * - Offset sigma, 40 mismatch samples at ss
     - at most 4
     -
     - 1.36
     -
     - mV
     - extracted
   * - Samples meeting gain and THD, of 40 at ss
     - at least 0.95
     -
     - 1.00
     -
     -
     - extracted
   * - -3 dB bandwidth into 5 pF
     - at least 200
     - 1192
     - 1902
     - 3241
     - kHz
     - extracted
   * - Supply current, 1.8 V, 27 C
     - at most 170
     -
     - 135.9
     -
     - uA
     - extracted
   * - Phase margin, FVF-AB cell on ``inp``, at -200, 0, +200 mV
     - at least 45
     - 54.9
     - 57.2
     - 57.8
     - deg
     - extracted
   * - Phase margin, FVF-AB cell on ``inm``, at -200, 0, +200 mV
     - at least 45
     - 53.8
     - 56.9
     - 58.3
     - deg
     - extracted
   * - Phase margin, transimpedance loop over the output range
     - at least 45
     - 75.8
     - 77.7
     - 77.7
     - deg
     - extracted
   * - Phase margin, quiescent servo and replica loop
     - at least 45
     - 66.8
     - 68.0
     - 68.9
     - deg
     - extracted
   * - Start-up, bias and cell currents within 10 % after a 1 ms supply
       ramp
     - at most 100
     - 0
     - 0
     - 8.1
     - us
     - extracted
   * - Input noise at 10 kHz, noiseless source (stretch)
     - at most 50
     -
     - 86.4
     -
     - nV/rtHz
     - extracted, missed
   * - DC transfer curve of the model against the transistors, worst over
       +-200 mV
     - at most 10
     - 0.13
     - 0.15
     - 0.26
     - mV
     - model against extracted
   * - Gain A of the model (Gm x Rt)
     - 2.425 to 2.575
     - 2.495
     - 2.506
     - 2.507
     - V/V
     - model
   * - Core area, bounding box of ``gm_core``
     - reported
     -
     - 32,967
     -
     - um2
     - layout

Noise at 10 kHz is a stretch figure of the specification, and the channel
misses it. It was estimated at 45 to 52 nV/rtHz before the design, and
86.4 nV/rtHz was simulated at tt. The IB2 sinks of the cells and the halves
of the NMOS flip mirror lead the contributions.

Range 1
-------

Range 1 is characterised by the same run, with both control inputs at
``vdd``, against the same limits as range 0 (the error and offset referred
to 10 V/V) and its own stretch figure for noise. These are rows of the
project's own, not of the specification. The model covers range 0 only.

.. list-table::
   :header-rows: 1
   :widths: 34 18 8 8 8 10 14

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Gain, best fit over +-50 mV
     - 9.7 to 10.3
     - 9.932
     - 10.005
     - 10.005
     - V/V
     - extracted
   * - Output error against 0.8 V + 10 x input, settled, at -50, 0,
       +50 mV
     - at most 25
     - 0.32
     - 0.32
     - 3.58
     - mV
     - extracted
   * - THD, 100 mVpp at 1 kHz, transient
     - at most 0.5
     - 0.015
     - 0.015
     - 0.027
     - %
     - extracted
   * - Offset sigma, 40 mismatch samples at ss
     - at most 4
     -
     - 0.68
     -
     - mV
     - extracted
   * - Samples meeting gain and THD, of 40 at ss
     - at least 0.95
     -
     - 1.00
     -
     -
     - extracted
   * - -3 dB bandwidth into 5 pF
     - at least 200
     - 789
     - 1301
     - 2415
     - kHz
     - extracted
   * - Phase margin, FVF-AB cell on ``inp``, at -50, 0, +50 mV
     - at least 45
     - 64.9
     - 71.4
     - 78.0
     - deg
     - extracted
   * - Phase margin, FVF-AB cell on ``inm``, at -50, 0, +50 mV
     - at least 45
     - 60.0
     - 66.6
     - 71.4
     - deg
     - extracted
   * - Input noise at 10 kHz, noiseless source (stretch)
     - at most 35
     -
     - 41.6
     -
     - nV/rtHz
     - extracted, missed

Range 1's noise is lower because the If and IB2 sources of each cell reach
the input as a current through 1/gm2 plus half the sense resistance, which
falls to a quarter in range 1.

Typical curves
--------------

.. figure:: datasheet_dc.png

   DC transfer curve and its error against 0.8 V + 2.5 x input at tt, ss and
   ff, range 0. Transistors with the extracted core (solid) and the Verilog-A model
   (dashed), from ``signoff sim signoff/puflinear.toml model``, which
   ``make datasheet`` runs.

.. figure:: datasheet_ac.png

   Gain against frequency into 5 pF at tt, ss and ff, range 0. Transistors with the
   extracted core from ``signoff sim signoff/puflinear.toml ac``, and the
   model's single pole from the model run above, both made by
   ``make datasheet``.

.. figure:: datasheet_thd.png

   THD at 1 kHz against amplitude at tt, range 0. Transistors with the extracted core
   and the Verilog-A model, from the record ``doc/thd_amplitude.txt`` that
   ``make thd-record`` writes.

At tt in range 0 the transistors' THD rises from 0.0046 % at 100 mVpp to
0.021 % at 400 mVpp, mostly even-order. The model's compression is
odd-order only, so it gives 0.0003 to 0.005 % there and understates the
channel's distortion by 4 to 16 times. The transistor
figures are the ones to design with.

Layout
------

.. figure:: gm_core_layout.png

   The drawn transconductor core, from ``build/layout/gm_core.gds`` as
   ``make layout`` writes it, rendered by ``make png``.

The core is 181.4 x 181.7 um (32,967 um2). It holds both FVF-AB cells, the
R string with its range switches and their inverters, the Rbat resistors,
the compensation capacitors and the class AB copies.
The bias reference, the quiescent cell and the transimpedance stage are
not drawn yet, so the area of the whole channel is not known.

Behavioural model
-----------------

``va/puflinear.va`` is a Verilog-A model of the channel for OpenVAF, with
the channel's own ports ``vdd vss inp inm vref out hi_on lo_off chop``, so
that it can stand in for the subcircuit in a netlist:

- ``u = V(inp, inm) + vos``
- ``y = a (u - c3 u^3)``
- ``out = vref + y`` through one pole at ``fp``, behind ``rout``
  (10 Ohm), so that it drives the 5 pF load.

Each range has its own ``a``, ``vos``, ``c3`` and ``fp`` (``a0`` ... ``fp0``
and ``a1`` ... ``fp1``). Range 1's set is in force while ``hi_on`` is above
half the supply, with a smooth change over about 50 mV. ``lo_off`` is not
read, because the range-1 pair is closed whenever ``hi_on`` is high; in the
two clock periods of a make-before-break change, when both pairs are
closed, the transistors' gain lies between the two ranges while the model
already gives range 1. ``chop`` is ignored and the model gives the chopped
channel's mean. No pin draws current, and the output current returns to
ground.

The parameters are fitted by the ``model`` bench (``tcl/model.tcl``) from
block runs at the same corner, in each range. The core's run holds ``sum``
at the transimpedance stage's input and gives Gm, its cubic compression and
the input offset. The stage's run, on the channel's own bias with 0.5 pF
and 5 MOhm at ``sum`` standing in for the core, gives Rt, its offset and
its own compression. Then ``a`` = Gm x Rt. The pole ``fp`` is the -3 dB
point of the core's AC transconductance (taken against the bridge
deflection) times the stage's AC response, so it carries the core's own
roll-off, which comes earlier in range 1. It sits 8 %, 7 % and 3 % above
the channel's -3 dB frequency at tt, ss and ff in range 0 (2057, 1276 and
3330 kHz against 1902, 1192 and 3241 kHz) and 9 %, 5 % and 4 % above it in
range 1 (1412, 830 and 2521 kHz against 1301, 789 and 2415 kHz). Above a
few MHz the transistors fall faster than one pole. The model has no supply
current, no noise, no even-order distortion and no limit on the output
swing.

.. list-table:: Model parameters, from the sign-off run
   :header-rows: 1

   * - Corner
     - ``a0`` (V/V)
     - ``vos0`` (mV)
     - ``c30`` (1/V^2)
     - ``fp0`` (kHz)
     - ``a1`` (V/V)
     - ``vos1`` (mV)
     - ``c31`` (1/V^2)
     - ``fp1`` (kHz)
   * - tt
     - 2.5056
     - 0.053
     - -0.0049
     - 2057.1
     - 10.0031
     - 0.015
     - -0.0896
     - 1412.4
   * - ss
     - 2.4948
     - 0.178
     - 0.0041
     - 1276.0
     - 9.9282
     - 0.051
     - -0.2513
     - 829.6
   * - ff
     - 2.5074
     - -0.152
     - -0.0047
     - 3329.7
     - 10.0004
     - -0.037
     - -0.0644
     - 2520.7

Its DC curve lies within 0.15, 0.26 and 0.13 mV of the transistors' at tt,
ss and ff in range 0 (``model_dc``) and within 0.12, 0.20 and 0.11 mV in
range 1 (``model_dc_r1``).

To simulate the model in ngspice, compile it once and load it before the
circuit is read:

.. code-block:: text

    openvaf va/puflinear.va -o puflinear.osdi

    * in the deck
    .model channel puflinear_va a0=2.5056 vos0=0.053m c30=-0.0049 fp0=2.0571meg
    + a1=10.0031 vos1=0.015m c31=-0.0896 fp1=1.4124meg
    n1 vdd vss inp inm vref out hi_on lo_off chop channel
    .control
    pre_osdi puflinear.osdi
    ...
    .endc

``make model`` writes ``build/va/puflinear.osdi``, which sign-off loads into
every simulation of ``signoff/puflinear.toml`` through its ``[spice] osdi``
key.

Open figures
------------

- Noise at 10 kHz is 86.4 nV/rtHz at tt against the stretch figure of
  50 nV/rtHz in range 0, and 41.6 nV/rtHz against 35 nV/rtHz in range 1.
- The quiescent current follows the bias reference, which is PTAT. The
  replica's M3 carries 2.76 uA at ss and 5.50 uA at ff against 4 uA within
  30 %, an aim of the design review. Every row of the specification is met
  with that spread.
- The M1 copy-to-M1 current ratio moves 1.2 % over +-200 mV at ss in the
  core's block bench (schematic, bias from the bias block), against an aim
  of 0.5 %. Gain, THD and the output error hold on the extracted core.
- The model's distortion is odd-order only and understates the channel's
  THD, as the THD plot shows.
- The chopped mode is not characterised here (spectrum, band noise and
  figures with the chopper running). Its rows are in the README.

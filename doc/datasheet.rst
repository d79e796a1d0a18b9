Puflinear datasheet
===================

Puflinear is a front end for a resistive sensor half-bridge on SKY130
(sky130A). It amplifies the bridge's differential voltage by 2.5 V/V about a
0.8 V reference, so ``out = vref + 2.5 (inp - inm)`` spans 0.3 to 1.3 V for
inputs of up to +-200 mV. The output drives 5 pF. The channel runs from 1.6 to
1.98 V over -40 to 85 C and draws 137 uA at 1.8 V.

A class AB flipped voltage follower (FVF-AB) cell copies each input onto a
low-impedance node, and R = 20 kOhm between the two nodes turns the
difference into a current. Class AB copies of both cells deliver twice that
current to the virtual ground ``sum`` of a two-stage Miller transimpedance
stage with Rf = 25 kOhm. The gain 2 Rf / R is a 5:4 ratio of one
res_high_po unit, so it holds over process and temperature. A replica cell
with a servo holds each cell's quiescent current to the bias reference,
while the peak signal current is 20 uA from about 4 uA of quiescent current.

.. code-block:: text

    inp ──10k── ┌──────────── gm_core (drawn) ─────────────┐
                │ fvfab P ─ a_p ──R 20k── a_n ─ fvfab N     │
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
     - -200 to +200 mV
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
     - 2.483
     - 2.500
     - 2.504
     - V/V
     - extracted
   * - Output error against 0.8 V + 2.5 x input, settled, at -200, 0,
       +200 mV
     - at most 25
     - 0.58
     - 0.58
     - 4.58
     - mV
     - extracted
   * - THD, 400 mVpp at 1 kHz, transient
     - at most 0.5 (0.2 stretch)
     - 0.025
     - 0.025
     - 0.065
     - %
     - extracted
   * - Offset sigma, 40 mismatch samples at ss
     - at most 4
     -
     - 1.56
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
     - 1066
     - 1566
     - 2318
     - kHz
     - extracted
   * - Supply current, 1.8 V, 27 C
     - at most 170
     -
     - 136.6
     -
     - uA
     - extracted
   * - Phase margin, FVF-AB cell on ``inp``, at -200, 0, +200 mV
     - at least 45
     - 64.7
     - 65.2
     - 65.2
     - deg
     - extracted
   * - Phase margin, FVF-AB cell on ``inm``, at -200, 0, +200 mV
     - at least 45
     - 61.8
     - 64.1
     - 65.5
     - deg
     - extracted
   * - Phase margin, transimpedance loop over the output range
     - at least 45
     - 77.4
     - 78.7
     - 78.7
     - deg
     - extracted
   * - Phase margin, quiescent servo and replica loop
     - at least 45
     - 66.6
     - 67.9
     - 68.8
     - deg
     - extracted
   * - Start-up, bias current within 10 % after a 1 ms supply ramp
     - at most 100
     - 0
     - 0
     - 6.9
     - us
     - extracted
   * - Input noise at 10 kHz, noiseless source (stretch)
     - at most 50
     -
     - 92.8
     -
     - nV/rtHz
     - extracted, missed
   * - DC transfer curve of the model against the transistors, worst over
       +-200 mV
     - at most 10
     - 0.16
     - 0.16
     - 0.30
     - mV
     - model against extracted
   * - Gain A of the model (Gm x Rt)
     - 2.425 to 2.575
     - 2.486
     - 2.500
     - 2.504
     - V/V
     - model
   * - Core area, bounding box of ``gm_core``
     - reported
     -
     - 34,043
     -
     - um2
     - layout

Noise at 10 kHz is a stretch figure of the
specification, and the channel misses it. It was estimated at 45 to
52 nV/rtHz before the design, and 92.8 nV/rtHz was simulated at tt. The IB2
sinks of the cells and the halves of the NMOS flip mirror lead the
contributions.

Typical curves
--------------

.. figure:: datasheet_dc.png

   DC transfer curve and its error against 0.8 V + 2.5 x input at tt, ss and
   ff. Transistors with the extracted core (solid) and the Verilog-A model
   (dashed), from ``signoff sim signoff/puflinear.toml model``, which
   ``make datasheet`` runs.

.. figure:: datasheet_ac.png

   Gain against frequency into 5 pF at tt, ss and ff. Transistors with the
   extracted core from ``signoff sim signoff/puflinear.toml ac``, and the
   model's single pole from the model run above, both made by
   ``make datasheet``.

.. figure:: datasheet_thd.png

   THD at 1 kHz against amplitude at tt. Transistors with the extracted core
   and the Verilog-A model, from the record ``doc/thd_amplitude.txt`` that
   ``make thd-record`` writes.

At tt the transistors' THD rises from 0.009 % at 100 mVpp to 0.025 % at
400 mVpp, and the second harmonic leads at every amplitude. The model's
compression is odd-order only, so it gives 0.0004 to 0.006 % there and
understates the channel's distortion by 4 to 25 times. The transistor
figures are the ones to design with.

Layout
------

.. figure:: gm_core_layout.png

   The drawn transconductor core, from ``build/layout/gm_core.gds`` as
   ``make layout`` writes it, rendered by ``make png``.

The core is 173.6 x 196.1 um (34,043 um2). It holds both FVF-AB cells, R,
the Rbat resistors, the compensation capacitors and the class AB copies.
The bias reference, the quiescent cell and the transimpedance stage are
not drawn yet, so the area of the whole channel is not known.

Behavioural model
-----------------

``va/puflinear.va`` is a Verilog-A model of the channel for OpenVAF, with
ports ``inp inm vref out``:

- ``u = V(inp, inm) + vos``
- ``y = a (u - c3 u^3)``
- ``out = vref + y`` through one pole at ``fp``, behind ``rout``
  (10 Ohm), so that it drives the 5 pF load.

The inputs and ``vref`` draw no current, and the output current returns to
ground. The single pole meets the channel's response near the -3 dB
frequency (1066 to 2318 kHz over the corners against the model's 1125 to
2229 kHz), but above about 3 MHz the transistors fall faster, so the model
shows about 30 dB more gain at 100 MHz. The model has no supply pin, no supply current, no noise, no even
order distortion and no limit on the output swing. Its parameters are fitted
by the ``model`` bench (``tcl/model.tcl``) from two block runs at the same
corner. The core's run holds ``sum`` at the transimpedance stage's input and
gives Gm, its cubic compression and the input offset. The stage's run, on
the channel's own bias with 0.5 pF and 5 MOhm at ``sum`` standing in for the
core, gives Rt, its offset, its own compression and the closed-loop pole.
Then ``a`` = Gm x Rt.

.. list-table:: Model parameters, from the sign-off run
   :header-rows: 1

   * - Corner
     - ``a`` (V/V)
     - ``vos`` (mV)
     - ``c3`` (1/V^2)
     - ``fp`` (kHz)
   * - tt
     - 2.5000
     - -0.125
     - 0.0056
     - 1596.5
   * - ss
     - 2.4865
     - 0.184
     - 0.0559
     - 1124.8
   * - ff
     - 2.5043
     - -0.617
     - -0.0013
     - 2228.8

To simulate the model in ngspice, compile it once and load it before the
circuit is read:

.. code-block:: text

    openvaf va/puflinear.va -o puflinear.osdi

    * in the deck
    .model channel puflinear_va a=2.5 vos=-0.125m c3=0.0056 fp=1.5965meg
    n1 inp inm vref out channel
    .control
    pre_osdi puflinear.osdi
    ...
    .endc

``make model`` writes ``build/va/puflinear.osdi``, which sign-off loads into
every simulation of ``signoff/puflinear.toml`` through its ``[spice] osdi``
key.

Open figures
------------

- Noise at 10 kHz is 92.8 nV/rtHz at tt against the stretch figure of
  50 nV/rtHz.
- The quiescent current follows the bias reference, which is PTAT. The
  replica's M3 carries 2.79 uA at ss and 5.53 uA at ff against 4 uA within
  30 %, an aim of the design review. Every row of the specification is met
  with that spread.
- The M1 copy-to-M1 current ratio moves 1.0 % over +-200 mV at ss in the
  core's block bench (schematic), against an aim of 0.5 %. Gain, THD and the
  output error hold on the extracted core.
- The core's own row (transconductance within 3 % of 2/R) misses at -200 mV
  at two crossing corners, 3.24 % at fs, -40 C and 3.51 % at ss with low res
  and cap. It holds at tt, ss and ff, and the channel's gain, THD and error
  hold at those crossings.
- The model's distortion is odd-order only and understates the channel's
  THD, as the THD plot shows.

Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
specification and the plan and working concrete cases by hand. A second
review of the plan added two cases (S1 and S2), and a review of the plan for
the drawn core added five more (R1 to R5). A review of the landed core found
nine faults in it (L1 to L9), and a review of the plan's second version five
more (V1 to V5). Each case below has a test or a run, and the last column
says what that run shows now. Unless a line says otherwise, the figures are
from ``make test`` (``signoff run signoff/puflinear.toml``) with the core
extracted from its layout at tt, ss and ff, and from ``make crossings``
(``doc/crossings.txt``) with the core extracted at the crossing corners.
Range 0 is the default range (2.5 V/V) and range 1 the second (10 V/V). The
core's block bench (``gm_core_block``) reads device currents by instance
name and runs on the schematic only, with ``ib_core`` from the bias block.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 20 18 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - What it shows now
   * - DR1
     - A passive replica for the class AB quiescent current moves it 2.4 to
       5 times over corners: 163 to 313 uA at tt if sized for ss, or 1.3 to
       1.5 uA a branch at ss if sized for tt.
     - Blocks supply current and yield.
     - Replica cell Q on ``vref`` and a servo on the shared IB2 line,
       referred to ``ib_core``. Only IB2 follows supply and corner.
     - ``idle`` at tt; the settled M3 current of Q in ``startup`` at every
       corner and crossing; branch currents in ``gm_core_block``; ``stb_q``.
     - Supply 135.9 uA at tt. M3 of Q carries 3.99 uA at tt, 2.76 at ss and
       5.50 at ff (2.92 to 5.33 at the crossings): the servo holds it to
       ``ib_core``, whose PTAT spread puts ss 31 % low and ff 38 % high
       against the 30 % aim. Still open (listed).
   * - DR2
     - At ss, -40 C and out = 0.3 V a class A sink copied from the bias
       carries less than the 18 uA of Rf current. The output PMOS starves
       and the nulling zero moves into the right half plane.
     - Blocks the TIA margin, risks function, THD and yield at ss.
     - Sink of 14 fingers, 57 uA at tt and 37.7 uA with ``ib_tia`` at 0.65
       of typical. Nulling resistor sized for the lowest output gm.
     - ``stb_tia`` over five output levels at every corner; ``dc``,
       ``thd``, ``channel`` at ss; output PMOS current at out = 0.3 V in
       the TIA block bench.
     - TIA margin 76.7 to 78.6 degrees at tt, ss and ff, 72.6 to 83.7 at the
       crossings. The output PMOS keeps 51 to 64 % of its quiescent current at out = 0.3 V at every crossing (TIA block bench, bias from the bias block).
   * - DR3
     - At the sinking extreme (P at -200 mV, N at +200 mV) Rbat and the
       gate capacitance on ``g`` put a pole at 2.7 to 4.7 MHz while class AB
       raises the loop gm 2.8 times: 25 to 39 degrees at ss.
     - Blocks the FVF margins.
     - Cbat of 7 pF (1.5 times the gate load on ``g``) across Rbat, Cc
       0.8 pF sized at the peak gm.
     - ``stb_fvf`` at -200, 0 and +200 mV at every corner and crossing.
     - Range 0: P 54.8 to 57.6 and N 53.8 to 58.2 degrees at tt, ss and ff
       (least: N at ff), 52.8 to 59.4 (least: P at ss with res and cap swapped) at the crossings. Range 1: P 65.0 to 78.0
       and N 60.2 to 71.6 degrees. The redrawn core lost 7 to 10 degrees
       against the landed one (61.8 to 65.5), and the extraction reads
       about 4 degrees under its schematic (57.8 to 61.7). The loss was not
       split further; the wider copy cascodes, the range switches and their
       straps all add capacitance on the cells' nodes.
   * - DR4
     - At ss, -40 C and inp = 0.6 V the shunt has 70 mV of VDS against
       130 mV of VDSAT at its peak, so the copy runs 23 % low.
     - Blocks function, THD, gain and the model's agreement.
     - M3 and its copies W/L far above 150 at L 0.18, M1 W/L 30, follower
       W/L 60 for a VGS of 0.465 V at ss.
     - ``gm_core_block`` (schematic, bias from the bias block) prints VDS -
       VDSAT of every saturated device at +-200 mV in range 0 and +-50 mV
       in range 1, and their least value.
     - The record first printed M2, M1 and the M1 copy only, and missed the
       flip pair and the M3 family under 50 mV at the crossings (L2). Now
       every margin is at least 56 mV (the PMOS flip pair at fs, -40 C);
       M1 of P and its copy keep at least 70 mV at -200 mV.
   * - DR5
     - The cascode of each M1 copy carries up to 8 times the follower's
       current density and sits 27 to 58 mV low, so the copy is 12 to 23 %
       low at full scale.
     - Risks function and THD.
     - LVT cascode three times the follower's width, in an isolated well
       with bulk on source.
     - ``gm_core_block`` (schematic) prints the copy-to-M1 current ratio at
       -200, 0 and +200 mV.
     - With cascodes five times the follower's width (L1) and the bias
       block feeding ``ib_core``, the ratio moves by 1.2 % over +-200 mV at
       ss, 0.8 % at tt and 0.6 % at ff, against the 0.5 % aim. Gain, THD and
       the channel error still hold with margin on the extracted core. Still
       open after three attempts (listed).
   * - DR6
     - ``fvfab`` had one bias port for both a PMOS and an NMOS source, and
       ``mirrors`` had no input for the copy cascodes, so the copies carried
       nothing and ``out`` went to a rail.
     - Blocks ``function_tt``.
     - Ports vbp, vbq, vqn and vcp on ``fvfab``; inp and inm on
       ``mirrors``.
     - ``channel`` at tt.
     - Error 1.24 mV at tt, 1.32 mV at ss, 2.08 mV at ff, at most 1.67 mV (range 0) and 4.13 mV (range 1) at the
       crossings; in range 1 0.32, 3.58 and 0.59 mV.
   * - DR7
     - With PMOS copies of W/L 25 at L 0.15 the offset sigma is 13 to 18 mV
       at ss, and even copies that just meet the offset leave 38 of 40
       passing with a probability of 4e-4.
     - Blocks offset and yield.
     - Copy stages of 128 to 489 um2 of gate, resistor units 1.41 um wide,
       one PMOS stage carrying signal in each path.
     - ``dc`` with 40 mismatch samples at ss.
     - Offset sigma 1.35 mV in range 0 and 0.69 mV in range 1 (input-
       referred); 40 of 40 samples meet gain and THD in each range.
   * - DR8
     - The follower current is IB1 - IB2, and its error reaches ``sum``
       twice with a weight near 18 kOhm: 2.3 mV of offset at 1 % matching.
     - Risks offset and yield.
     - M11 carries If and a PMOS copy of IB2, so If does not depend on IB2.
     - The offset row; outside CI, a run with mismatch on M11 and M12
       only (``make if-mismatch``, ``doc/if_mismatch.txt``).
     - With the kit's mismatch on M11 and M12 of cells P, N and Q alone,
       40 samples of the ``dc`` bench at ss on the schematic give a
       range-0 offset sigma of 0.76 mV, within the 1.0 mV allotted to the
       If sources. An earlier sensitivity run (1 % of If added at ``d`` of P,
       then taken from ``g``) moved the offset by 0.61 and 0.79 mV.
   * - DR9
     - The bias settles before the 1 ms ramp ends, so a delay counted from
       the ramp's end is negative, or clamped to 0, which a dead bias also
       reads.
     - Blocks start-up.
     - ``t90_us`` against the settled value, with a floor of half the
       design current: 0 if already there, the run length if never.
     - ``startup`` at every corner; the planted fault ``open_startup``.
     - Worst 8.1 us (ss). The fault, which opens the start-up device's
       drain, reads 1400 us at tt and 152 us at ff and fails the row.
   * - DR10
     - The twelve copy and flip devices alone give 32 to 41 nV/rtHz, so
       the first noise allocation was below the floor.
     - Minor (stretch row).
     - Budget redone; the row stays printed, at risk.
     - ``noise`` with per-device contributions.
     - 86.4 nV/rtHz at tt against 50 after one attempt (L9). The IB2 sinks
       of P and N and the halves of the NMOS flip mirror lead. Still open
       (listed).
   * - S1
     - The replica Q has its own FVF loop with ``a`` unloaded, so it
       crosses over 1.4 times higher than P and N, and only its servo was
       measured.
     - Risks the 45 degree limit on every loop.
     - 5 pF more on ``d_q``. ``stb_q`` also cuts Q's follower drain, with
       the servo held, and its figure is the lower of the two margins.
     - ``stb_q`` at every corner and crossing; own row
       ``pm_replica_loop``.
     - Q's loop 66.8 to 68.9 degrees and the servo 71.5 to 73.7 at tt, ss and
       ff, 65.6 to 69.7 and 71.1 to 74.0 at the crossings. The first cut had 43 to 52 degrees in Q's
       loop.
   * - S2
     - The start-up row watched the bias alone. A slow servo could leave the
       class AB current far off for hundreds of microseconds after the ramp,
       and a servo that never starts would pass.
     - Risks start-up.
     - Servo crossover near 30 kHz. ``startup`` simulates the whole channel
       and takes the worst of ``ib_core``, ``ib_tia``, the M3 current of Q
       and, since L7, the M3 source-gate voltage of P and N. Until then it
       watched Q's current alone, and this record said otherwise.
     - ``startup`` at every corner; own row ``startup_quiescent``.
     - Worst 8.1 us, on the M3 current of Q at ss; 0 at tt and ff, and
       at most 9.8 us at the crossings (ss at 1.98 V), with both cells up at every crossing at the crossings.
   * - R1
     - The generator draws res_high_po as the width-specific devices
       (``_1p41``, ``_0p35``), which netgen's set-up keeps apart from the
       generic device that the schematics used, so the match of
       ``gm_core`` fails on its first resistor.
     - Blocks the ``gm_core`` match.
     - Every resistor of every block (R, Rf, Rbat, the servo's and the
       bias's) is the width-specific device with ``l`` only.
     - ``signoff run signoff/gm_core.toml`` (lvs); the rows re-run on the
       renamed schematic; a one-unit deck against the generic device.
     - The netgen match passes, 92 devices and 9 ports. In the combined
       models the width-specific devices wrap the generic one: the one-unit
       deck gives the same resistance either way at tt, ss and ff (4999,
       5491 and 4437 Ohm for a 1.41 x 20.5 um unit, 60.7, 64.9 and
       55.3 kOhm for a 0.35 x 60 um strip). That deck was run by hand and
       is not kept.
   * - R2
     - Magic names source and drain arbitrarily, so a loop cut that picks
       follower fingers by their source on ``a`` can miss some and still
       report a margin.
     - Voids ``pm_fvf_p`` and ``pm_fvf_n`` on the extraction.
     - The cut takes every finger whose gate is the cell's input and whose
       bulk is its ``a`` node, moves whichever diffusion sits on ``d``, and
       fails unless the moved width equals the follower's within 0.5 %.
     - tcltest cases on small flat netlists in ``tests/cases/`` (split
       follower, swapped terminals, copy cascodes on the same gate, renamed
       devices, one finger missing, none found); ``stb_fvf`` on the
       extracted core.
     - Every tcltest case passes (165 in all). On the extracted core the
       cut moves 6 fingers, 120 of 120 um, in each cell at every corner
       and in both ranges, and the margins are those of DR3.
   * - R3
     - A model fitted to the channel curve that ``model_dc`` compares it
       with follows any circuit fault, so a fault aimed at ``model_dc`` is
       never caught.
     - Blocks the model-moving fault.
     - Model parameters from the core's and the TIA's block runs
       (A = Gm Rt), an own row on the model's A, and a planted fault that
       leaves out one Rf unit in ``tia``.
     - ``model`` bench at tt, ss and ff; the planted Rf-unit fault.
     - The model's A, fitted from the two block runs, is 2.506, 2.495 and
       2.507 at tt, ss and ff, and its DC curve lies within 0.15, 0.26 and
       0.13 mV of the channel's (``model_dc``). With the planted fault
       ``rf_unit_short`` (one of the ten Rf units left out of ``tia``) A
       falls to 2.245 to 2.257 at the three corners and the own row
       ``model_a`` fails.
   * - R4
     - M1 and its copy in 5 to 30 um units can only be 0 % or at least
       4.2 % apart, which moves the gain by 1 to 2 %.
     - Blocks the unit layout as first written; risks gain and yield.
     - M3 and its copies as 56 and 57 units of 21.43 um (the 57th at the
       strip's end in the redrawn core); M1's copies trimmed by length. At
       3.93 against 4.00 um the copies carried only 1.1 to 1.2 % more, so
       they were drawn at 3.89 um, and at 3.905 um since the wider copy
       cascodes of L1 (ratio 1.018 at tt).
     - ``dc``, ``thd`` and ``channel`` at tt, ss and ff and ``dc`` with 40
       samples at ss in ``make test`` on the extraction; the core's own
       row ``gm_tracking`` (``signoff/gm_core.toml``).
     - Extracted, range 0: gain 2.506, 2.495 and 2.508, THD 0.021, 0.034
       and 0.019 %, error 1.24, 1.32 and 2.08 mV at tt, ss and ff, offset
       sigma 1.35 mV, 40 of 40. The core's transconductance: 0.15, 0.74 and 0.12 % off 2/R at tt, ss and ff on the extraction, and at most 0.84 % at the crossings (sf, -40 C), so the row now holds at the crossings too.
   * - R5
     - The MIM generator clamps w and l to 30 um with only a message, so a
       60 x 60 um Cbat comes out a quarter of its value and DR3 returns.
     - Blocks the match, then ``pm_fvf_p`` and ``pm_fvf_n``.
     - Cbat as four parallel 30 x 30 um units in the schematic and the
       layout. Q's capacitors in ``quiescent`` are 25 x 25 and 28.58 x
       28.58 um units.
     - lvs of ``gm_core``; ``stb_fvf`` on the extracted core.
     - The match passes with 10 MIM units in the core (8 Cbat, 2 Cc). FVF
       margins as in DR3. The Miller capacitor of ``tia`` follows the same
       rule (L6).
   * - L1
     - The M1-copy cascodes were three times the follower's width at L 2
       but carried up to five times its current (15.1 against 3.2 uA at fs,
       -40 C), so the copy ratio moved 1.03 % over +-200 mV at ss and the
       core's own row missed at -200 mV at two crossings.
     - Risks ``gm_tracking`` at the crossings, function and THD.
     - Cascodes five times the follower's width (300 um a half, L 2), folded
       in two rows in the deep n-well; the copies' length trim retuned to
       3.905 um. Judged by the copy ratio and the core's row, not by the
       copy's drain voltage (V5).
     - ``gm_core_block`` (schematic) copy ratios at -200, 0 and +200 mV;
       ``signoff run signoff/gm_core.toml`` (gm_tracking, extracted); the
       ``gm_gm`` bench in ``make crossings``.
     - With ``ib_core`` from the bias block, the copy ratio spreads
       1.2 % over +-200 mV at ss, 0.8 % at tt and 0.6 % at ff, and 0.56 to 1.20 % at the crossings (schematic). The core's row: 0.15, 0.74 and 0.12 % at tt, ss and ff and 0.14 to 0.84 % at the crossings in range 0, 1.51 to 2.26 % in range 1 (extracted), within 3 % everywhere; the misses of 3.24 and 3.51 % at -200 mV at two crossings are gone. The 0.5 % aim of DR5 is not
       met after three attempts (listed).
   * - L2
     - The core's block bench printed VDS - VDSAT of M2, M1 and the M1 copy
       only. At the crossings the PMOS flip pair had 14 to 35 mV and M3
       with its copies 34 to 49 mV at the cold corners; in ``bias`` XM6 left
       saturation (-18 to -46 mV) and ``vc`` sat at 0.03 to 0.08 V.
     - Risks gain, THD and the copy tracking at the corners.
     - Every saturated device's margin printed in the block benches. The
       ``vcp`` replica's bottom device in triode under a 0.35 x 110 um
       res_high_po strip; the flip pair at L 0.25; in ``bias`` XM5 at
       0.8/5 and the output cascodes at 24/1.
     - ``gm_core_block`` (fed by the bias block), ``bias_block`` and
       ``tia_block`` on the schematic at tt, ss, ff and the crossings.
     - Every margin of the core is at least 56 mV (the PMOS flip pair at
       fs, -40 C), of the bias block at least 73 mV with ``vc`` at 0.16 to
       0.66 V, and of the transimpedance stage at least 80 mV.
   * - L3
     - The Cbat units covered three of the four follower halves and left a
       gap over the fourth; the follower row lay under the bottom plates of
       both cells; the M3 rows were covered to 63 % with a gap over one
       half.
     - Risks offset and the copy matching.
     - No MIM unit over a matched group. The units sit over the range
       switches, R, Rbat, the IB2 sinks, the inverters and the copy
       cascodes, whose mismatch reaches the copy current divided by the
       cascode's gain.
     - The layout script's plan and its picture; ``dc`` with 40 samples at
       ss on the extracted core.
     - Offset sigma 1.35 mV (range 0) and 0.69 mV (range 1) of
       40 samples at ss, 40 of 40 passing in each range.
   * - L4
     - Every device, dummies included, had its own guard ring, so each
       half's edge fingers faced a ring and the dummies sat outside it.
     - Risks the copy ratio's matching.
     - Each common-centroid group in one ring, its end dummies inside at the
       units' pitch, the trim finger inside the array.
     - DRC, the match and extraction of ``signoff/gm_core.toml``.
     - DRC clean in Magic and KLayout, the match passes, and the core's row
       holds at tt, ss and ff (L1).
   * - L5
     - About 23 % of the 34,043 um2 box was empty and the trunk channel
       took 13 %, eight of its 27 trunks carrying nets that stay in one row.
     - Minor (area, against the 40,000 um2 of the plan).
     - Two columns of rows either side of one trunk channel, trunks only for
       nets shared between rows.
     - The core_area row of ``signoff run signoff/puflinear.toml``.
     - 181.4 x 181.7 um, 32,967 um2 with the range switches and their
       inverters, 26 trunks.
   * - L6
     - The Miller capacitor of ``tia`` was one 70 x 70 um MIM, which the
       generator would clamp to 30 x 30 um (R5).
     - Blocks drawing ``tia``.
     - Six units of 28.58 x 28.58 um.
     - ``stb_tia`` at tt, ss and ff and at the crossings.
     - 78.6, 78.2 and 76.7 degrees at tt, ss and ff; 72.6 to 83.7 at the
       crossings.
   * - L7
     - The record of S2 said that the start-up bench watched the M3
       currents of P, N and Q, but it watched Q's alone.
     - Risks start-up: a DC solver finds a second solution in which both
       cells carry no current (``d`` at ``vdd``, M1's gate held low by IB2
       through Rbat).
     - ``startup`` also watches P and N, by the source-gate voltage of their
       M3 (the core is probed by its nets, which extraction keeps), and a
       cell with no current reads the run length.
     - ``startup`` at tt, ss and ff and at the crossings; tcltest cases of a
       settled, a late and a dead cell.
     - Both cells settle with the bias at tt, ss and ff (M3 drive 0.50,
       0.73 and 0.31 V); 0.29 to 0.77 V, and no delay, at the crossings at the crossings.
   * - L8
     - The open list held a row that blamed sign-off for writing ``fvfab``
       with each cell that calls it, which is not a fault, and missed one
       that is: sign-off's table labels every row "met on the schematic"
       although the core is simulated from its extraction.
     - Minor (records).
     - The first row removed; the labels listed as a fault of the tool,
       with the README's and the datasheet's source columns standing in.
     - The open list that ``make test`` prints.
     - Listed as ``tool_labels``.
   * - L9
     - Noise stayed at 92.8 nV/rtHz against the 50 nV/rtHz stretch figure,
       led by M12 of P and N, the NMOS flip halves and M11F.
     - Minor (stretch row).
     - One attempt: M12 at four times its gate area (8/16 um, same W/L and
       headroom). Degeneration not tried: a resistor large enough to matter
       would leave M12 about 25 mV at ff.
     - ``noise`` with per-device contributions (schematic) and on the
       extracted core.
     - 86.4 nV/rtHz at tt on the extracted core, M12 down from 35.8 and 33.1
       to 25.8 and 23.8 nV/rtHz on the schematic. Still open (listed).
   * - V1
     - PMOS chopper switches at the TIA mirror near ``vdd`` would be off at
       ss, -40 C, 1.6 V (0.44 V at the diode node), and a ``sum`` switch's
       PMOS is off at 0.8 V.
     - Blocks every locked row at ss once the chopper is built.
     - Transmission gates with nfet_01v8_lvt NMOS and a PMOS for the ff
       end, drop at most 20 mV at 4 uA (plan).
     - The TIA block bench printing the switch-node voltages; every locked
       row with the chopper parked.
     - Built as planned, with the load chopper moving the mirror's diode
       connection and output between the pair's drains, so its switches
       carry gate current only. ``tia_block`` in one-off runs outside CI
       (schematic stage, ideal 4 uA bias): the mirror nodes sit at 0.458
       and 0.508 V at ss and 0.431 and 0.476 V at sf, -40 C in both chopper
       states, the pair keeps 0.120 V of VDS at sf, -40 C as before, 4 uA
       across the worst closed load switch is 0.9 to 2.8 mV (9.9 mV at fs,
       85 C), and the dead time between phases is at least 1.6 ns at tt, ss
       and ff. Every locked row holds with the chopper parked on the
       extracted core (transimpedance margin 77.7, 76.8 and 75.8 degrees),
       and the chopped rows hold with ``ctrl`` acting.
   * - V2
     - With ideal Kelvin switches range 1 gave 9.867, 9.778 and 9.876 V/V
       at tt, ss and ff, from about 55 Ohm of tap impedance in each cell,
       and 35 of 40 samples passed at ss.
     - Blocks ``gain_r1`` and ``yield_r1`` at ss.
     - The two sense units 1.6 % short (l 9.475 against 9.65 um), a fixed
       trim; the If current was not raised.
     - ``dc`` and ``gm_core_block`` in range 1 at tt, ss and ff on the
       schematic before drawing; ``gain_r1`` and ``yield_r1`` on the
       extracted core.
     - Schematic 10.040, 9.949 and 10.049 V/V (9.880, 9.793 and 9.888
       before the trim); extracted 10.005, 9.932 and 10.002 V/V, within 1 % at every
       corner, and 40 of 40 samples at ss.
   * - V3
     - With Rf moved into the core, ``tia`` would have no feedback, the
       model's stage run would rail and the Rf-unit fault would edit
       nothing.
     - Blocks ``model_a``, ``model_dc`` and the model-moving fault.
     - Rf stays in ``tia`` as ten 2.5 kOhm units of the R unit.
     - ``model`` at tt, ss and ff; the planted ``rf_unit_short``.
     - Model A 2.506, 2.495 and 2.507 V/V; with one of the ten Rf units
       left out it falls to 2.245 to 2.257 and ``model_a`` fails, so the
       fault is caught.
   * - V4
     - Range-1 noise is about 47 nV/rtHz, not 30: the If and IB2 sources
       reach the input through 1/gm2 + R/2 and fall only to about 0.6.
     - Minor (stretch row ``noise_r1``).
     - Figure restated; one attempt at quieter sources (L9).
     - ``noise`` in both ranges with per-device contributions.
     - Range 1 reads 41.6 nV/rtHz at tt on the extracted core against 35.
       From range 0 to range 1, cell P's M12 falls to 0.64 of its figure,
       M11F and M11B to 0.61 and the follower M2 stays at 0.99 (schematic),
       as the review found. Still open (listed).
   * - V5
     - Wider copy cascodes move the copy's drain further from ``a`` at the
       low-current end while they help at the peak, because the copy
       current changes several-fold over the swing.
     - Risks ``gm_tracking`` at the crossings if a drain-voltage rule is
       chased.
     - The copy judged by its current ratio over the swing and the core's
       row at the crossings.
     - ``gm_gm`` at the crossings; copy ratio in ``gm_core_block``.
     - A probe at tt puts the copy's drain 7 mV above ``f`` at the copy's
       peak and 74 mV above at its lowest current. Copy ratio and the
       core's row as in L1.

The plan's own checks on output polarity, gain 2 Rf / R, the loop cut
points, the beta multiplier's headroom at 1.6 V, the TIA swing to 1.3 V and
the CI time were not repeated as separate runs. The channel bench covers
polarity and gain. With the core extracted, the logic acting in the mode
benches and the DC sweeps run with ngspice's compatibility flag cleared, a
whole ``.ci/run`` took 1107 s on 8 cores on a fresh clone (784 s of rows
and 206 s of planted faults in ``signoff run signoff/puflinear.toml``). The
longest runs are now the chopped benches, about 5 minutes a corner.

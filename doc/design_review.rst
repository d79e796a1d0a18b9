Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
specification and the plan and working concrete cases by hand. A second
review of the plan added two cases (S1 and S2), and a review of the plan for
the drawn core added five more (R1 to R5). Each case below has a test or a
run, and the last column says what that run shows now. Unless a line says
otherwise, the figures are from ``make test`` (``signoff run
signoff/puflinear.toml``) with the core extracted from its layout at tt, ss
and ff, and from ``make crossings`` (``doc/crossings.txt``) with the core
extracted at the crossing corners. The core's block bench
(``gm_core_block``) reads device currents by instance name and runs on the
schematic only, with an ideal 4 uA ``ib_core``.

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
     - Supply 136.6 uA at tt. M3 of Q carries 4.01 uA at tt, 2.79 at ss and
       5.53 at ff (2.94 to 5.34 at the crossings): the servo holds it to
       ``ib_core``, whose PTAT spread puts ss 30 % low and ff 38 % high
       against the 30 % aim. With an ideal 4 uA ``ib_core`` the block bench
       holds every cell's M3 at 3.96 to 4.00 uA. Still open (listed).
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
     - TIA margin 77.4 to 78.7 degrees at tt, ss and ff, 73.0 to 83.8 at the
       crossings. The output PMOS keeps 51 to 64 % of its quiescent current
       at out = 0.3 V at every crossing (TIA block bench, ideal 4 uA bias).
   * - DR3
     - At the sinking extreme (P at -200 mV, N at +200 mV) Rbat and the
       gate capacitance on ``g`` put a pole at 2.7 to 4.7 MHz while class AB
       raises the loop gm 2.8 times: 25 to 39 degrees at ss.
     - Blocks the FVF margins.
     - Cbat of 7 pF (1.5 times the gate load on ``g``) across Rbat, Cc
       0.8 pF sized at the peak gm.
     - ``stb_fvf`` at -200, 0 and +200 mV at every corner and crossing.
     - P 64.7 to 65.2 and N 61.8 to 65.5 degrees at tt, ss and ff
       (least: N at -200 mV, ff), and 62.3 to 66.4 degrees at the crossings.
   * - DR4
     - At ss, -40 C and inp = 0.6 V the shunt has 70 mV of VDS against
       130 mV of VDSAT at its peak, so the copy runs 23 % low.
     - Blocks function, THD, gain and the model's agreement.
     - M3 and its copies W/L far above 150 at L 0.18, M1 W/L 30, follower
       W/L 60 for a VGS of 0.465 V at ss.
     - ``gm_core_block`` (schematic) prints VDS - VDSAT of M2, M1 and the
       M1 copy at +-200 mV.
     - Least margin 70 mV at ss (the P copy at -200 mV) and 59 mV at the
       crossings (the same device, fs at -40 C). All above 50 mV. The same
       end of the range is where the core's own row is tightest (R4).
   * - DR5
     - The cascode of each M1 copy carries up to 8 times the follower's
       current density and sits 27 to 58 mV low, so the copy is 12 to 23 %
       low at full scale.
     - Risks function and THD.
     - LVT cascode three times the follower's width, in an isolated well
       with bulk on source.
     - ``gm_core_block`` (schematic) prints the copy-to-M1 current ratio at
       -200, 0 and +200 mV.
     - At ss the ratio runs 1.013 to 1.023 over +-200 mV (1.018 by design),
       so it moves by 1.0 % against the 0.5 % aim, and 1.010 to 1.025 at
       the crossings. Gain, THD and the channel error still hold with margin
       on the extracted core. Still open (listed).
   * - DR6
     - ``fvfab`` had one bias port for both a PMOS and an NMOS source, and
       ``mirrors`` had no input for the copy cascodes, so the copies carried
       nothing and ``out`` went to a rail.
     - Blocks ``function_tt``.
     - Ports vbp, vbq, vqn and vcp on ``fvfab``; inp and inm on
       ``mirrors``.
     - ``channel`` at tt.
     - Error 0.58 mV at tt, 4.6 mV at ss, 2.7 mV at ff, at most 4.8 mV at
       the crossings.
   * - DR7
     - With PMOS copies of W/L 25 at L 0.15 the offset sigma is 13 to 18 mV
       at ss, and even copies that just meet the offset leave 38 of 40
       passing with a probability of 4e-4.
     - Blocks offset and yield.
     - Copy stages of 128 to 489 um2 of gate, resistor units 1.41 um wide,
       one PMOS stage carrying signal in each path.
     - ``dc`` with 40 mismatch samples at ss.
     - Offset sigma 1.56 mV; 40 of 40 samples meet gain and THD (1.38 mV
       and 40 of 40 on the unit schematic).
   * - DR8
     - The follower current is IB1 - IB2, and its error reaches ``sum``
       twice with a weight near 18 kOhm: 2.3 mV of offset at 1 % matching.
     - Risks offset and yield.
     - M11 carries If and a PMOS copy of IB2, so If does not depend on IB2.
     - The offset row; outside CI, a run with mismatch on M11 and M12
       only (``make if-mismatch``, ``doc/if_mismatch.txt``).
     - With the kit's mismatch on M11 and M12 of cells P, N and Q alone,
       40 samples of the ``dc`` bench at ss on the schematic give an
       offset sigma of 0.72 mV, within the 1.0 mV allotted to the If
       sources. An earlier sensitivity run (1 % of If added at ``d`` of P,
       then taken from ``g``) moved the offset by 0.61 and 0.79 mV.
   * - DR9
     - The bias settles before the 1 ms ramp ends, so a delay counted from
       the ramp's end is negative, or clamped to 0, which a dead bias also
       reads.
     - Blocks start-up.
     - ``t90_us`` against the settled value, with a floor of half the
       design current: 0 if already there, the run length if never.
     - ``startup`` at every corner; the planted fault ``open_startup``.
     - Worst 6.9 us (ss). The fault, which opens the start-up device's
       drain, reads 1400 us at tt and 154 us at ff and fails the row.
   * - DR10
     - The twelve copy and flip devices alone give 32 to 41 nV/rtHz, so
       the first noise allocation was below the floor.
     - Minor (stretch row).
     - Budget redone; the row stays printed, at risk.
     - ``noise`` with per-device contributions.
     - 92.8 nV/rtHz at tt against 50. The IB2 sinks of P and N (35 and 32)
       and the halves of the NMOS flip mirror (15 each) lead. Still open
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
     - Q's loop 66.6 to 68.8 degrees and the servo 74.7 to 76.5 at tt, ss
       and ff, 65.5 to 69.5 and 74.7 to 76.3 at the crossings. The first
       cut had 43 to 52 degrees in Q's loop.
   * - S2
     - The start-up row watched the bias alone. A slow servo could leave the
       class AB current far off for hundreds of microseconds after the ramp,
       and a servo that never starts would pass.
     - Risks start-up.
     - Servo crossover near 30 kHz. ``startup`` simulates the whole channel
       and takes the worst of ``ib_core``, ``ib_tia`` and the M3 currents
       of P, N and Q.
     - ``startup`` at every corner; own row ``startup_quiescent``.
     - Worst 6.9 us, on the M3 current of Q at ss; 0 at tt and ff,
       and at most 9.3 us at the crossings (ss at 1.98 V).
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
     - Every tcltest case passes (145 in all). On the extracted core the
       cut moves 6 fingers, 120 of 120 um, in each cell at every corner,
       and the margins are those of DR3.
   * - R3
     - A model fitted to the channel curve that ``model_dc`` compares it
       with follows any circuit fault, so a fault aimed at ``model_dc`` is
       never caught.
     - Blocks the model-moving fault.
     - Model parameters from the core's and the TIA's block runs
       (A = Gm Rt), an own row on the model's A, and a planted fault that
       leaves out one Rf unit in ``tia``.
     - ``model`` bench at tt, ss and ff; the planted Rf-unit fault.
     - The model's A, fitted from the two block runs, is 2.500, 2.486 and
       2.504 at tt, ss and ff, and its DC curve lies within 0.16, 0.30 and
       0.25 mV of the channel's (``model_dc``). With the planted fault
       ``rf_unit_short`` (one Rf unit left out of ``tia``) A falls to 1.99
       to 2.00 at the three corners and the own row ``model_a`` fails.
   * - R4
     - M1 and its copy in 5 to 30 um units can only be 0 % or at least
       4.2 % apart, which moves the gain by 1 to 2 %.
     - Blocks the unit layout as first written; risks gain and yield.
     - M3 and its copies as 56 and 57 units of 21.43 um (a centre finger
       for the 57th); M1's copies trimmed by length. At 3.93 against
       4.00 um the copies carried only 1.1 to 1.2 % more, so they are
       drawn at 3.89 um (1.72 to 1.81 %).
     - ``dc``, ``thd`` and ``channel`` at tt, ss and ff and ``dc`` with 40
       samples at ss, with ``signoff sim --schematic`` on the unit
       schematic, then in ``make test`` on the extraction; the core's own
       row ``gm_tracking`` (``signoff/gm_core.toml``).
     - Unit schematic: gain 2.500, 2.483 and 2.504, THD 0.025, 0.065 and
       0.037 %, error 0.58, 4.56 and 2.64 mV; offset sigma 1.38 mV and 40 of
       40 samples pass. Extracted: gain 2.500, 2.483 and 2.504, THD 0.025,
       0.065 and 0.037 %, error 0.58, 4.58 and 2.66 mV, offset sigma
       1.56 mV, 40 of 40. The core's transconductance lies 0.11, 2.34 and
       0.32 % off 2/R at tt, ss and ff, but 3.24 % (fs, -40 C) and 3.51 %
       (ss with low res and cap) at -200 mV at the crossings, over the
       row's 3 % (listed).
   * - R5
     - The MIM generator clamps w and l to 30 um with only a message, so a
       60 x 60 um Cbat comes out a quarter of its value and DR3 returns.
     - Blocks the match, then ``pm_fvf_p`` and ``pm_fvf_n``.
     - Cbat as four parallel 30 x 30 um units in the schematic and the
       layout. Q's capacitors in ``quiescent`` are 25 x 25 and 28.58 x
       28.58 um units.
     - lvs of ``gm_core``; ``stb_fvf`` on the extracted core.
     - The match passes with 10 MIM units (8 Cbat, 2 Cc). FVF margins as in
       DR3.

The plan's own checks on output polarity, gain 2 Rf / R, the loop cut
points, the beta multiplier's headroom at 1.6 V, the TIA swing to 1.3 V and
the CI time were not repeated as separate runs. The channel bench covers
polarity and gain. With the core extracted, a whole ``signoff run
signoff/puflinear.toml`` takes about 15 minutes on 8 cores, most of it in
the 40 mismatch samples of ``dc``.

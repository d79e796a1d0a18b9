# Puflinear

Puflinear is an analog front end for a resistive sensor on SKY130 (sky130A). A
half-bridge of 20 kOhm arms, excited from 1.6 V, drives the two inputs through
10 kOhm each. In its default range the channel gives
`out = vref + 2.5 (inp - inm)` for up to +-200 mV of input, so `out` spans 0.3
to 1.3 V about the 0.8 V reference into 5 pF. A second range gives 10 V/V over
+-50 mV. It runs from 1.6 to 1.98 V over -40 to 85 C.

A class AB flipped voltage follower (FVF-AB) transconductor copies each input
onto a low-impedance node. R between the two nodes turns the difference into
a current, and class AB copies deliver twice that current to the virtual
ground of a two-stage Miller transimpedance stage with Rf = 25 kOhm. R is a
string of eight 2.5 kOhm units, and Rf ten of the same unit. Range 0 takes the
whole string (20 kOhm, 2.5 V/V) and range 1 its two centre units (5 kOhm,
10 V/V), switched where an instrumentation amplifier sets its gain. Each
cell's follower source (sense) and its class AB drains (force) reach a tap
through switches of their own, so no switch resistance is in the gain. A
replica cell and a servo hold the class AB quiescent current to the bias
reference at every corner.

```
                                         ┌── quiescent ─────────────────┐
                                ib_core  │ replica cell Q on vref       │
 bias ──────────────────────────────────►│ servo, integrator, IB2 line  │
 (beta multiplier, K = 4,                │ follower and cascode bias    │
  start-up)                              └──────────────┬───────────────┘
   │                                        vbp vbq vqn vcp
   │                                     ┌──────────────▼───────────────┐
   │            inp ──10k──────────────► │ gm_core (drawn)              │
   │                                     │ fvfab P ─ a_p/f_p ─┐         │
   │                                     │  R: e_p ─3u─ s_p ─2u─ s_n    │
   │                                     │     ─3u─ e_n, range switches │
   │            inm ──10k──────────────► │ fvfab N ─ a_n/f_n ─┘         │
   │                      hi_on, lo_off ►│ class AB copies              │
   │                            ▲        └──────────────┬───────────────┘
   │ ib_tia                     │                       │ sum
   │                            │        ┌──────────────▼───────────────┐
   └────────────────────────────┼───────►│ tia: input and load chopper, ├──► out (5 pF)
                                │  chop ►│ two-stage Miller, Rf 10 x    │
                                │ vref ─►│ 2.5k, Cf, vref 0.8 V         │
                                │        └──────────────────────────────┘
                     ┌──────────┴──────────────────┐
 clk, rst_n ────────►│ ctrl (logic, its own macro) │
 range_sel, chop_en ►│ synchronisers, make-before- │
                     │ break sequencer, clk/32     │
                     └─────────────────────────────┘
```

The transimpedance stage can be chopped: an input chopper swaps which pair
device sees `sum` and which `vref`, and a load chopper swaps which half of
the PMOS mirror is the diode and which the output, so the offset and flicker
noise of the pair and of the mirror become a square wave at f_clk/32
(125 kHz at 4 MHz) that the next stage filters. Every chopper switch is a
transmission gate with an nfet_01v8_lvt NMOS, since the mirror nodes sit at
0.44 V at ss, -40 C. The stage makes its own non-overlapping phases from
`chop`. The control logic `ctrl` (`rtl/ctrl.sv`) changes range
make-before-break and divides the clock for the chopper. It is a macro of
its own from the stock OpenROAD flow, placed beside the channel by the
integrating chip.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| inp, inm | in | differential input from the bridge, common mode 0.8 V |
| vref | in | output reference, 0.8 V |
| out | out | vref + 2.5 (inp - inm) in range 0, vref + 10 (inp - inm) in range 1, into 5 pF |
| hi_on | in | CMOS level on vdd, high closes the range 1 switches (from `ctrl`) |
| lo_off | in | CMOS level on vdd, high opens the range 0 switches (from `ctrl`) |
| chop | in | CMOS level on vdd, low parks the chopper straight, a square wave chops (from `ctrl`) |

`hi_on = lo_off = chop = 0` is range 0 with the chopper parked, the
default, and `hi_on` and `lo_off` both high is range 1. A range change must
be make-before-break: `hi_on` rises before `lo_off`, and `lo_off` falls
before `hi_on`. With `hi_on` high and `lo_off` low both switch pairs are
closed and the gain lies between the two ranges. `ctrl` drives these three
pins from its own:

| Pin of `ctrl` | Direction | Function |
|---|---|---|
| clk | in | 4 MHz nominal (1 to 8 MHz), the chop clock source |
| rst_n | in | asynchronous assert, synchronous release, every output low in reset |
| range_sel | in | 0 for range 0, 1 for range 1, synchronised by two flops |
| chop_en | in | 1 chops the stage, synchronised by two flops |
| hi_on, lo_off | out | `hi_on` up, two clock periods, `lo_off` up on a change to range 1, and the reverse to range 0; a request during a sequence waits for its end |
| chop | out | f_clk/32 square wave while chopping, starting and stopping on whole periods, low otherwise |

Every output of `ctrl` comes from a flop. A clock that stops in mid-sequence
leaves both switch pairs closed, a valid state.

## Results

Figures of the `signoff run signoff/puflinear.toml` made by `make test` on
this tree. The transconductor core `gm_core` is simulated from its extracted
layout (capacitance only, from `build/layout/gm_core.gds`) in every row, the
40 mismatch samples included. Bias, quiescent and tia are schematics
(transistors with junction areas and estimated wire loads). The model row
compares the Verilog-A model, with parameters from that corner's block runs,
with the same transistors. Corners: tt (1.8 V, 27 C), ss (1.6 V, -40 C, res
and cap high), ff (1.98 V, 85 C, res and cap low). Each bench with the
control pins tied to rails runs range 0 (`hi_on` and `lo_off` on `vss`) and
range 1 (both on `vdd`) in the same run and mismatch sample, with `chop` on
`vss`. Sign-off's own table (`spec/table.md`) labels every row
"met on the schematic"; that label is wrong for the core, which the run's
netlists take from the extraction, and is listed as a fault of the tool. The
source column here is the one to read. The datasheet,
[`doc/datasheet.rst`](doc/datasheet.rst), gives the same figures as min,
typical and max with pins, operating conditions, plots and the model.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| **Range 0 (2.5 V/V), the specification's rows** | | | | | |
| Channel error against 0.8 V + 2.5 x input (`function_tt`, `function`) | at most 25 mV | 1.24 | 1.32 | 2.08 | extracted core |
| Gain, best fit over +-200 mV | 2.425 to 2.575 V/V | 2.506 | 2.495 | 2.508 | extracted core |
| THD, 400 mVpp at 1 kHz, transient | at most 0.5 % (0.2 % stretch) | 0.021 | 0.034 | 0.019 | extracted core |
| Phase margin, FVF-AB cell on inp | at least 45 deg | 57.2 | 57.8 | 54.9 | extracted core |
| Phase margin, FVF-AB cell on inm | at least 45 deg | 56.9 | 58.3 | 53.8 | extracted core |
| Phase margin, transimpedance loop over the output range, chopper parked | at least 45 deg | 77.7 | 76.8 | 75.8 | extracted core |
| Phase margin, quiescent-current servo and replica loop | at least 45 deg | 68.0 | 68.9 | 66.8 | extracted core |
| Offset sigma, 40 mismatch samples | at most 4 mV | | 1.36 | | extracted core |
| Samples meeting gain and THD, of 40 | at least 0.95 | | 1.00 | | extracted core |
| -3 dB bandwidth into 5 pF | at least 200 kHz | 1902 | 1192 | 3241 | extracted core |
| Supply current | at most 170 uA | 135.9 | | | extracted core |
| Start-up, t90 after a 1 ms ramp | at most 100 us | 0 | 8.1 | 0 | extracted core |
| Noise at 10 kHz, input-referred (stretch) | at most 50 nV/rtHz | 86.4 | | | extracted core, missed |
| DC agreement of the Verilog-A model, worst over +-200 mV | at most 10 mV | 0.15 | 0.26 | 0.13 | model against extracted core |
| Core area, bounding box of `gm_core` (reported) | 40,000 um2 in the plan | 32,967 um2 | | | layout |
| **Range 1 (10 V/V), the project's own rows** | | | | | |
| Channel error against 0.8 V + 10 x input, -50, 0, +50 mV (`function_r1`) | at most 25 mV | 0.32 | 3.58 | 0.59 | extracted core |
| Gain, best fit over +-50 mV (`gain_r1`) | 9.7 to 10.3 V/V | 10.005 | 9.932 | 10.002 | extracted core |
| THD, 100 mVpp at 1 kHz, transient (`thd_r1`) | at most 0.5 % | 0.015 | 0.027 | 0.016 | extracted core |
| Phase margin, FVF-AB cell on inp, -50, 0, +50 mV (`pm_fvf_p_r1`) | at least 45 deg | 71.4 | 78.0 | 64.9 | extracted core |
| Phase margin, FVF-AB cell on inm (`pm_fvf_n_r1`) | at least 45 deg | 66.6 | 71.4 | 60.0 | extracted core |
| -3 dB bandwidth into 5 pF (`bandwidth_r1`) | at least 200 kHz | 1301 | 789 | 2415 | extracted core |
| Offset sigma, the same 40 samples (`offset_r1`) | at most 4 mV | | 0.68 | | extracted core |
| Samples meeting gain and THD, of 40 (`yield_r1`) | at least 0.95 | | 1.00 | | extracted core |
| Noise at 10 kHz, input-referred (`noise_r1`, stretch) | at most 35 nV/rtHz | 41.6 | | | extracted core, missed |
| DC agreement of the Verilog-A model in range 1, worst over +-50 mV (`model_dc_r1`) | at most 10 mV | 0.12 | 0.20 | 0.11 | model against extracted core |
| **Range changes and chopping with `ctrl` acting, the project's own rows** | | | | | |
| Output within 0.1 % of its new value (out - vref) after `range_sel` asks for a change, worst direction, bridge at 40 mV (`range_change`) | at most 20 us | 6.06 | 8.27 | 7.25 | extracted core, RTL in Icarus |
| Error against 0.8 V + 2.5 x input, chopper running, averaged over four chop periods (`function_chop`) | at most 25 mV | 1.22 | 1.41 | 2.00 | extracted core, RTL in Icarus |
| Error against 0.8 V + 10 x input, chopper running, range 1 (`function_chop_r1`) | at most 25 mV | 0.34 | 3.72 | 0.49 | extracted core, RTL in Icarus |
| Chop frequency while those rows are measured (`chop_rate`) | 123.75 to 126.25 kHz | 125.0 | 125.0 | 125.0 | extracted core, RTL in Icarus |
| Ripple at out, peak-to-peak at zero input, range 0 and range 1 (`chop_ripple`, `chop_ripple_r1`, reported) | | 3.35, 3.38 | 2.08, 2.17 | 5.18, 5.20 | extracted core, RTL in Icarus |
| Offset sigma of the transimpedance stage at out, 40 samples, chopper running and parked (`offset_chop`, 0.1 mV, and `offset_parked`, reported) | | | 0.023, 0.865 | | schematic stage |
| **Control logic `ctrl`, the project's own rows, one run** | | | | | |
| Testbench failures, unknown outputs after reset (`ctrl_failures`, `ctrl_unknowns`) | 0 | 0, 0 | | | RTL in Icarus |
| Failures of `ctrl` switching the Verilog-A model's range through d_cosim (`ctrl_model`) | 0 | 0 | | | RTL in Icarus, model |
| Setup and hold slack after routing, 20 ns clock, 5 % derate, worst of ss -40 C and 100 C at 1.60 V and ff -40 C at 1.95 V (`setup_slack`, `hold_slack`) | at least 0 ns | 7.902, 0.144 | | | stock OpenROAD flow |
| Routing violations (`route_violations`) | 0 | 0 | | | stock OpenROAD flow |

Three rows of the project's own hold cases of the design review: the replica
cell's own loop (`pm_replica_loop`, 68.0, 68.9 and 66.8 degrees), its
quiescent current after the supply ramp (`startup_quiescent`, 0, 8.1 and
0 us), and the gain A of the model, Gm of the core times Rt of the
transimpedance stage from their block runs (`model_a`, 2.506, 2.495 and
2.507 V/V against 2.5 within 3 %). The model and its rows are of range 0.
Range 1's rows hold range 0's limits, with the error taken against
0.8 V + 10 x input, and its noise row has its own stretch figure.
Three planted faults must fail their rows: `open_startup` (the
start-up device's drain left open) fails `startup` (1400 us at tt),
`rf_unit_short` (one of the ten Rf units left out of `tia`) brings the
model's A to 2.245 to 2.257 and fails `model_a`, and `ctrl_lo_early`
(`lo_off` rising in the same cycle as `hi_on`) fails `ctrl_failures` with 7
failures. The start-up row takes the
worst of the bias outputs, Q's M3 current and the M3 drive of P and N.
The crossing corners (sf and fs at both temperatures, ff at 1.6 V, ss at
1.98 V, and ss and ff with res and cap swapped) are recorded in
`doc/crossings.txt` by `make crossings`, also on the extracted core and in
both ranges: the channel error stays within 1.7 mV in range 0
and 4.2 mV in range 1, the gain within 2.494 to 2.506 and 9.925 to
10.003 V/V, and every loop keeps at least 52.8 degrees (the FVF-AB cell on
`inp` at ss with res and cap swapped).

The range-change and chopped rows run the whole channel with `ctrl` in
Icarus through ngspice's d_cosim, from a 4 MHz clock with 1 ns edges
through 1 kOhm, its outputs driving the blocks' own input inverters with
0.15 ns edges. A range change is timed from the `range_sel` edge, so it
includes the two synchroniser flops and the 0.5 us between `hi_on` and
`lo_off`, which the bench reads at 0.50 us in both directions. Every other
row ties `hi_on`, `lo_off` and `chop` to a rail. The chopped output is
judged as its mean over whole chop periods, which the next stage's filter
takes, and its ripple is reported. The stage's offset at `out`
falls from 0.865 mV sigma parked to 0.023 mV chopped. The flow places and
routes `ctrl` in 108 cells of sky130_fd_sc_hd, 907 um2 of cell area, which
draws 4.3 uA at 4 MHz while chopping (ff, -40 C, 1.95 V, from the flow's
power report with the divider's toggle rates set).

The drawn core has its own configuration, `signoff/gm_core.toml`. Its
`signoff run` checks DRC in Magic and KLayout, the netgen match against
`spice/gm_core.spice` and extraction, and two rows of its own: the core's
incremental transconductance, with `sum` loaded by the transimpedance stage,
lies within 3 % of 2/R at -200, 0 and +200 mV in range 0 (`gm_tracking`), and
of 2/R of the two sense units at -50, 0 and +50 mV in range 1
(`gm_tracking_r1`). In that run, on the extracted core, it is 0.15, 0.74 and
0.12 % off in range 0 and 1.51, 2.22 and 1.56 % off in range 1 at tt, ss
and ff. Range 1 sits lower because each cell's tap impedance, some 50 Ohm,
adds to the 5 kOhm of the sense units; the sense units are drawn 1.6 % short
so that the channel's gain comes out at 10 V/V. In `make crossings`, also on the extracted
core, it is at most 0.84 % off in range 0 and 2.26 % in range 1.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`signoff/gm_core.toml` and `signoff/puflinear.toml` both end in
`SIGNOFF PASS`. `signoff/pending` still lists what is measured and unmet
outside the locked rows, each with its reason: the two noise stretch rows,
the review aims that are still open (quiescent spread, copy tracking) and
one fault of the sign-off tool (the labels of its table). `make test`
prints that list at its end. On 8 cores `.ci/run` took 18.4 and 19.1
minutes in two runs on fresh clones.

## Layout

![gm_core layout](doc/gm_core_layout.png)

The drawn layout, as `make png` renders the GDS that `make layout` writes
from this tree.

The transconductor core is drawn by one Magic Tcl script,
`layout/gm_core.tcl`, which places the kit's generated devices
(`magic::gencell`) and draws straight straps. `make layout` writes
`build/layout/gm_core.gds` (181.4 x 181.7 um, 32,967 um2 as sign-off measures
the bounding box, range switches and inverters included), and `make png`
renders the picture above from that GDS with `scripts/layout_png.py` and
KLayout's Python module.

- Metal3 trunks run in a channel between two columns of rows, one trunk a
  net shared between rows, and every port is labelled on its trunk at the
  cell edge.
- Each common-centroid group (M1 with its copy, M3 with its copies, the PMOS
  and NMOS flip pairs, the If sources) is one strip of unit fingers at one
  pitch inside one guard ring, with its end dummies inside the ring at the
  units' pitch and the trim finger inside the array.
- The followers of P and N sit in halves A B B A, each half in its own p-well
  inside one deep n-well, with the LVT cascodes of the M1 copies folded in
  two rows beside them in the same well.
- R is one row of eight units and two end dummies at one pitch, the two
  sense units at its centre. The range switches of P and N sit mirrored
  beside it in the same ring, with sense (`a`) and force (`f`) strapped
  separately to each tap. The Rbat strips of P and N are interleaved.
- The MIM units (Cbat, Cc, at most 30 x 30 um each) sit over the range
  switches, R, Rbat, the IB2 sinks, the inverters and the copy cascodes, and
  over no matched group.

## Set-up and commands

The project needs the `signoff` command (the sign-off tool of this flow,
installed with the machine and not a package), ngspice, tclsh with tcltest,
GNU make, Magic and netgen, OpenVAF for the model, Icarus Verilog built with
its `libvvp` and ngspice's `ivlng` bridge for the logic in ngspice, Yosys,
OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`) for the logic's flow, KLayout's Python module for the
picture, gnuplot for the datasheet's plots, and the sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`). Both commands below install tcl, ngspice
and make from Debian's packages where they are missing, and stop with a
message where `signoff`, Magic, netgen, OpenVAF, the logic tools or the kit
is missing, since Debian 13 has no package of Magic, OpenVAF or the flow.

| Command | What it does |
|---|---|
| `make main` | The main job: draws the core, compiles the model and the logic, then runs every channel bench (the logic's and the flow's included) and the core's own bench at tt (`CORNER=ss` or `ff` for another corner) through `signoff sim`, printing their figures |
| `make test` | The tests: the tcltest cases of the measurement helpers, the layout, then `signoff run` on every configuration in `signoff/`, then the open items. `.ci/run` calls it |
| `make layout` | Draws `build/layout/gm_core.gds` from `layout/gm_core.tcl` in Magic |
| `make png` | Renders `doc/gm_core_layout.png` from the GDS |
| `make model` | Compiles `va/puflinear.va` with OpenVAF into `build/va/puflinear.osdi`, which every simulation of `signoff/puflinear.toml` loads |
| `make rtl` | Compiles `rtl/ctrl.sv` with Icarus into `build/rtl/ctrl_cosim.vvp`, which the benches with the logic acting load through d_cosim |
| `make flow` | Runs the stock OpenROAD flow on `ctrl` (`scripts/flow.sh`, `flow/ctrl/`) into `build/flow` and prints its slack, violations, cells, area and supply current |
| `make datasheet` | Runs the `model` and `ac` benches at tt, ss and ff and remakes the datasheet's plots in `doc/` (installs gnuplot from Debian's packages where it is missing) |
| `make thd-record` | THD at 1 kHz for 100 to 400 mVpp at tt, transistors and model, recorded in `doc/thd_amplitude.txt` |
| `make if-mismatch` | The DC bench at ss with mismatch on the If sources and IB2 sinks alone, 40 samples on the schematic, recorded in `doc/if_mismatch.txt` |
| `make crossings` | The block benches, the core's own bench and the channel's channel, DC, start-up and loop benches at the crossing corners, in both ranges where a bench holds the core, eight runs at a time, recorded in `doc/crossings.txt` |

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| `puflinear` | `spice/puflinear.spice` | vdd vss inp inm vref out hi_on lo_off chop | bias, quiescent, gm_core, tia and the wire loads between them |
| `bias` | `spice/bias.spice` | vdd vss ib_core ib_tia | beta multiplier (nfet_01v8, K = 4, 25 kOhm of res_high_po), start-up inverter and injector, cascoded 4 uA outputs |
| `quiescent` | `spice/quiescent.spice` | vdd vss vref ib_core vbp vbq vqn vcp | replica cell Q on vref, ib_core input, follower and cascode bias, servo with its integrator, IB2 control |
| `gm_core` | `spice/gm_core.spice` | vdd vss inp inm sum vbp vbq vqn vcp hi_on lo_off | the drawn core (`layout/gm_core.tcl`): cells P and N, R (8 units of 2.5 kOhm, the two sense units 1.6 % short), eight range switches, the control inverters, class AB copies, no wire loads |
| `fvfab` | `spice/fvfab.spice` | vdd vss in a f d g vbp vbq vqn vcp | one FVF-AB cell, in halves A and B of unit fingers: follower in isolated p-wells (source `a`, sense), shunt and cascoded class AB source (drains on `f`, force), If and IB2 sources, Rbat (10 units) with Cbat (4 units), Cc |
| `mirrors` | `spice/mirrors.spice` | vdd vss inp inm d_p g_p d_n g_n vcp sum | class AB copies in unit fingers, N direct and P through PMOS and NMOS flip mirrors |
| `tia` | `spice/tia.spice` | vdd vss sum vref out ib_tia chop | LVT NMOS pair with an input chopper, PMOS mirror with a load chopper (transmission gates with LVT NMOS), non-overlapping phase generator, PMOS common source with a 57 uA class A sink, Miller Cc (6 units) with a nulling resistor, Rf (10 units), Cf |
| `ctrl` | `rtl/ctrl.sv` | clk rst_n range_sel chop_en hi_on lo_off chop | SystemVerilog: reset and input synchronisers, make-before-break range sequencer, chop divider (f_clk/32) |

The subcircuits are written by hand. Their junction areas and perimeters are
computed from the kit's per-finger rule (0.29 um of diffusion beside each
finger, inner diffusions shared). Only nfet_01v8, nfet_01v8_lvt, pfet_01v8,
the width-specific res_high_po_1p41 and res_high_po_0p35 (with `l` only, as
the generator draws them) and cap_mim_m3_1 in units of at most 30 x 30 um are
used.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| `channel` | transient through the bridge model, inp stepped to -200, 0, +200 mV, then in range 1 to -50, 0, +50 mV | error_mv, error_r1_mv |
| `dc` | DC sweep over +-210 mV, then in range 1 over +-55 mV in the same mismatch sample, each with the compatibility flag cleared and checked against cold operating points at its ends and centre (within 10 uV), `tcl/post.tcl dc` | gain, offset_mv, thd_dc_pct, pass, and the same with `_r1`; cold_uv, cold_r1_uv |
| `thd` | 1 kHz transient, 400 mVpp, then 100 mVpp in range 1, `tcl/post.tcl thd` | thd_pct, thd_r1_pct |
| `ac` | AC into 5 pF in both ranges, the responses written to `ac.dat` and `ac_r1.dat` | bw_khz, peaking_db, bw_r1_khz, peaking_r1_db |
| `idle` | settled transient at zero input | idd_ua |
| `startup` | 1 ms supply ramp, `tcl/post.tcl startup` | t90_us, worst of ib_core, ib_tia, M3 of the replica Q (t90_i3_q_us) and the M3 source-gate voltage of P and N (t90_vsg3_p_us, t90_vsg3_n_us) |
| `noise` | `.noise` with noiseless bridge arms in both ranges, `tcl/post.tcl noise` | vn_nv, vn_r1_nv, with the leading devices of each range in the log |
| `gm_gm` (`signoff/gm_core.toml`) | bias, quiescent, the core and tia, `sum` probed into the transimpedance stage, short DC sweeps | gm_err_pct against 2/R at -200, 0, +200 mV, gm_err_r1_pct against 2/R of the sense units at -50, 0, +50 mV in range 1 |
| `gm_core_block` | bias, quiescent and gm_core on the schematic, DC sweeps in both ranges, `.op` at -200, 0, +200 mV and at -50, +50 mV in range 1 | gm_us, gain_equiv and gain_equiv_r1 against an Rf replica, branch currents, VDS - VDSAT margins of every saturated device (worse half) and their least value margin_min_mv, copy ratios and their spread |
| `bias_block`, `tia_block` | the bias reference on a supply ramp, the transimpedance stage with an ideal input current | output currents, start-up, margins; transimpedance, bandwidth, noise and margins at out = 0.3, 0.8, 1.3 V |
| `model` | `tcl/model.tcl`: the core's and the transimpedance stage's block runs in both ranges, the fit (`tcl/fit.tcl`), the channel's DC sweeps and the model's sweeps in ngspice | dc_error_mv, a, vos_mv, c3, fp_khz, and in range 1 dc_error_r1_mv, a_r1, vos_r1_mv, c3_r1, fp_r1_khz, with gm_us and rt_kohm |
| `range_change` | `ctrl` through d_cosim from a 4 MHz clock asks for range 1, then range 0, bridge at 40 mV, `tcl/post.tcl range_change` | range_change_us (worst of settle_up_us and settle_down_us, from the request to within 0.1 % of the new out - vref), hi_on_lead_us, hi_on_lag_us |
| `chop`, `chop_r1` | `ctrl` chopping from reset, bridge at -200, 0, +200 mV (range 0) or -50, 0, +50 mV (range 1), `tcl/post.tcl chop` | chop_khz, error_chop_mv (output error averaged over four whole chop periods), chop_ripple_mv, and the same with `_r1` |
| `offset_chop` | the transimpedance stage on the channel's bias with the core stood in for at `sum`, chopper parked, then running at 125 kHz | offset_parked_mv, offset_chop_mv |
| `ctrl_tb` | `tests/rtl/run.sh`: Icarus testbench against a cycle model of `ctrl`, and the reset test, compiled from source each run | failures, unknowns |
| `ctrl_model` | `ctrl` through d_cosim switching the Verilog-A model's range at 40 mV | failures |
| `ctrl_flow` | `scripts/flow.sh`: the stock flow, then each Liberty corner timed alone, `tcl/flow_report.tcl` | setup_slack_ns, hold_slack_ns, route_violations, cells, area_um2, idd_ua |
| `thd_amplitude` | as `thd` at the amplitude given by `--at amp=...` (a quarter of it in range 1), for the record only | thd_pct, thd_r1_pct |
| `stb_fvf`, `stb_tia`, `stb_q` | `tcl/stb.tcl`: flatten, cut, Tian's double injection at several inputs | pm_p_deg, pm_n_deg and in range 1 pm_p_r1_deg, pm_n_r1_deg; pm_deg; pm_deg with pm_servo_deg and pm_qloop_deg |

Loops are cut on a flat copy of the netlist that sign-off simulates, the
extracted core included: each FVF-AB loop at its follower's drain, the
transimpedance loop at the Rf and Cf terminals on `out`, and the servo at the
IB2 gate line, with all of `gm_core` on its load side. The follower is found by
connection, since extraction names source and drain arbitrarily: every finger
whose gate is the cell's input and whose bulk is its `a` node is cut at
whichever diffusion sits on `d`, and the cut fails unless those fingers add
up to the follower's width in `spice/fvfab.spice` within 0.5 %. The replica's own loop
is measured with the servo held at its operating point. The block benches in
`benches/blocks/` are design-time checks of one block with ideal stand-ins
for some of its neighbours (the core's bench takes its bias from the bias
block, so its margins follow the real `ib_core`). `gm_core_block` reads device currents by instance name,
which extraction renumbers, so it runs on the schematic only.

## Documents

- `doc/design_review.rst`: the cases found in the plan, their fixes and what
  the runs show now.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/datasheet.rst`: the datasheet, with its plots `doc/datasheet_*.png`
  made by `make datasheet` (`scripts/datasheet_plots.tcl`).
- `doc/crossings.txt`: the record of `make crossings`.
- `doc/thd_amplitude.txt`: the record of `make thd-record`.
- `doc/if_mismatch.txt`: the record of `make if-mismatch`.
- `doc/gm_core_layout.png`: the drawn core, rendered by `make png`.
- `signoff/pending`: every open item, each with its reason.

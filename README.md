# Puflinear

Puflinear is an analog front end for a resistive sensor on SKY130 (sky130A). A
half-bridge of 20 kOhm arms, excited from 1.6 V, drives the two inputs through
10 kOhm each, and the channel gives `out = vref + 2.5 (inp - inm)` for up to
+-200 mV of input, so `out` spans 0.3 to 1.3 V about the 0.8 V reference into
5 pF. It runs from 1.6 to 1.98 V over -40 to 85 C.

A class AB flipped voltage follower (FVF-AB) transconductor copies each input
onto a low-impedance node. R = 20 kOhm between the two nodes turns the
difference into a current, and class AB copies deliver twice that current to
the virtual ground of a two-stage Miller transimpedance stage with
Rf = 25 kOhm. The gain 2 Rf / R is a 5:4 ratio of one res_high_po unit. A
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
   │                                     │ fvfab P ─ a_p ─R 20k─ a_n ─  │
   │            inm ──10k──────────────► │ fvfab N, class AB copies     │
   │                                     └──────────────┬───────────────┘
   │ ib_tia                                             │ sum
   │                                     ┌──────────────▼───────────────┐
   └────────────────────────────────────►│ tia: two-stage Miller        ├──► out (5 pF)
                                vref ───►│ Rf 25k, Cf, vref 0.8 V       │
                                         └──────────────────────────────┘
```

## Results

Figures of the `signoff run signoff/puflinear.toml` made by `make test` on
this tree. The transconductor core `gm_core` is simulated from its extracted
layout (capacitance only, from `build/layout/gm_core.gds`) in every row, the
40 mismatch samples included. Bias, quiescent and tia are schematics
(transistors with junction areas and estimated wire loads). The model row
compares the Verilog-A model, with parameters from that corner's block runs,
with the same transistors. Corners: tt (1.8 V, 27 C), ss (1.6 V, -40 C, res
and cap high), ff (1.98 V, 85 C, res and cap low). The datasheet,
[`doc/datasheet.rst`](doc/datasheet.rst), gives the same figures as min,
typical and max with pins, operating conditions, plots and the model.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Channel error against 0.8 V + 2.5 x input (`function_tt`, `function`) | at most 25 mV | 0.58 | 4.58 | 2.66 | extracted core |
| Gain, best fit over +-200 mV | 2.425 to 2.575 V/V | 2.500 | 2.483 | 2.504 | extracted core |
| THD, 400 mVpp at 1 kHz, transient | at most 0.5 % (0.2 % stretch) | 0.025 | 0.065 | 0.037 | extracted core |
| Phase margin, FVF-AB cell on inp | at least 45 deg | 65.2 | 65.2 | 64.7 | extracted core |
| Phase margin, FVF-AB cell on inm | at least 45 deg | 64.1 | 65.5 | 61.8 | extracted core |
| Phase margin, transimpedance loop over the output range | at least 45 deg | 78.7 | 78.3 | 77.4 | extracted core |
| Phase margin, quiescent-current servo and replica loop | at least 45 deg | 67.9 | 68.8 | 66.6 | extracted core |
| Offset sigma, 40 mismatch samples | at most 4 mV | | 1.56 | | extracted core |
| Samples meeting gain and THD, of 40 | at least 0.95 | | 1.00 | | extracted core |
| -3 dB bandwidth into 5 pF | at least 200 kHz | 1566 | 1066 | 2318 | extracted core |
| Supply current | at most 170 uA | 136.6 | | | extracted core |
| Start-up, t90 after a 1 ms ramp | at most 100 us | 0 | 6.9 | 0 | extracted core |
| Noise at 10 kHz, input-referred (stretch) | at most 50 nV/rtHz | 92.8 | | | extracted core, missed |
| DC agreement of the Verilog-A model, worst over +-200 mV | at most 10 mV | 0.16 | 0.30 | 0.25 | model against extracted core |
| Core area, bounding box of `gm_core` (reported) | 40,000 um2 in the plan | 34,043 um2 | | | layout |

Three rows of the project's own hold cases of the design review: the replica
cell's own loop (`pm_replica_loop`, 67.9, 68.8 and 66.6 degrees), its
quiescent current after the supply ramp (`startup_quiescent`, 0, 6.9 and
0 us), and the gain A of the model, Gm of the core times Rt of the
transimpedance stage from their block runs (`model_a`, 2.500, 2.486 and
2.504 V/V against 2.5 within 3 %). Two planted circuit faults must fail their
rows: `open_startup` (the start-up device's drain left open) fails `startup`,
and `rf_unit_short` (one of the five Rf units left out of `tia`) brings the
model's A to about 2.0 and fails `model_a`. The crossing corners (sf and fs at both temperatures, ff at 1.6 V, ss
at 1.98 V, and ss and ff with res and cap swapped) are recorded in
`doc/crossings.txt` by `make crossings`, also on the extracted core: the
channel error stays within 4.9 mV and every loop keeps at least 62 degrees
there.

The drawn core has its own configuration, `signoff/gm_core.toml`. Its
`signoff run` checks DRC in Magic and KLayout, the netgen match against
`spice/gm_core.spice` and extraction, and one row of its own: the core's
incremental transconductance at -200, 0 and +200 mV, with `sum` loaded by the
transimpedance stage, lies within 3 % of 2/R. In that run, on the extracted
core, it is 0.11 % off at tt, 2.34 % at ss (at -200 mV) and 0.32 % at ff. In
`make crossings`, also on the extracted core, it misses at -200 mV at two
crossing corners (3.24 % at fs, -40 C and 3.51 % at ss with low res and cap),
which is listed as open.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`signoff/gm_core.toml` and `signoff/puflinear.toml` both end in
`SIGNOFF PASS`. `signoff/pending` still lists what is measured and unmet
outside the locked rows, each with its reason: the noise stretch row, the
review aims that are still open, the core's own row at two crossings, and one
limit of the sign-off tool (on schematic runs it writes `fvfab` twice,
identically). `make test` prints that list at its end.

## Layout

![gm_core layout](doc/gm_core_layout.png)

The drawn layout, as `make png` renders the GDS that `make layout` writes
from this tree.

The transconductor core is drawn by one Magic Tcl script,
`layout/gm_core.tcl`, which places the kit's generated devices
(`magic::gencell`) and draws straight straps. `make layout` writes
`build/layout/gm_core.gds` (173.6 x 196.1 um, 34,043 um2 as sign-off measures
the bounding box), and `make png` renders the picture above from that GDS
with `scripts/layout_png.py` and KLayout's Python module.

- Metal3 trunks run in a channel on the left, one a net, and every port is
  labelled on its trunk at the cell edge.
- The followers of P and N sit in halves A B B A, each half in its own p-well
  inside one deep n-well, with the LVT cascodes of the M1 copies beside them
  in the same order.
- M1, M3 and their copies, and the flip pairs, are common-centroid groups
  with end dummies, their cascodes in rows beside them.
- The four R units sit in one row with end dummies, and the Rbat strips of P
  and N are interleaved.
- The MIM units (Cbat, Cc) sit over the device rows, which use metal1 and
  metal2 only.

## Set-up and commands

The project needs the `signoff` command (the sign-off tool of this flow,
installed with the machine and not a package), ngspice, tclsh with tcltest,
GNU make, Magic and netgen, OpenVAF for the model, KLayout's Python module
for the picture, gnuplot for the datasheet's plots, and the sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`). Both commands below install tcl, ngspice
and make from Debian's packages where they are missing, and stop with a
message where `signoff`, Magic, netgen, OpenVAF or the kit is missing, since
Debian 13 has no package of Magic or OpenVAF.

| Command | What it does |
|---|---|
| `make main` | The main job: draws the core, then runs every channel bench and the core's own bench at tt (`CORNER=ss` or `ff` for another corner) through `signoff sim`, printing their figures |
| `make test` | The tests: the tcltest cases of the measurement helpers, the layout, then `signoff run` on every configuration in `signoff/`, then the open items. `.ci/run` calls it |
| `make layout` | Draws `build/layout/gm_core.gds` from `layout/gm_core.tcl` in Magic |
| `make png` | Renders `doc/gm_core_layout.png` from the GDS |
| `make model` | Compiles `va/puflinear.va` with OpenVAF into `build/va/puflinear.osdi`, which every simulation of `signoff/puflinear.toml` loads |
| `make datasheet` | Runs the `model` and `ac` benches at tt, ss and ff and remakes the datasheet's plots in `doc/` (installs gnuplot from Debian's packages where it is missing) |
| `make thd-record` | THD at 1 kHz for 100 to 400 mVpp at tt, transistors and model, recorded in `doc/thd_amplitude.txt` |
| `make if-mismatch` | The DC bench at ss with mismatch on the If sources and IB2 sinks alone, 40 samples on the schematic, recorded in `doc/if_mismatch.txt` |
| `make crossings` | The block benches, the core's own bench and the channel's channel, DC, start-up and loop benches at the crossing corners, recorded in `doc/crossings.txt` |

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| `puflinear` | `spice/puflinear.spice` | vdd vss inp inm vref out | bias, quiescent, gm_core, tia and the wire loads between them |
| `bias` | `spice/bias.spice` | vdd vss ib_core ib_tia | beta multiplier (nfet_01v8, K = 4, 25 kOhm of res_high_po), start-up inverter and injector, cascoded 4 uA outputs |
| `quiescent` | `spice/quiescent.spice` | vdd vss vref ib_core vbp vbq vqn vcp | replica cell Q on vref, ib_core input, follower and cascode bias, servo with its integrator, IB2 control |
| `gm_core` | `spice/gm_core.spice` | vdd vss inp inm sum vbp vbq vqn vcp | the drawn core (`layout/gm_core.tcl`): cells P and N, R (4 units), class AB copies, no wire loads |
| `fvfab` | `spice/fvfab.spice` | vdd vss in a d g vbp vbq vqn vcp | one FVF-AB cell, in halves A and B of unit fingers: follower in isolated p-wells, shunt, cascoded class AB source, If and IB2 sources, Rbat (10 units) with Cbat (4 units), Cc |
| `mirrors` | `spice/mirrors.spice` | vdd vss inp inm d_p g_p d_n g_n vcp sum | class AB copies in unit fingers, N direct and P through PMOS and NMOS flip mirrors |
| `tia` | `spice/tia.spice` | vdd vss sum vref out ib_tia | LVT NMOS pair, PMOS common source with a 57 uA class A sink, Miller Cc with a nulling resistor, Rf (5 units), Cf |

The subcircuits are written by hand. Their junction areas and perimeters are
computed from the kit's per-finger rule (0.29 um of diffusion beside each
finger, inner diffusions shared). Only nfet_01v8, nfet_01v8_lvt, pfet_01v8,
the width-specific res_high_po_1p41 and res_high_po_0p35 (with `l` only, as
the generator draws them) and cap_mim_m3_1 in units of at most 30 x 30 um are
used.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| `channel` | transient through the bridge model, inp stepped to -200, 0, +200 mV | error_mv |
| `dc` | DC sweep over +-210 mV, `tcl/post.tcl dc` | gain, offset_mv, thd_dc_pct, pass |
| `thd` | 1 kHz, 400 mVpp transient, `tcl/post.tcl thd` | thd_pct |
| `ac` | AC into 5 pF, the response written to `ac.dat` | bw_khz, peaking_db |
| `idle` | settled transient at zero input | idd_ua |
| `startup` | 1 ms supply ramp, `tcl/post.tcl startup` | t90_us, worst of ib_core, ib_tia and M3 of the replica Q (t90_i3_q_us) |
| `noise` | `.noise` with noiseless bridge arms, `tcl/post.tcl noise` | vn_nv, with the leading devices in the log |
| `gm_gm` (`signoff/gm_core.toml`) | bias, quiescent, the core and tia, `sum` probed into the transimpedance stage, three short DC sweeps | gm_err_pct against 2/R at -200, 0, +200 mV, gm_us, r_kohm |
| `gm_core_block` | quiescent and gm_core on the schematic with an ideal 4 uA ib_core, DC sweep, `.op` at -200, 0, +200 mV | gm_us, branch currents, VDS - VDSAT margins of the worse half, copy ratios, idd_ua |
| `model` | `tcl/model.tcl`: the core's and the transimpedance stage's block runs, the fit (`tcl/fit.tcl`), the channel's DC sweep and the model's sweep in ngspice | dc_error_mv, a, vos_mv, c3, fp_khz, with gm_us and rt_kohm |
| `thd_amplitude` | as `thd` at the amplitude given by `--at amp=...`, for the record only | thd_pct |
| `stb_fvf`, `stb_tia`, `stb_q` | `tcl/stb.tcl`: flatten, cut, Tian's double injection at several inputs | pm_p_deg, pm_n_deg; pm_deg; pm_deg with pm_servo_deg and pm_qloop_deg |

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
for its neighbours. `gm_core_block` reads device currents by instance name,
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

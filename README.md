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
 inp ──10k── ┌──────────────── gm_core ─────────────────┐
             │ fvfab P ── a_p ──R 20k── a_n ── fvfab N  │
 inm ──10k── │ fvfab Q (on vref) + servo ── IB2 line    │       ┌── tia ─────────────┐
             │ class AB copies (N direct, P flipped) ───┼─ sum ─┤ two-stage Miller   ├── out (5 pF)
             └───────────────────▲──────────────────────┘       │ Rf 25k, Cf         │
                          ib_core│                     ib_tia ──┤ vref 0.8 V         │
                  bias ──────────┴──────────────────────────────┘────────────────────┘
        (beta multiplier, K = 4, with start-up)
```

## Results

Figures of the `signoff run signoff/puflinear.toml` made by `make test` on
this tree. Every figure is from the schematic (transistors with junction areas
and estimated wire loads); no layout is drawn or extracted yet, and the model
does not exist yet. Corners: tt (1.8 V, 27 C), ss (1.6 V, -40 C, res and cap
high), ff (1.98 V, 85 C, res and cap low).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Channel error against 0.8 V + 2.5 x input (`function_tt`, `function`) | at most 25 mV | 0.59 | 4.11 | 2.37 | schematic |
| Gain, best fit over +-200 mV | 2.425 to 2.575 V/V | 2.500 | 2.485 | 2.503 | schematic |
| THD, 400 mVpp at 1 kHz, transient | at most 0.5 % (0.2 % stretch) | 0.035 | 0.076 | 0.044 | schematic |
| Phase margin, FVF-AB cell on inp | at least 45 deg | 65.7 | 65.8 | 64.7 | schematic |
| Phase margin, FVF-AB cell on inm | at least 45 deg | 66.0 | 65.9 | 63.8 | schematic |
| Phase margin, transimpedance loop over the output range | at least 45 deg | 80.7 | 79.7 | 80.1 | schematic |
| Phase margin, quiescent-current servo and replica loop | at least 45 deg | 66.2 | 67.1 | 65.0 | schematic |
| Offset sigma, 40 mismatch samples | at most 4 mV | | 1.63 | | schematic |
| Samples meeting gain and THD, of 40 | at least 0.95 | | 1.00 | | schematic |
| -3 dB bandwidth into 5 pF | at least 200 kHz | 1469 | 1018 | 2107 | schematic |
| Supply current | at most 170 uA | 134.2 | | | schematic |
| Start-up, t90 after a 1 ms ramp | at most 100 us | 0 | 6.4 | 0 | schematic |
| Noise at 10 kHz, input-referred (stretch) | at most 50 nV/rtHz | 93.4 | | | schematic, missed |
| DC agreement of the Verilog-A model | at most 10 mV | | | | not built |
| Core area (reported) | | | | | not drawn |

Two rows of the project's own hold cases of the design review: the replica
cell's own loop (`pm_replica_loop`, 66.2, 67.1 and 65.0 degrees) and its
quiescent current after the supply ramp (`startup_quiescent`, 0, 6.4 and
0 us). The crossing corners (sf and fs at both temperatures, ff at 1.6 V, ss
at 1.98 V, and ss and ff with res and cap swapped) are recorded in
`doc/crossings.txt` by `make crossings`: the channel error stays within
4.7 mV and every loop keeps at least 62 degrees there.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The run
ends in `SIGNOFF OPEN` today, because the items in `signoff/pending` are still
open: the Verilog-A model, the drawn core and its planted faults, the noise
stretch row and the review cases that are still open.

## Set-up and commands

The project needs the `signoff` command (the sign-off tool of this flow,
installed with the machine and not a package), ngspice, tclsh with tcltest,
GNU make and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). Both
commands below install tcl, ngspice and make from Debian's packages where they
are missing, and stop with a message where `signoff` or the kit is missing.

| Command | What it does |
|---|---|
| `make main` | The main job: every channel bench at tt (`CORNER=ss` or `ff` for another corner) through `signoff sim`, printing its figures |
| `make test` | The tests: the tcltest cases of the measurement helpers, then `signoff run` on every configuration in `signoff/`, then the open items. `.ci/run` calls it |
| `make crossings` | The block benches and the channel's loop and DC benches at the crossing corners, recorded in `doc/crossings.txt` |

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| `puflinear` | `spice/puflinear.spice` | vdd vss inp inm vref out | bias, quiescent, gm_core, tia and the wire loads between them |
| `bias` | `spice/bias.spice` | vdd vss ib_core ib_tia | beta multiplier (nfet_01v8, K = 4, 25 kOhm of res_high_po), start-up inverter and injector, cascoded 4 uA outputs |
| `quiescent` | `spice/quiescent.spice` | vdd vss vref ib_core vbp vbq vqn vcp | replica cell Q on vref, ib_core input, follower and cascode bias, servo with its integrator, IB2 control |
| `gm_core` | `spice/gm_core.spice` | vdd vss inp inm sum vbp vbq vqn vcp | the core to be drawn: cells P and N, R (4 units), class AB copies, no wire loads |
| `fvfab` | `spice/fvfab.spice` | vdd vss in a d g vbp vbq vqn vcp | one FVF-AB cell, in halves A and B of unit fingers: follower in isolated p-wells, shunt, cascoded class AB source, If and IB2 sources, Rbat (10 units) with Cbat (4 units), Cc |
| `mirrors` | `spice/mirrors.spice` | vdd vss inp inm d_p g_p d_n g_n vcp sum | class AB copies in unit fingers, N direct and P through PMOS and NMOS flip mirrors |
| `tia` | `spice/tia.spice` | vdd vss sum vref out ib_tia | LVT NMOS pair, PMOS common source with a 57 uA class A sink, Miller Cc with a nulling resistor, Rf (5 units), Cf |

The subcircuits are written by hand. Their junction areas and perimeters are
computed from the kit's per-finger rule (0.29 um of diffusion beside each
finger, inner diffusions shared). Only nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and
cap_mim_m3_1 are used.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| `channel` | transient through the bridge model, inp stepped to -200, 0, +200 mV | error_mv |
| `dc` | DC sweep over +-210 mV, `tcl/post.tcl dc` | gain, offset_mv, thd_dc_pct, pass |
| `thd` | 1 kHz, 400 mVpp transient, `tcl/post.tcl thd` | thd_pct |
| `ac` | AC into 5 pF | bw_khz, peaking_db |
| `idle` | settled transient at zero input | idd_ua |
| `startup` | 1 ms supply ramp, `tcl/post.tcl startup` | t90_us, worst of ib_core, ib_tia and M3 of the replica Q (t90_i3_q_us) |
| `noise` | `.noise` with noiseless bridge arms, `tcl/post.tcl noise` | vn_nv, with the leading devices in the log |
| `gm_core_block` | quiescent and gm_core on the schematic with an ideal 4 uA ib_core, DC sweep, `.op` at -200, 0, +200 mV | gm_us, branch currents, VDS - VDSAT margins of the worse half, copy ratios, idd_ua |
| `stb_fvf`, `stb_tia`, `stb_q` | `tcl/stb.tcl`: flatten, cut, Tian's double injection at several inputs | pm_p_deg, pm_n_deg; pm_deg; pm_deg with pm_servo_deg and pm_qloop_deg |

Loops are cut on a flat copy of the netlist that sign-off simulates: each
FVF-AB loop at its follower's drain, the transimpedance loop at the Rf and Cf
terminals on `out`, and the servo at the IB2 gate line. The replica's own loop
is measured with the servo held at its operating point. The block benches in
`benches/blocks/` are design-time checks of one block with ideal stand-ins
for its neighbours.

## Documents

- `doc/design_review.rst`: the cases found in the plan, their fixes and what
  the runs show now.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.txt`: the record of `make crossings`.
- `signoff/pending`: every open item, each with its reason.

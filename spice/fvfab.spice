.subckt fvfab vdd vss in a f d g vbp vbq vqn vcp

* Matched devices are split into halves A and B of unit fingers, as drawn.
* Junction geometry is per finger with shared inner diffusions.

* FOLLOWER
XM2A d in a a sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16   ; half in its own isolated p-well, low VGS keeps M1 out of triode at in = 0.6 V
XM2B d in a a sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16   ; 240 um2 in all for offset

* CLASS AB SINK AND SOURCE
* Their drains meet on f, the force side of the cell, which reaches R through
* its own switch, so the follower's source a senses the tap.
XM1A f g vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16   ; W/L 30 in all, weak inversion at the 16 uA peak
XM1B f g vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16   ; 480 um2 in all to match its copy
XM3A s3 d vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.18 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6   ; 56 units of 21.43 um with B, short L for headroom
XM3B s3 d vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.18 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6   ; 216 um2 in all to match its copy
XM3CA f vcp s3 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76   ; L 0.5 for output resistance, same density as the copy cascodes
XM3CB f vcp s3 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76

* FOLLOWER CURRENT AND IB2 COPY
XM11FA d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74   ; If, 4:1 of the vbp diode in 8 um fingers
XM11FB d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74   ; 320 um2 in all for If matching
XM11B d vbq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; IB2 into d, 2:1 of the vbq diode

* LEVEL SHIFT
* Rbat is ten equal strips in series, so the two cells' strips can be interleaved.
XRBAT1 d rb1 vss sky130_fd_pr__res_high_po_0p35 l=60   ; 600 kOhm in all, IB2 of 0.5 to 2.4 uA over corners
XRBAT2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 l=60
XRBAT10 rb9 g vss sky130_fd_pr__res_high_po_0p35 l=60
XCBAT1 d g sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 2 x 2 units, 1.5x the gate load on g, removes the Rbat pole from the local loop
XCBAT2 d g sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBAT3 d g sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBAT4 d g sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM12 g vqn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; IB2 sink, 2:1 of the vqn diode

* COMPENSATION
XCC d vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF, with the copy gates puts the crossover near 3 MHz at the class AB peak
.ends fvfab

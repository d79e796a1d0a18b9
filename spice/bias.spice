.subckt bias vdd vss ib_core ib_tia

* BETA MULTIPLIER
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ moderate to weak inversion at 2 uA, long for matching
XM2A vp vn vr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4 as four units of XM1
XM2B vp vn vr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2C vp vn vr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2D vp vn vr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long for matching, VSG leaves headroom for XM2 at ss 1.6 V
XM4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DEGENERATION, 25 KOHM
XR1 vr r1 vss sky130_fd_pr__res_high_po_1p41 l=20.5 $ five units set 2 uA a branch at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XR3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XR4 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XR5 r4 vss vss sky130_fd_pr__res_high_po_1p41 l=20.5

* CASCODE BIAS
XM5 vc vc vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ W/L 0.16 keeps vc 0.15 V or more above vss at 1.6 V and leaves XM10 its VSD
XM6 vc vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of XM1, 1 uA

* START-UP
* While vn is low, su follows vdd and XM9 pulls vp down. Once the core runs,
* XM8 holds su within a few mV of vss, which leaves XM9 at pA leakage.
XM7 su vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak pull-up, under 0.4 uA at every corner
XM8 su vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ strong against XM7
XM9 vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up injection, long for low leakage

* OUTPUT TO GM_CORE
XM10A pc1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two units of XM4 give 4 uA
XM10B pc1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM11 ib_core vc pc1 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, wide for a low VSG above XM10

* OUTPUT TO TIA
XM12A pc2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two units of XM4 give 4 uA
XM12B pc2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM13 ib_tia vc pc2 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, wide for a low VSG above XM12

* WIRE LOADS
Cw_vp vp vss 20f $ six gates
Cw_vn vn vss 10f
Cw_vr vr vss 5f
Cw_vc vc vss 10f
Cw_su su vss 5f
Cw_pc1 pc1 vss 5f
Cw_pc2 pc2 vss 5f

.ends bias

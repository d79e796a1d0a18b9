.subckt gm_core vdd vss inp inm sum vbp vbq vqn vcp hi_on lo_off

* TRANSCONDUCTOR CELLS
XP vdd vss inp a_p f_p d_p g_p vbp vbq vqn vcp fvfab
XN vdd vss inm a_n f_n d_n g_n vbp vbq vqn vcp fvfab

* DEGENERATION R, 8 UNITS OF 2.5 KOHM
* Range 0 takes the whole string between the end taps e_p and e_n, range 1
* the two sense units between s_p and s_n.
XR1 e_p r1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XR2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XR3 r2 s_p vss sky130_fd_pr__res_high_po_1p41 l=9.65
XR4 s_p rm vss sky130_fd_pr__res_high_po_1p41 l=9.475   ; sense units 1.6 % short for the taps' closed-loop impedance in range 1
XR5 rm s_n vss sky130_fd_pr__res_high_po_1p41 l=9.475
XR6 s_n r6 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XR7 r6 r7 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XR8 r7 e_n vss sky130_fd_pr__res_high_po_1p41 l=9.65

* RANGE SWITCHES
* Sense (a) and force (f) reach each tap through switches of their own, so
* no on-resistance is in the gain. 40 um: under 200 Ohm up to a 0.65 V tap at
* ss, -40 C, 1.6 V; the highest tap sits at 0.54 V there (about 70 Ohm).
XSLAP a_p lo e_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSLFP f_p lo e_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSHAP a_p hi s_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSHFP f_p hi s_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSLAN a_n lo e_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSLFN f_n lo e_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSHAN a_n hi s_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSHFN f_n hi s_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CONTROL INVERTERS
* lo is high while lo_off is low, so an all-zero word selects range 0.
XIHN hib hi_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIHP hib hi_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIH2N hi hib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives four 40 um gates
XIH2P hi hib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XILN lo lo_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XILP lo lo_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLASS AB COPIES
XCOPY vdd vss inp inm d_p g_p d_n g_n vcp sum mirrors
.ends gm_core

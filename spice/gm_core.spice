.subckt gm_core vdd vss inp inm sum vbp vbq vqn vcp

* TRANSCONDUCTOR CELLS
XP vdd vss inp a_p d_p g_p vbp vbq vqn vcp fvfab
XN vdd vss inm a_n d_n g_n vbp vbq vqn vcp fvfab

* DEGENERATION R, 4 UNITS
XR1 a_p r1 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XR2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XR3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
XR4 r3 a_n vss sky130_fd_pr__res_high_po_1p41 l=20.5

* CLASS AB COPIES
XCOPY vdd vss inp inm d_p g_p d_n g_n vcp sum mirrors
.ends gm_core

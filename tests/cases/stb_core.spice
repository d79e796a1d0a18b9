* gm_core as drawn in the schematic, with the cells expanded by the flattener
.subckt gm_core vdd vss inp inm sum vbp vbq vqn vcp
XP vdd vss inp a_p d_p g_p vbp vbq vqn vcp fvfab
XN vdd vss inm a_n d_n g_n vbp vbq vqn vcp fvfab
XR1 a_p a_n vss sky130_fd_pr__res_high_po_1p41 l=20.5
XMP1CA x inp p1 p1 sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3
XMP1CB x inp p1 p1 sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3
XMN1CA sum inm n1 n1 sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3
.ends gm_core

* follower cell, replica block and the level above gm_core
.subckt fvfab vdd vss in a d g vbp vbq vqn vcp
XM2A d in a a sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3
XM2B a in d a sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3
XM1 a g vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=4
XM11F d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4
XM12 g vqn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8
Cw_d d vss 20f
.ends fvfab

.subckt quiescent vdd vss vref vbp vbq vqn vcp x
XQ vdd vss vref a_q d_q g_q vbp vbq vqn vcp fvfab
XMT vqn x ts vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18
XMQN vqn vqn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
XM12B vbq vqn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
Cw_vqn vqn vss 20f
.ends quiescent

.subckt chip vdd vss inp inm vref sum
xquiescent vdd vss vref vbp vbq vqn vcp x quiescent
xgm vdd vss inp inm sum vbp vbq vqn vcp gm_core
.ends chip

xdut vdd 0 inp inm vref sum chip

* a follower of two instances, 60 um and 2 x 25 um
.subckt fvfab vdd vss in a d g vbp vbq vqn vcp
XM2A d in a a sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=3
XM2B a in d a sky130_fd_pr__nfet_01v8_lvt w=25u l=2 m=2
XM1 a g vss a sky130_fd_pr__nfet_01v8_lvt w=120 l=4
XMC d in s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2
.ends fvfab

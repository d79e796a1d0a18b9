* transimpedance stage with Rf in ten units, loaded at the top
.subckt tia vdd vss sum vref out ib_tia
XMP out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5
XMN out ib_tia vss vss sky130_fd_pr__nfet_01v8 w=70 l=1
XRF1 sum rf1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF4 rf3 rf4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF5 rf4 rf5 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF6 rf5 rf6 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF7 rf6 rf7 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF8 rf7 rf8 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF9 rf8 rf9 vss sky130_fd_pr__res_high_po_1p41 l=9.65
XRF10 rf9 out vss sky130_fd_pr__res_high_po_1p41 l=9.65
XCF sum out sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Cw_rf rf5 vss 5f
.ends tia

.subckt chip vdd vss sum vref out
xtia vdd vss sum vref out ib_tia tia
.ends chip

xdut vdd 0 sum vref out chip
cload out 0 5p

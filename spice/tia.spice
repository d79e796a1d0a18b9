.subckt tia vdd vss sum vref out ib_tia chop

* Fingered devices use the usual per-finger junction geometry: with finger
* width Wf, ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29, and
* pd, ps = 2*(same finger count)*(Wf + 0.29).

* BIAS MIRROR
* 5 um fingers at L 1 throughout, so diode, tail and sink ratio by finger count
XMB ib_tia ib_tia vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 uA reference, L 1 for output resistance
XMT tail ib_tia vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 2 fingers, 8 uA tail for input-pair gm (noise)

* INPUT PAIR
* Bulk on vss, not an isolated p-well: the body effect lowers the common
* source, which the pair's VDS needs at sf, -40 C, 1.6 V (slow PMOS load).
* The tail still keeps 0.26 V of VDS at ss and fs, -40 C. Gate sum is the
* inverting input.
XM1 d1 sum tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; W/L 40 for weak inversion, area for offset
XM2 n1 vref tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; matched to XM1

* LOAD MIRROR
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; area for flicker noise, W/L 50 keeps VSG low at slow PMOS and -40 C
XM4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; matched to XM3

* OUTPUT STAGE
XMP out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 ; L 0.35 and W/L 570 for low VSG, so n1 leaves XM2 its VDS at out 1.3 V
XMN out ib_tia vss vss sky130_fd_pr__nfet_01v8 w=70 l=1 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 ; 14 fingers, about 57 uA class A sink, VDS 0.3 V at out 0.3 V

* COMPENSATION
XRZ n1 cz vss sky130_fd_pr__res_high_po_1p41 l=20.5 ; 5 kOhm, above 1/gm of XMP at its lowest current
XCC1 cz out sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58 ; about 10 pF in 2 x 3 units, sets the loop crossover near 1.6 MHz
XCC2 cz out sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCC3 cz out sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCC4 cz out sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCC5 cz out sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCC6 cz out sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58

* FEEDBACK
* Rf is ten separate 2.5 kOhm units, 25 kOhm, the unit of the R string in gm_core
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
XCF sum out sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 0.3 pF, zero against Rf and the sum capacitance

* WIRE LOADS
Cw_tail tail vss 10f ; pair common source
Cw_d1 d1 vss 10f ; mirror gate line
Cw_n1 n1 vss 15f ; first-stage output to XMP and XRZ
Cw_cz cz vss 5f ; XRZ to XCC
Cw_rf rf5 vss 5f ; Rf chain midpoint

.ends tia

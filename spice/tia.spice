.subckt tia vdd vss sum vref out ib_tia chop

* Fingered devices use the usual per-finger junction geometry: with finger
* width Wf, ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29, and
* pd, ps = 2*(same finger count)*(Wf + 0.29).

* BIAS MIRROR
* 5 um fingers at L 1 throughout, so diode, tail and sink ratio by finger count
XMB ib_tia ib_tia vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 uA reference, L 1 for output resistance
XMT tail ib_tia vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 2 fingers, 8 uA tail for input-pair gm (noise)

* CHOPPER PHASES
* chop low gives phase a (straight), chop high phase b (swapped). Each phase
* waits for the other's NMOS drive to fall, and the delay capacitor on the
* first inverter of each chain sets the dead time.
XCIN chop_b chop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, the pin sees one gate pair
XCIP chop_b chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS for a centred threshold
XCBN chop_n chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XCIN
XCBP chop_n chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XCIP

* phase a gate, nor of chop and pb
XNA1N a0 chop_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one small inverter
XNA2N a0 pb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XNA1N
XNA1P anor chop_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the inverter PMOS
XNA2P a0 pb anor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNA1P

* phase b gate, nor of chop_b and pa
XNB1N b0 chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XNA1N
XNB2N b0 pa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XNA1N
XNB1P bnor chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNA1P
XNB2P b0 pa bnor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNA1P

* phase a delay and drivers
XDA1N a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, slow fall into XCDA
XDA1P a1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small, only the turn-off edge
XCDA a1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 0.4 pF, the dead time, placed over the logic
XDA2N a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XCIN
XDA2P a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XCIP
XPA1N pa_b a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives four switch PMOS and XPA2
XPA1P pa_b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS
XPA2N pa pa_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives four switch NMOS and the b gate
XPA2P pa pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the NMOS

* phase b delay and drivers
XDB1N b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XDA1N
XDB1P b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XDA1P
XCDB b1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; matched to XCDA
XDB2N b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XCIN
XDB2P b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XCIP
XPB1N pb_b b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XPA1N
XPB1P pb_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPA1P
XPB2N pb pb_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPA2N
XPB2P pb pb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XPA2P

* INPUT CHOPPER
* Straight: sum to g1 (XM1), vref to g2. Swapped: sum to g2, vref to g1.
* The four transmission gates are alike, with sum and vref on the shared middle
* diffusion, so both inputs see the same switch capacitance and charge.
XIS1N sum pa g1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; LVT for 0.8 V at ss, about 2.5 kOhm there
XIS1P sum pa_b g1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; ff end, and offsets the NMOS charge
XIS2N vref pa g2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matched to XIS1N
XIS2P vref pa_b g2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matched to XIS1P
XIX1N sum pb g2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matched to XIS1N
XIX1P sum pb_b g2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matched to XIS1P
XIX2N vref pb g1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matched to XIS1N
XIX2P vref pb_b g1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matched to XIS1P

* INPUT PAIR
* Bulk on vss, not an isolated p-well: the body effect lowers the common
* source, which the pair's VDS needs at sf, -40 C, 1.6 V (slow PMOS load).
* The tail still keeps 0.26 V of VDS at ss and fs, -40 C. sum is the
* inverting input in both chopper states.
XM1 d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; W/L 40 for weak inversion, area for offset
XM2 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; matched to XM1

* LOAD MIRROR
* The pair drains stay on their mirror halves, and the load chopper moves
* the diode connection (mg) and the output (n1) between d1 and d2. Its
* switches carry gate current only, so they cost the pair no VDS, and the
* mirror's own offset and flicker noise are chopped with the pair's.
XM3 d1 mg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; area for flicker noise, W/L 50 keeps VSG low at slow PMOS and -40 C
XM4 d2 mg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; matched to XM3

* LOAD CHOPPER
* Straight: XM3 the diode (d1 to mg), d2 to n1. Swapped: d2 to mg, d1 to n1.
XLS1N d1 pa mg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT for the mirror nodes near 0.45 V at ss, -40 C
XLS1P d1 pa_b mg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; carries the nodes near vdd at ff
XLS2N d2 pa n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLS1N
XLS2P d2 pa_b n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLS1P
XLX1N d2 pb mg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLS1N
XLX1P d2 pb_b mg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLS1P
XLX2N d1 pb n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLS1N
XLX2P d1 pb_b n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLS1P

* OUTPUT STAGE
XMP out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 ; L 0.35 and W/L 570 for low VSG, so n1 leaves the pair its VDS at out 1.3 V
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
Cw_g1 g1 vss 5f ; chopper to XM1 gate
Cw_g2 g2 vss 5f ; chopper to XM2 gate
Cw_d1 d1 vss 10f ; XM1, XM3 and two load switches
Cw_d2 d2 vss 10f ; XM2, XM4 and two load switches
Cw_mg mg vss 10f ; mirror gate line
Cw_n1 n1 vss 15f ; first-stage output to XMP and XRZ
Cw_cz cz vss 5f ; XRZ to XCC
Cw_rf rf5 vss 5f ; Rf chain midpoint
Cw_pa pa vss 10f ; phase lines along both choppers
Cw_pa_b pa_b vss 10f
Cw_pb pb vss 10f
Cw_pb_b pb_b vss 10f

.ends tia

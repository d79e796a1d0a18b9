.subckt quiescent vdd vss vref ib_core vbp vbq vqn vcp

* REPLICA CELL
XQ vdd vss vref a_q a_q d_q g_q vbp vbq vqn vcp fvfab   ; replica for the quiescent-current servo, a_q unloaded
XCCQ1 d_q vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25   ; 5 pF in 2 x 2 units, since Q has no copies on d_q and no R on a_q
XCCQ2 d_q vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCQ3 d_q vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCQ4 d_q vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* IB_CORE INPUT, 1 UA UNITS
XMI1 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLLOWER CURRENT BIAS
XMBP vbp ib_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; long L, weak inversion, so M11F stays saturated on 0.25 V

* CASCODE BIAS
* The VSD left to the short PMOS under the vcp cascodes is the drop of XRCR and
* the triode device XMCR. XMCR is short, so its drop grows at the cold corners,
* where the flip pair needs it at its peak current. The fast hot corners cannot
* take more, because the flip cascode's own VSD shrinks by the same amount.
XMBC vcp ib_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC vcp vcp cr vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58   ; M3C current density
XMCR cr vcp rcr vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; triode, L 0.25 for the steeper threshold shift with temperature
XRCR vdd rcr vss sky130_fd_pr__res_high_po_0p35 l=110   ; about 110 mV at 1 uA

* SERVO REFERENCE, 125 NA INTO X
XMBS sr ib_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR1 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR2 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR3 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR4 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR5 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR6 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR7 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR8 sr sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSRO x sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1/8 of the 1 uA reference

* SERVO SENSE, 1/8 COPY OF M3 OF Q, THEN 4:1 DOWN
XMQ3 q3 d_q vdd vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.18 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76   ; 7 of the 56 units of M3, 0.5 uA
XMQ3C sd vcp q3 vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XMSD1 sd sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD2 sd sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD3 sd sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD4 sd sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSDO x sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1/4 down again, so the servo gain fits a 10 pF integrator

* SERVO INTEGRATOR
XCS1 x xz sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58   ; 10 pF in 2 x 3 units, servo crossover near 30 kHz
XCS2 x xz sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCS3 x xz sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCS4 x xz sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCS5 x xz sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XCS6 x xz sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
XRZ xz vss vss sky130_fd_pr__res_high_po_0p35 l=300   ; zero near 55 kHz against the Rbat-Cbat pole of Q

* IB2 CONTROL
* XRS is the same ten strips as Rbat, so Vbat moves 2x the swing of x on every corner.
XRS1 vdd rs1 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS7 rs6 rs7 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS8 rs7 rs8 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS9 rs8 rs9 vss sky130_fd_pr__res_high_po_0p35 l=60
XRS10 rs9 ts vss sky130_fd_pr__res_high_po_0p35 l=60
XMT vqn x ts vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; short L keeps x above 0.6 V at the slow corner
XMQN vqn vqn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; IB2/2
XM12B vbq vqn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBQ vbq vbq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
Cw_x x vss 10f
Cw_a_q a_q vss 15f
Cw_d_q d_q vss 20f
Cw_g_q g_q vss 20f
.ends quiescent

.subckt mirrors vdd vss inp inm d_p g_p d_n g_n vcp sum

* The copies are meant to be 1.8 % stronger than the cell devices, which trims
* out the follower slope (0.988, from M2 output conductance) and keeps the
* quiescent currents cancelled. A copy of M3 has 57 units of 21.43 um against
* the cell's 56, the 57th a single centre finger. A copy of M1 keeps the cell's
* 20 um fingers and is 3.905 um long against 4.00 um, because the current of
* this device goes as about L^-0.6 near 4 um. Devices are split
* into halves A and B, with per-finger junction geometry and shared inner
* diffusions.

* CELL N, DIRECT COPIES
XMN3A n3 d_n vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.18 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6   ; copy of M3 of N
XMN3B n3 d_n vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.18 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6
XMN3M n3 d_n vdd vdd sky130_fd_pr__pfet_01v8 w=21.43 l=0.18 nf=1 ad=6.2147 as=6.2147 pd=43.44 ps=43.44   ; trim unit at the centre
XMN3CA sum vcp n3 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76   ; same cascode as M3C, so n3 sits at s3
XMN3CB sum vcp n3 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76
XMN1A n1 g_n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=3.905 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16   ; copy of M1 of N, trimmed by length
XMN1B n1 g_n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=3.905 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN1CA sum inm n1 n1 sky130_fd_pr__nfet_01v8_lvt w=300 l=2 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64   ; 5x the follower, for the copy current at the peak, in an isolated p-well
XMN1CB sum inm n1 n1 sky130_fd_pr__nfet_01v8_lvt w=300 l=2 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64

* CELL P, M1 COPY INTO PMOS FLIP
XMP1A p1 g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=3.905 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16   ; copy of M1 of P, trimmed by length
XMP1B p1 g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=3.905 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMP1CA x inp p1 p1 sky130_fd_pr__nfet_01v8_lvt w=300 l=2 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64   ; 5x the follower, for the copy current at the peak, in an isolated p-well
XMP1CB x inp p1 p1 sky130_fd_pr__nfet_01v8_lvt w=300 l=2 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64
XMFIA f1 x vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.25 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6   ; L 0.25 raises VSG, which the flip cascode needs at low current at the fast hot corners
XMFIB f1 x vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.25 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6
XMFICA x vcp f1 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76
XMFICB x vcp f1 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76
XMFOA f2 x vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.25 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6   ; 216 um2 pair for 1.2 % matching
XMFOB f2 x vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.25 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6
XMFOCA sum vcp f2 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76   ; f2 follows f1 whatever the sum voltage
XMFOCB sum vcp f2 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76

* CELL P, M3 COPY INTO NMOS FLIP
XMP3A p3 d_p vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.18 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6   ; copy of M3 of P
XMP3B p3 d_p vdd vdd sky130_fd_pr__pfet_01v8 w=600.04 l=0.18 nf=28 ad=87.0058 as=93.2205 pd=608.16 ps=651.6
XMP3M p3 d_p vdd vdd sky130_fd_pr__pfet_01v8 w=21.43 l=0.18 nf=1 ad=6.2147 as=6.2147 pd=43.44 ps=43.44   ; trim unit at the centre
XMP3CA y vcp p3 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76
XMP3CB y vcp p3 vdd sky130_fd_pr__pfet_01v8 w=150.01 l=0.5 nf=7 ad=24.8588 as=24.8588 pd=173.76 ps=173.76
XMNCIA y y y2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; diode stack sets the output cascode gate
XMNCIB y y y2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNFIA y2 y2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; 128 um2 in all, W/L 8 keeps y low enough for the PMOS cascode
XMNFIB y2 y2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNFOA y3 y2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNFOB y3 y2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNCOA sum y y3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; holds y3 at y2
XMNCOB sum y y3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends mirrors

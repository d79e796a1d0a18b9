Puflinear core transconductance into the transimpedance stage in both gain ranges
vdd vdd 0 {vdd}

* HALF-BRIDGE
vmid mid 0 {vexc/2}
vin src_p mid dc 0
rp src_p inp 10k
rm mid inm 10k

* GAIN RANGE
.param range1=0
vhi hi_on 0 {range1*vdd}
vlo lo_off 0 {range1*vdd}

* CHANNEL WITHOUT ITS TOP LEVEL
* The blocks are wired as in the top level, with a current probe between the
* core and the transimpedance stage, whose input holds sum at vref.
vrefsrc vref 0 {vref}
xbias vdd 0 ib_core ib_tia bias
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
xgm vdd 0 inp inm sum vbp vbq vqn vcp hi_on lo_off gm_core
vsum sum sum_tia 0
xtia vdd 0 sum_tia vref out ib_tia 0 tia
cload out 0 5p

* R REPLICAS
* The string as drawn (six outer units and the two shorter sense units) for
* range 0, and the two sense units alone for range 1, read at this corner.
irep 0 rep0 10u
xrep1 rep0 rep1 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrep2 rep1 rep2 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrep3 rep2 rep3 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrep4 rep3 rep4 0 sky130_fd_pr__res_high_po_1p41 l=9.475
xrep5 rep4 rep5 0 sky130_fd_pr__res_high_po_1p41 l=9.475
xrep6 rep5 rep6 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrep7 rep6 rep7 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrep8 rep7 0 0 sky130_fd_pr__res_high_po_1p41 l=9.65
isense 0 sense0 10u
xsense1 sense0 sense1 0 sky130_fd_pr__res_high_po_1p41 l=9.475
xsense2 sense1 0 0 sky130_fd_pr__res_high_po_1p41 l=9.475

* The core is supplied by sign-off. It also defines fvfab, and ngspice keeps the
* first definition, so the copy read here serves the replica cell in quiescent
* once the core is extracted flat.
.include spice/bias.spice
.include spice/quiescent.spice
.include spice/fvfab.spice
.include spice/tia.spice

.control
save v(inp) v(inm) vsum#branch v(rep0) v(sense0)

* RANGE 0, SLOPE OVER +-2 MV AT -200, 0 AND +200 MV
* Current into sum falls as inp rises, so the slopes are negated. Three short
* sweeps are made, because each point of a long sweep needs gmin stepping
* to converge, which makes a 400-point sweep take minutes on the extracted core.
dc vin -0.202 -0.198 0.004
let slope = -(i(vsum)[1] - i(vsum)[0]) / ((v(inp)[1] - v(inm)[1]) - (v(inp)[0] - v(inm)[0]))
let rval = v(rep0)[0] / 10e-6
set gm_m200 = $&slope
set r = $&rval
dc vin -0.002 0.002 0.004
let slope = -(i(vsum)[1] - i(vsum)[0]) / ((v(inp)[1] - v(inm)[1]) - (v(inp)[0] - v(inm)[0]))
set gm_0 = $&slope
dc vin 0.198 0.202 0.004
let slope = -(i(vsum)[1] - i(vsum)[0]) / ((v(inp)[1] - v(inm)[1]) - (v(inp)[0] - v(inm)[0]))
set gm_p200 = $&slope

* AGAINST 2/R
let gm_norm_m200 = $gm_m200 * $r / 2
let gm_norm_0 = $gm_0 * $r / 2
let gm_norm_p200 = $gm_p200 * $r / 2
let dev = vector(3)
let dev[0] = gm_norm_m200 - 1
let dev[1] = gm_norm_0 - 1
let dev[2] = gm_norm_p200 - 1
let gm_err_pct = 100 * vecmax(abs(dev))
let r_kohm = $r / 1e3
let gm_us = 1e6 * $gm_0
echo "gm_norm_m200 = $&gm_norm_m200"
echo "gm_norm_0 = $&gm_norm_0"
echo "gm_norm_p200 = $&gm_norm_p200"
echo "gm_err_pct = $&gm_err_pct"
echo "r_kohm = $&r_kohm"
echo "gm_us = $&gm_us"

* RANGE 1, SAME SAMPLE, AT -50, 0 AND +50 MV
alterparam range1=1
reset
save v(inp) v(inm) vsum#branch v(rep0) v(sense0)
dc vin -0.052 -0.048 0.004
let slope = -(i(vsum)[1] - i(vsum)[0]) / ((v(inp)[1] - v(inm)[1]) - (v(inp)[0] - v(inm)[0]))
let rval = v(sense0)[0] / 10e-6
set gm_m50 = $&slope
set r1 = $&rval
dc vin -0.002 0.002 0.004
let slope = -(i(vsum)[1] - i(vsum)[0]) / ((v(inp)[1] - v(inm)[1]) - (v(inp)[0] - v(inm)[0]))
set gm_0_r1 = $&slope
dc vin 0.048 0.052 0.004
let slope = -(i(vsum)[1] - i(vsum)[0]) / ((v(inp)[1] - v(inm)[1]) - (v(inp)[0] - v(inm)[0]))
set gm_p50 = $&slope

let gm_norm_m50 = $gm_m50 * $r1 / 2
let gm_norm_0_r1 = $gm_0_r1 * $r1 / 2
let gm_norm_p50 = $gm_p50 * $r1 / 2
let dev = vector(3)
let dev[0] = gm_norm_m50 - 1
let dev[1] = gm_norm_0_r1 - 1
let dev[2] = gm_norm_p50 - 1
let gm_err_r1_pct = 100 * vecmax(abs(dev))
let r_r1_kohm = $r1 / 1e3
let gm_r1_us = 1e6 * $gm_0_r1
echo "gm_norm_m50 = $&gm_norm_m50"
echo "gm_norm_0_r1 = $&gm_norm_0_r1"
echo "gm_norm_p50 = $&gm_norm_p50"
echo "gm_err_r1_pct = $&gm_err_r1_pct"
echo "r_r1_kohm = $&r_r1_kohm"
echo "gm_r1_us = $&gm_r1_us"
.endc
.end

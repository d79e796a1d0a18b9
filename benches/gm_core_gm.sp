Puflinear core transconductance into the transimpedance stage at -200, 0 and +200 mV
vdd vdd 0 {vdd}

* HALF-BRIDGE
vmid mid 0 {vexc/2}
vin src_p mid dc 0
rp src_p inp 10k
rm mid inm 10k

* CHANNEL WITHOUT ITS TOP LEVEL
* The blocks are wired as in the top level, with a current probe between the
* core and the transimpedance stage, whose input holds sum at vref.
vrefsrc vref 0 {vref}
xbias vdd 0 ib_core ib_tia bias
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
xgm vdd 0 inp inm sum vbp vbq vqn vcp gm_core
vsum sum sum_tia 0
xtia vdd 0 sum_tia vref out ib_tia tia
cload out 0 5p

* R REPLICA
* Four units in series, as in the core, read at this corner's sheet resistance.
irep 0 rep0 10u
xrep1 rep0 rep1 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xrep2 rep1 rep2 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xrep3 rep2 rep3 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xrep4 rep3 0 0 sky130_fd_pr__res_high_po_1p41 l=20.5

* The core is supplied by sign-off. It also defines fvfab, and ngspice keeps the
* first definition, so the copy read here serves the replica cell in quiescent
* once the core is extracted flat.
.include spice/bias.spice
.include spice/quiescent.spice
.include spice/fvfab.spice
.include spice/tia.spice

.control
save v(inp) v(inm) vsum#branch v(rep0)

* SLOPE OVER +-2 MV AT -200, 0 AND +200 MV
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
.endc
.end

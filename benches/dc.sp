Puflinear DC transfer curve over +-200 mV
vdd vdd 0 {vdd}
vin src_p mid dc 0
.include benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
dc vin -0.21 0.21 0.005
let vdiff = v(src_p) - v(mid)
let vout = v(out)
let vrefv = v(vref)
wrdata dc.dat vdiff vout vrefv
.endc
.end

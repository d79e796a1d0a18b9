Puflinear DC transfer curve over +-200 mV in range 0 and +-50 mV in range 1
vdd vdd 0 {vdd}
vin src_p mid dc 0
.include benches/fixture.spice

.control
* Under the kit's HSPICE-compatible mode each point of these sweeps needs
* ngspice's gmin stepping (design notes, Channel benches), so the steps are
* 10 mV and 5 mV: 41 and 21 points within +-200 and +-50 mV for the fits.
set wr_singlescale
set wr_vecnames
dc vin -0.21 0.21 0.01
let vdiff = v(src_p) - v(mid)
let vout = v(out)
let vrefv = v(vref)
wrdata dc.dat vdiff vout vrefv

* RANGE 1, SAME SAMPLE
alterparam range1=1
reset
dc vin -0.055 0.055 0.005
let vdiff = v(src_p) - v(mid)
let vout = v(out)
let vrefv = v(vref)
wrdata dc_r1.dat vdiff vout vrefv
.endc
.end

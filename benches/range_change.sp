Puflinear range changes with the control logic acting, bridge at 40 mV
vdd vdd 0 {vdd}
vin src_p mid dc 0.04
.include benches/bridge.spice
.include benches/logic.spice

* REQUESTS
* Range 1 at 10 us, range 0 at 40 us, chopper parked.
vsel sel_drive 0 pwl(0 0 10u 0 10.001u {vdd} 40u {vdd} 40.001u 0)
rsel sel_drive range_sel 1k
ven en_drive 0 0
ren en_drive chop_en 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(vdd) v(range_sel) v(hi_on) v(lo_off)
tran 0.1u 70u
let signal = v(out) - v(vref)
let supply = v(vdd)
let request = v(range_sel)
let high_on = v(hi_on)
let low_off = v(lo_off)
wrdata range_change.dat signal supply request high_on low_off
.endc
.end

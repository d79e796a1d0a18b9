Puflinear distortion against amplitude at 1 kHz in both ranges
.param amp=0.2
vdd vdd 0 {vdd}
.include benches/fixture.spice

* Range 1 runs at a quarter of the amplitude, so both ranges swing out alike.
vin src_p mid dc 0 sin(0 {range1 ? amp/4 : amp} 1k)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.5u 3m 0 0.5u
let vout = v(out)
wrdata thd.dat vout

* RANGE 1, SAME SAMPLE
alterparam range1=1
reset
save v(out)
tran 0.5u 3m 0 0.5u
let vout = v(out)
wrdata thd_r1.dat vout
.endc
.end

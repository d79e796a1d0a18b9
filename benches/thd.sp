Puflinear distortion at 1 kHz, 400 mVpp differential in range 0 and 100 mVpp in range 1
vdd vdd 0 {vdd}
.include benches/fixture.spice
.param amp={range1 ? 0.05 : 0.2}
vin src_p mid dc 0 sin(0 {amp} 1k)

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

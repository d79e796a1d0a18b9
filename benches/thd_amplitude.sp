Puflinear distortion against amplitude at 1 kHz
.param amp=0.2
vdd vdd 0 {vdd}
vin src_p mid dc 0 sin(0 {amp} 1k)
.include benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.5u 3m 0 0.5u
let vout = v(out)
wrdata thd.dat vout
.endc
.end

Puflinear chopped channel in range 1 with the control logic acting, bridge at -50, 0 and +50 mV
vdd vdd 0 {vdd}
.include benches/bridge.spice
.include benches/logic.spice

* BRIDGE
* Three levels of 48 us each. The post script judges each over the four chop
* periods (32 us) that end 1 us before the bridge crosses to its next level.
vin src_p mid dc 0 pwl(0 -0.05 47u -0.05 48u 0 95u 0 96u 0.05 144u 0.05)

* REQUESTS
* Chopping and range 1 asked for from reset.
vsel sel_drive 0 {vdd}
rsel sel_drive range_sel 1k
ven en_drive 0 {vdd}
ren en_drive chop_en 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(vdd) v(src_p) v(mid) v(chop)
tran 0.1u 144u
let signal = v(out) - v(vref)
let input = v(src_p) - v(mid)
let supply = v(vdd)
let phase = v(chop)
wrdata chop_r1.dat signal input supply phase
.endc
.end

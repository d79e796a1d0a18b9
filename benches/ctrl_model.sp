Puflinear control logic switching the Verilog-A model's range, input at 40 mV
vdd vdd 0 {vdd}
vrefsrc vref 0 {vref}

* INPUT
* 40 mV differential about mid-supply of the bridge, through its 10 kOhm arms
vmid mid 0 {vexc/2}
vin src_p mid dc 0.04
rinp src_p inp 10k
rinm mid inm 10k

.include benches/logic.spice

* REQUESTS
* Range 1 at 3.1 us and range 0 at 6.1 us, chopping off.
vsel sel_drive 0 pwl(0 0 3.1u 0 3.1003u {vdd} 6.1u {vdd} 6.1003u 0)
rsel sel_drive range_sel 1k
vchopen chopen_drive 0 0
rchopen chopen_drive chop_en 1k

* MODEL
.model channel puflinear_va
nchannel vdd 0 inp inm vref out hi_on lo_off chop channel
cload out 0 5p

.control
save v(out) v(vref) v(inp) v(inm) v(vdd) v(hi_on) v(lo_off)
tran 2n 9.1u

* SETTLED OUTPUT
* Each range is read 2.9 us after its request, which is 1.6 us or some 13
* time constants of the model's pole after lo_off or hi_on has moved.
let gain_r0 = 2.5
let gain_r1 = 10
let tolerance_mv = 1
meas tran out_r0 find v(out) at=3u
meas tran out_r1 find v(out) at=6u
meas tran out_back find v(out) at=9u
meas tran inp_r0 find v(inp) at=3u
meas tran inp_r1 find v(inp) at=6u
meas tran inp_back find v(inp) at=9u
meas tran inm_r0 find v(inm) at=3u
meas tran inm_r1 find v(inm) at=6u
meas tran inm_back find v(inm) at=9u
meas tran ref_r0 find v(vref) at=3u
meas tran ref_r1 find v(vref) at=6u
meas tran ref_back find v(vref) at=9u
let error_r0_mv = 1e3 * abs(out_r0 - ref_r0 - gain_r0 * (inp_r0 - inm_r0))
let error_r1_mv = 1e3 * abs(out_r1 - ref_r1 - gain_r1 * (inp_r1 - inm_r1))
let error_back_mv = 1e3 * abs(out_back - ref_back - gain_r0 * (inp_back - inm_back))

* SWITCH EDGES
* Two clock periods between hi_on and lo_off, read at half the supply.
let hi_level = v(hi_on) - 0.5 * v(vdd)
let lo_level = v(lo_off) - 0.5 * v(vdd)
meas tran hi_up when hi_level=0 rise=1
meas tran lo_up when lo_level=0 rise=1
meas tran lo_down when lo_level=0 fall=1
meas tran hi_down when hi_level=0 fall=1
let make_ns = 1e9 * (lo_up - hi_up)
let break_ns = 1e9 * (hi_down - lo_down)

let failures = (error_r0_mv gt tolerance_mv) + (error_r1_mv gt tolerance_mv)
let failures = failures + (error_back_mv gt tolerance_mv)
let failures = failures + (abs(make_ns - 500) gt 5) + (abs(break_ns - 500) gt 5)
let failures = failures + (hi_up lt 3.1e-6) + (lo_down lt 6.1e-6)
print error_r0_mv error_r1_mv error_back_mv make_ns break_ns
print failures
.endc
.end

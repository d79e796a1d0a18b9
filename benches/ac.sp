Puflinear small-signal bandwidth into 5 pF in both ranges
vdd vdd 0 {vdd}
vin src_p mid dc 0 ac 1
.include benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 20 10 100meg
let gain_db = vdb(out)
let phase_deg = 180 / pi * cph(v(out))
wrdata ac.dat gain_db phase_deg
meas ac gain_lf_db find vdb(out) at=100
let edge = gain_lf_db - 3
meas ac bw when vdb(out)=edge fall=last
meas ac peak_db max vdb(out)
let bw_khz = bw / 1000
let peaking_db = peak_db - gain_lf_db
echo "bw_khz = $&bw_khz"
echo "peaking_db = $&peaking_db"

* RANGE 1, SAME SAMPLE
alterparam range1=1
reset
save v(out)
ac dec 20 10 100meg
let gain_db = vdb(out)
let phase_deg = 180 / pi * cph(v(out))
wrdata ac_r1.dat gain_db phase_deg
meas ac gain_lf_r1_db find vdb(out) at=100
let edge = gain_lf_r1_db - 3
meas ac bw_r1 when vdb(out)=edge fall=last
meas ac peak_r1_db max vdb(out)
let bw_r1_khz = bw_r1 / 1000
let peaking_r1_db = peak_r1_db - gain_lf_r1_db
echo "bw_r1_khz = $&bw_r1_khz"
echo "peaking_r1_db = $&peaking_r1_db"
.endc
.end

Puflinear input-referred noise with a noiseless source in both ranges
vdd vdd 0 {vdd}
vin src_p mid dc 0 ac 1
.include benches/fixture.spice

.control
noise v(out) vin lin 1 10k 10k 1
setplot noise1
let vn_nv = 1e9 * mean(inoise_spectrum)
echo "vn_nv = $&vn_nv"
print all > noise_devices.txt

* RANGE 1, SAME SAMPLE
alterparam range1=1
reset
noise v(out) vin lin 1 10k 10k 1
setplot noise2
let vn_r1_nv = 1e9 * mean(inoise_spectrum)
echo "vn_r1_nv = $&vn_r1_nv"
print all > noise_devices_r1.txt
.endc
.end

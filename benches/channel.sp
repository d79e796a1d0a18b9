Puflinear channel, bridge stepped through -200, 0 and +200 mV in range 0 and -50, 0 and +50 mV in range 1
vdd vdd 0 {vdd}
.include benches/fixture.spice
.param step={range1 ? 0.05 : 0.2}
vin src_p mid dc 0 pwl(0 {-step} 60u {-step} 61u 0 120u 0 121u {step} 180u {step})

.control
tran 0.1u 180u
meas tran out_m200_v find v(out) at=58u
meas tran out_0_v find v(out) at=118u
meas tran out_p200_v find v(out) at=178u
meas tran vref_v find v(vref) at=1u

* ERROR AGAINST VREF + 2.5 VIN
let error = abs(out_m200_v - vref_v + 0.5)
let next = abs(out_0_v - vref_v)
if next > error
  let error = next
end
let next = abs(out_p200_v - vref_v - 0.5)
if next > error
  let error = next
end
let error_mv = 1000 * error
echo "error_mv = $&error_mv"

* RANGE 1, SAME SAMPLE
alterparam range1=1
reset
tran 0.1u 180u
meas tran out_m50_v find v(out) at=58u
meas tran out_0_r1_v find v(out) at=118u
meas tran out_p50_v find v(out) at=178u
meas tran vref_r1_v find v(vref) at=1u

* ERROR AGAINST VREF + 10 VIN
let error = abs(out_m50_v - vref_r1_v + 0.5)
let next = abs(out_0_r1_v - vref_r1_v)
if next > error
  let error = next
end
let next = abs(out_p50_v - vref_r1_v - 0.5)
if next > error
  let error = next
end
let error_r1_mv = 1000 * error
echo "error_r1_mv = $&error_r1_mv"
.endc
.end

Puflinear DC transfer curve over +-200 mV in range 0 and +-50 mV in range 1
vdd vdd 0 {vdd}
vin src_p mid dc 0
.include benches/fixture.spice

.control
* The kit's HSPICE-compatible mode solves each sweep point from the devices'
* initial guesses, which needs gmin stepping at every point, so each sweep
* runs with the flag cleared. It is set again before alterparam and reset,
* which re-read the deck under it. Cold operating points at both ends and the
* centre must agree with the sweep within 10 uV (checked by the post script),
* which needs a relative tolerance tighter than the default 1e-3.
set wr_singlescale
set wr_vecnames
option reltol=1e-5
unset ngbehavior
source $ROOT/benches/flags.ngs
dc vin -0.21 0.21 0.01
set sweep = $curplot
let vdiff = v(src_p) - v(mid)
let vout = v(out)
let vrefv = v(vref)
wrdata dc.dat vdiff vout vrefv
set ngbehavior=hsa
source $ROOT/benches/flags.ngs

* COLD STARTS, RANGE 0
set cold = 0
foreach value -0.21 0 0.21
  alter vin dc = $value
  op
  let position = floor(({$sweep}.vdiff[0] - $value) / -0.01 + 0.5)
  let difference = 1e6 * abs(v(out) - {$sweep}.vout[position])
  let misplaced = abs({$sweep}.vdiff[position] - $value) > 1e-9
  let difference = difference + 1e9 * misplaced
  let worst = ($cold + difference + abs($cold - difference)) / 2
  set cold = "$&worst"
end
echo "cold_uv = $cold"
echo "cold_uv = $cold" > dc_cold.txt

* RANGE 1, SAME SAMPLE
alterparam range1=1
reset
option reltol=1e-5
unset ngbehavior
source $ROOT/benches/flags.ngs
dc vin -0.055 0.055 0.005
set sweep = $curplot
let vdiff = v(src_p) - v(mid)
let vout = v(out)
let vrefv = v(vref)
wrdata dc_r1.dat vdiff vout vrefv
set ngbehavior=hsa
source $ROOT/benches/flags.ngs

* COLD STARTS, RANGE 1
set cold = 0
foreach value -0.055 0 0.055
  alter vin dc = $value
  op
  let position = floor(({$sweep}.vdiff[0] - $value) / -0.005 + 0.5)
  let difference = 1e6 * abs(v(out) - {$sweep}.vout[position])
  let misplaced = abs({$sweep}.vdiff[position] - $value) > 1e-9
  let difference = difference + 1e9 * misplaced
  let worst = ($cold + difference + abs($cold - difference)) / 2
  set cold = "$&worst"
end
echo "cold_r1_uv = $cold"
echo "cold_uv = $cold" > dc_cold_r1.txt
.endc
.end

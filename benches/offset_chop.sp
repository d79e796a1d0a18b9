Puflinear transimpedance stage offset at out with the chopper parked and running
vdd vdd 0 {vdd}
vrefsrc vref 0 {vref}

* STAGE AND ITS BIAS
* The core is left out, so the offset at out is the stage's alone. Its
* output impedance at sum is stood in for as in the stage's block bench.
xbias vdd 0 ib_core ib_tia bias
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
csum sum vref 0.5p
rsum sum vref 5meg
xtia vdd 0 sum vref out ib_tia chop tia
cload out 0 5p

* CHOP
* Parked for 20 us, then 125 kHz (4 MHz / 32) with 1 ns edges through 1 kOhm.
vchop chop_drive 0 pulse(0 {vdd} 20u 1n 1n 3.999u 8u)
rchop chop_drive chop 1k

.control
save v(out) v(vref)
tran 0.1u 60u
meas tran vref_v avg v(vref) from=12u to=20u
meas tran parked_v avg v(out) from=12u to=20u
meas tran chopped_v avg v(out) from=28u to=60u
let offset_parked_mv = 1000 * (parked_v - vref_v)
let offset_chop_mv = 1000 * (chopped_v - vref_v)
echo "offset_parked_mv = $&offset_parked_mv"
echo "offset_chop_mv = $&offset_chop_mv"
.endc
.end

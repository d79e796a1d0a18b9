.include benches/bridge.spice

* GAIN RANGE
* Both control inputs sit on vss in range 0 and on vdd in range 1. A deck
* that runs both sets range1 with alterparam and reset.
.param range1=0
vhi hi_on 0 {range1*vdd}
vlo lo_off 0 {range1*vdd}

* CHOPPER
* Parked in its straight state.
vchop chop 0 0

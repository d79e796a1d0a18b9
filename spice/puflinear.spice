.subckt puflinear vdd vss inp inm vref out hi_on lo_off chop

* BLOCKS
xbias vdd vss ib_core ib_tia bias
xquiescent vdd vss vref ib_core vbp vbq vqn vcp quiescent
xgm vdd vss inp inm sum vbp vbq vqn vcp hi_on lo_off gm_core
xtia vdd vss sum vref out ib_tia chop tia

* WIRE LOADS
* sum runs from the drawn core to the transimpedance stage, the bias lines
* cross the floorplan
cw_sum sum vss 40f
cw_ib_core ib_core vss 30f
cw_ib_tia ib_tia vss 30f
cw_vbp vbp vss 20f
cw_vbq vbq vss 20f
cw_vqn vqn vss 20f
cw_vcp vcp vss 20f
.ends

* HALF-BRIDGE
* Thevenin model of the sensor bridge, 20 kOhm arms from vexc: 10 kOhm into
* each input, vin is the deflection added on the inp side. The arms are
* noiseless so that .noise gives the channel alone.
vmid mid 0 {vexc/2}
rp src_p inp 10k noisy=0
rm mid inm 10k noisy=0

* REFERENCE AND LOAD
vrefsrc vref 0 {vref}
xdut vdd 0 inp inm vref out hi_on lo_off chop puflinear
cload out 0 5p
.include spice/puflinear.spice

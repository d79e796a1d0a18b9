Bias block: start-up after a supply ramp, output currents and output resistance

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 1m {vdd})
Xbias vdd 0 ib_core ib_tia bias

* STAND-IN LOADS
Vmc ib_core lc 0
Vmt ib_tia lt 0
XLC lc lc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLT lt lt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT RESISTANCE
* A second copy on its own ramp keeps idd the current of the main copy. Its
* ib_core is held at 0.4 V, then at 0.9 V in a second run, so that both
* figures come from the same mismatch draw.
Vdd2 vdd2 0 pwl(0 0 1m {vdd})
Xbr vdd2 0 ob tb bias
Vob ob 0 0.4
XLR tb tb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vdd) i(vdd) i(vmc) i(vmt) i(vob) v(lc) v(xbias.su) v(xbias.vc) v(xbias.pc1)
save @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm7.msky130_fd_pr__pfet_01v8[id]

* MARGIN TABLE
* One record a device: figure name, model and instance. Every device listed
* must saturate, and its VDS - VDSAT is read at the end of the ramp run.
set devices = ( xm1 nfet_01v8 xbias.xm1 xm2a nfet_01v8 xbias.xm2a xm2b nfet_01v8 xbias.xm2b )
set devices = ( $devices xm2c nfet_01v8 xbias.xm2c xm2d nfet_01v8 xbias.xm2d )
set devices = ( $devices xm3 pfet_01v8 xbias.xm3 xm4 pfet_01v8 xbias.xm4 )
set devices = ( $devices xm5 pfet_01v8 xbias.xm5 xm6 nfet_01v8 xbias.xm6 )
set devices = ( $devices xm10a pfet_01v8 xbias.xm10a xm10b pfet_01v8 xbias.xm10b xm11 pfet_01v8 xbias.xm11 )
set devices = ( $devices xm12a pfet_01v8 xbias.xm12a xm12b pfet_01v8 xbias.xm12b xm13 pfet_01v8 xbias.xm13 )
let k = 0
while k < $#devices
  let j = k + 2
  set jj = "$&j"
  set mos = $devices[$jj]
  let j = k + 3
  set jj = "$&j"
  set d = $devices[$jj]
  save @m.{$d}.msky130_fd_pr__{$mos}[vds] @m.{$d}.msky130_fd_pr__{$mos}[vdsat]
  let k = k + 3
end
tran 0.2u 1.3m 0 0.5u
let tstop = 1.3m
let n = length(time)

* SETTLED VALUES
let ib_core_ua = i(vmc)[n-1]*1e6
let ib_tia_ua = i(vmt)[n-1]*1e6
let idd_ua = -i(vdd)[n-1]*1e6
let icore_ua = idd_ua - ib_core_ua - ib_tia_ua
let ib_core_04_ua = i(vob)[n-1]*1e6

* START-UP TIME
* The last sample outside 10 % of the final value marks the time it last
* entered the band. A final value under 2 uA counts as no start.
let settled = i(vmc)[n-1]
let outside = abs(i(vmc) - settled) gt 0.1*abs(settled)
let tenter_us = vecmax(time*outside)*1e6
let t90_us = tenter_us - 1000
if t90_us < 0
  let t90_us = 0
end
if settled < 2u
  let t90_us = tstop*1e6
end

* START-UP AND CASCODE MARGINS
let istart_na = @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id][n-1]*1e9
let ipull_na = @m.xbias.xm7.msky130_fd_pr__pfet_01v8[id][n-1]*1e9
let vstart_mv = v(xbias.su)[n-1]*1e3
let vcas_v = v(xbias.vc)[n-1]
let vsd_mirror_v = v(vdd)[n-1] - v(xbias.pc1)[n-1]
let vload_v = v(lc)[n-1]

echo "ib_core_ua = $&ib_core_ua"
echo "ib_tia_ua = $&ib_tia_ua"
echo "t90_us = $&t90_us"
echo "tenter_us = $&tenter_us"
echo "idd_ua = $&idd_ua"
echo "icore_ua = $&icore_ua"
echo "ib_core_04_ua = $&ib_core_04_ua"
echo "istart_na = $&istart_na"
echo "ipull_na = $&ipull_na"
echo "vstart_mv = $&vstart_mv"
echo "vcas_v = $&vcas_v"
echo "vsd_mirror_v = $&vsd_mirror_v"
echo "vload_v = $&vload_v"

* SATURATION MARGINS
set floor = 1e6
let k = 0
while k < $#devices
  let j = k + 1
  set jj = "$&j"
  set name = $devices[$jj]
  let j = k + 2
  set jj = "$&j"
  set mos = $devices[$jj]
  let j = k + 3
  set jj = "$&j"
  set d = $devices[$jj]
  let vds = @m.{$d}.msky130_fd_pr__{$mos}[vds]
  let vdsat = @m.{$d}.msky130_fd_pr__{$mos}[vdsat]
  let margin = 1e3 * (abs(vds[n-1]) - abs(vdsat[n-1]))
  echo "margin_{$name}_mv = $&margin"
  let floor = ($floor + margin - abs($floor - margin)) / 2
  set floor = "$&floor"
  let k = k + 3
end
echo "margin_min_mv = $floor"

* SECOND RUN AT 0.9 V
* The second run opens a new plot, so the 0.4 V figure is carried over as a variable.
set ib04 = $&ib_core_04_ua
alter vob dc = 0.9
tran 0.2u 1.3m 0 0.5u
let m = length(time)
let ib_core_09_ua = i(vob)[m-1]*1e6
let dout_pct = 100*($ib04 - ib_core_09_ua)/$ib04
echo "ib_core_09_ua = $&ib_core_09_ua"
echo "dout_pct = $&dout_pct"
.endc
.end

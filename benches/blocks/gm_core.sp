gm_core block bench

* SUPPLY AND BIAS
* The bias block feeds ib_core, so the margins follow its PTAT current as in
* the channel. ib_tia sinks into a diode like the transimpedance stage's.
vdd vdd 0 {vdd}
xbias vdd 0 ib_core ib_tia bias
xtiadiode ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUTS, EACH THROUGH 10 KOHM
vin inp_s 0 0.8
rinp inp_s inp 10k
vinm inm_s 0 0.8
rinm inm_s inm 10k
vref vref 0 {vref}

* GAIN RANGE
.param range1=0
vhi hi_on 0 {range1*vdd}
vlo lo_off 0 {range1*vdd}

* VIRTUAL GROUND OF THE TRANSIMPEDANCE STAGE
vsum sum 0 {vref}

* CORE AND ITS BIAS
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
xdut vdd 0 inp inm sum vbp vbq vqn vcp hi_on lo_off gm_core

* RF REPLICA
* Ten units, as in the transimpedance stage, turn the slope into the channel gain at this corner.
irf 0 rf0 1u
xrf1 rf0 rf1 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf2 rf1 rf2 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf3 rf2 rf3 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf4 rf3 rf4 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf5 rf4 rf5 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf6 rf5 rf6 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf7 rf6 rf7 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf8 rf7 rf8 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf9 rf8 rf9 0 sky130_fd_pr__res_high_po_1p41 l=9.65
xrf10 rf9 0 0 sky130_fd_pr__res_high_po_1p41 l=9.65

.option noinit

.control
set noaskquit
define min2(a, b) (a + b - abs(a - b)) / 2

* MARGIN TABLE
* One record a group: figure name, device model and three instances, whose
* worst VDS - VDSAT is printed. A group of two halves repeats the second.
set core = ( m2_p nfet_01v8_lvt xdut.xp.xm2a xdut.xp.xm2b xdut.xp.xm2b )
set core = ( $core m1_p nfet_01v8_lvt xdut.xp.xm1a xdut.xp.xm1b xdut.xp.xm1b )
set core = ( $core m3_p pfet_01v8 xdut.xp.xm3a xdut.xp.xm3b xdut.xp.xm3b )
set core = ( $core m3c_p pfet_01v8 xdut.xp.xm3ca xdut.xp.xm3cb xdut.xp.xm3cb )
set core = ( $core m11f_p pfet_01v8 xdut.xp.xm11fa xdut.xp.xm11fb xdut.xp.xm11fb )
set core = ( $core m11b_p pfet_01v8 xdut.xp.xm11b xdut.xp.xm11b xdut.xp.xm11b )
set core = ( $core m12_p nfet_01v8 xdut.xp.xm12 xdut.xp.xm12 xdut.xp.xm12 )
set core = ( $core m2_n nfet_01v8_lvt xdut.xn.xm2a xdut.xn.xm2b xdut.xn.xm2b )
set core = ( $core m1_n nfet_01v8_lvt xdut.xn.xm1a xdut.xn.xm1b xdut.xn.xm1b )
set core = ( $core m3_n pfet_01v8 xdut.xn.xm3a xdut.xn.xm3b xdut.xn.xm3b )
set core = ( $core m3c_n pfet_01v8 xdut.xn.xm3ca xdut.xn.xm3cb xdut.xn.xm3cb )
set core = ( $core m11f_n pfet_01v8 xdut.xn.xm11fa xdut.xn.xm11fb xdut.xn.xm11fb )
set core = ( $core m11b_n pfet_01v8 xdut.xn.xm11b xdut.xn.xm11b xdut.xn.xm11b )
set core = ( $core m12_n nfet_01v8 xdut.xn.xm12 xdut.xn.xm12 xdut.xn.xm12 )
set core = ( $core m1copy_p nfet_01v8_lvt xdut.xcopy.xmp1a xdut.xcopy.xmp1b xdut.xcopy.xmp1b )
set core = ( $core m1cas_p nfet_01v8_lvt xdut.xcopy.xmp1ca xdut.xcopy.xmp1cb xdut.xcopy.xmp1cb )
set core = ( $core mfi pfet_01v8 xdut.xcopy.xmfia xdut.xcopy.xmfib xdut.xcopy.xmfib )
set core = ( $core mfic pfet_01v8 xdut.xcopy.xmfica xdut.xcopy.xmficb xdut.xcopy.xmficb )
set core = ( $core mfo pfet_01v8 xdut.xcopy.xmfoa xdut.xcopy.xmfob xdut.xcopy.xmfob )
set core = ( $core mfoc pfet_01v8 xdut.xcopy.xmfoca xdut.xcopy.xmfocb xdut.xcopy.xmfocb )
set core = ( $core m3copy_p pfet_01v8 xdut.xcopy.xmp3a xdut.xcopy.xmp3b xdut.xcopy.xmp3m )
set core = ( $core m3cas_p pfet_01v8 xdut.xcopy.xmp3ca xdut.xcopy.xmp3cb xdut.xcopy.xmp3cb )
set core = ( $core mnci nfet_01v8_lvt xdut.xcopy.xmncia xdut.xcopy.xmncib xdut.xcopy.xmncib )
set core = ( $core mnfi nfet_01v8 xdut.xcopy.xmnfia xdut.xcopy.xmnfib xdut.xcopy.xmnfib )
set core = ( $core mnfo nfet_01v8 xdut.xcopy.xmnfoa xdut.xcopy.xmnfob xdut.xcopy.xmnfob )
set core = ( $core mnco nfet_01v8_lvt xdut.xcopy.xmncoa xdut.xcopy.xmncob xdut.xcopy.xmncob )
set core = ( $core m1copy_n nfet_01v8_lvt xdut.xcopy.xmn1a xdut.xcopy.xmn1b xdut.xcopy.xmn1b )
set core = ( $core m1cas_n nfet_01v8_lvt xdut.xcopy.xmn1ca xdut.xcopy.xmn1cb xdut.xcopy.xmn1cb )
set core = ( $core m3copy_n pfet_01v8 xdut.xcopy.xmn3a xdut.xcopy.xmn3b xdut.xcopy.xmn3m )
set core = ( $core m3cas_n pfet_01v8 xdut.xcopy.xmn3ca xdut.xcopy.xmn3cb xdut.xcopy.xmn3cb )

* The replica and the servo do not see the input, so they are read once.
* XMCR works in triode and is read as the replica's VSD further down.
set fixed = ( m2_q nfet_01v8_lvt xquiescent.xq.xm2a xquiescent.xq.xm2b xquiescent.xq.xm2b )
set fixed = ( $fixed m1_q nfet_01v8_lvt xquiescent.xq.xm1a xquiescent.xq.xm1b xquiescent.xq.xm1b )
set fixed = ( $fixed m3_q pfet_01v8 xquiescent.xq.xm3a xquiescent.xq.xm3b xquiescent.xq.xm3b )
set fixed = ( $fixed m3c_q pfet_01v8 xquiescent.xq.xm3ca xquiescent.xq.xm3cb xquiescent.xq.xm3cb )
set fixed = ( $fixed m11f_q pfet_01v8 xquiescent.xq.xm11fa xquiescent.xq.xm11fb xquiescent.xq.xm11fb )
set fixed = ( $fixed m11b_q pfet_01v8 xquiescent.xq.xm11b xquiescent.xq.xm11b xquiescent.xq.xm11b )
set fixed = ( $fixed m12_q nfet_01v8 xquiescent.xq.xm12 xquiescent.xq.xm12 xquiescent.xq.xm12 )
set fixed = ( $fixed mcc pfet_01v8 xquiescent.xmcc xquiescent.xmcc xquiescent.xmcc )
set fixed = ( $fixed mq3 pfet_01v8 xquiescent.xmq3 xquiescent.xmq3 xquiescent.xmq3 )
set fixed = ( $fixed mq3c pfet_01v8 xquiescent.xmq3c xquiescent.xmq3c xquiescent.xmq3c )
set fixed = ( $fixed mt pfet_01v8 xquiescent.xmt xquiescent.xmt xquiescent.xmt )
set fixed = ( $fixed msro pfet_01v8 xquiescent.xmsro xquiescent.xmsro xquiescent.xmsro )
set fixed = ( $fixed msdo nfet_01v8 xquiescent.xmsdo xquiescent.xmsdo xquiescent.xmsdo )

set floor = 1e6

save v(inp_s) v(rf0) vsum#branch vdd#branch v(vdd) v(vcp) v(xquiescent.cr) v(xquiescent.d_q) v(xquiescent.g_q)
foreach c p n
  save @m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
  save @m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[id]
end

* RANGE 0, DC TRANSFER OVER +-200 MV
dc vin 0.6 1.0 0.01
let x = v(inp_s) - 0.8
let y = i(vsum)
let xm = mean(x)
let ym = mean(y)
let gm = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let dev = abs(y - ym - gm * (x - xm))
let lin = 100 * vecmax(dev) / (0.2 * abs(gm))
let isum_m200 = 1e6 * y[0]
let isum_0 = 1e6 * y[20]
let isum_p200 = 1e6 * y[40]
let gm_us = 1e6 * gm
let offset = -1e3 * y[20] / gm
let rf = v(rf0)[0] / 1e-6
let rf_kohm = rf / 1e3
set rf_ohm = "$&rf"
let gain = -gm * rf
echo "isum_m200_ua = $&isum_m200"
echo "isum_0_ua = $&isum_0"
echo "isum_p200_ua = $&isum_p200"
echo "gm_us = $&gm_us"
echo "lin_err_pct = $&lin"
echo "offset_mv = $&offset"
echo "rf_kohm = $&rf_kohm"
echo "gain_equiv = $&gain"

* COPY RATIOS
* M1 copy of each cell against M1, at every point of the sweep. The spread is
* max - min over the sweep against the mean.
foreach c p n
  let ratio = (@m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[id]) / (@m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id])
  let r_m200 = ratio[0]
  let r_0 = ratio[20]
  let r_p200 = ratio[40]
  let spread = 100 * (vecmax(ratio) - vecmin(ratio)) / mean(ratio)
  echo "copy_ratio_{$c}_m200 = $&r_m200"
  echo "copy_ratio_{$c}_0 = $&r_0"
  echo "copy_ratio_{$c}_p200 = $&r_p200"
  echo "copy_spread_{$c}_pct = $&spread"
end

* RANGE 0, OPERATING POINTS
set points = ( m200 0 p200 )
set inputs = ( 0.6 0.8 1.0 )
foreach pp 1 2 3
  set point = $points[$pp]
  alter vin dc = $inputs[$pp]
  op
  let n = $#core / 5
  let i = 0
  while i < n
    let k = 5 * i + 1
    set kk = "$&k"
    set name = $core[$kk]
    let k = k + 1
    set kk = "$&k"
    set mos = $core[$kk]
    let worst = 1e6
    foreach j 1 2 3
      let k = k + 1
      set kk = "$&k"
      set d = $core[$kk]
      let m = 1e3 * (abs(@m.{$d}.msky130_fd_pr__{$mos}[vds]) - abs(@m.{$d}.msky130_fd_pr__{$mos}[vdsat]))
      let worst = min2(worst, m)
    end
    let floor = min2($floor, worst)
    set floor = "$&floor"
    echo "margin_{$name}_{$point}_mv = $&worst"
    let i = i + 1
  end
end

* REPLICA, SERVO AND QUIESCENT CURRENTS AT ZERO INPUT
alter vin dc = 0.8
op
let n = $#fixed / 5
let i = 0
while i < n
  let k = 5 * i + 1
  set kk = "$&k"
  set name = $fixed[$kk]
  let k = k + 1
  set kk = "$&k"
  set mos = $fixed[$kk]
  let worst = 1e6
  foreach j 1 2 3
    let k = k + 1
    set kk = "$&k"
    set d = $fixed[$kk]
    let m = 1e3 * (abs(@m.{$d}.msky130_fd_pr__{$mos}[vds]) - abs(@m.{$d}.msky130_fd_pr__{$mos}[vdsat]))
    let worst = min2(worst, m)
  end
  let floor = min2($floor, worst)
  set floor = "$&floor"
  echo "margin_{$name}_mv = $&worst"
  let i = i + 1
end

set cells = ( xdut.xp xdut.xn xquiescent.xq )
set labels = ( p n q )
let j = 1
while j <= 3
  set jj = "$&j"
  set c = $cells[$jj]
  set cell = $labels[$jj]
  let i1 = 1e6 * (@m.{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id])
  let i3 = 1e6 * (@m.{$c}.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.{$c}.xm3b.msky130_fd_pr__pfet_01v8[id])
  let if = 1e6 * (@m.{$c}.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.{$c}.xm2b.msky130_fd_pr__nfet_01v8_lvt[id])
  let ib2 = 1e6 * @m.{$c}.xm12.msky130_fd_pr__nfet_01v8[id]
  echo "i1_{$cell}_ua = $&i1"
  echo "i3_{$cell}_ua = $&i3"
  echo "if_{$cell}_ua = $&if"
  echo "ib2_{$cell}_ua = $&ib2"
  let j = j + 1
end
let vbat = v(xquiescent.d_q) - v(xquiescent.g_q)
let vcp = v(vdd) - v(vcp)
let vcr = 1e3 * (v(vdd) - v(xquiescent.cr))
echo "vbat_q_v = $&vbat"
echo "vsg_cp_v = $&vcp"
echo "vsd_replica_mv = $&vcr"

* M3 COPY RATIOS AT ZERO INPUT
foreach c p n
  let ratio3 = (@m.xdut.xcopy.xm{$c}3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcopy.xm{$c}3b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcopy.xm{$c}3m.msky130_fd_pr__pfet_01v8[id]) / (@m.xdut.x{$c}.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.x{$c}.xm3b.msky130_fd_pr__pfet_01v8[id])
  echo "copy3_ratio_{$c}_0 = $&ratio3"
end

* SETTLED SUPPLY CURRENT
tran 0.1u 20u
meas tran iddavg avg i(vdd) from = 10u to = 20u
let idd = -1e6 * iddavg
echo "idd_ua = $&idd"

* RANGE 1, DC TRANSFER OVER +-50 MV
* The gain is set again with reset, which keeps this run's mismatch sample.
alterparam range1=1
reset
dc vin 0.75 0.85 0.0025
let x = v(inp_s) - 0.8
let y = i(vsum)
let xm = mean(x)
let ym = mean(y)
let gm = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let dev = abs(y - ym - gm * (x - xm))
let lin = 100 * vecmax(dev) / (0.05 * abs(gm))
let gm_us = 1e6 * gm
let offset = -1e3 * y[20] / gm
let gain = -gm * $rf_ohm
echo "gm_r1_us = $&gm_us"
echo "lin_err_r1_pct = $&lin"
echo "offset_r1_mv = $&offset"
echo "gain_equiv_r1 = $&gain"

* RANGE 1, OPERATING POINTS
set points = ( r1m50 r1p50 )
set inputs = ( 0.75 0.85 )
foreach pp 1 2
  set point = $points[$pp]
  alter vin dc = $inputs[$pp]
  op
  let n = $#core / 5
  let i = 0
  while i < n
    let k = 5 * i + 1
    set kk = "$&k"
    set name = $core[$kk]
    let k = k + 1
    set kk = "$&k"
    set mos = $core[$kk]
    let worst = 1e6
    foreach j 1 2 3
      let k = k + 1
      set kk = "$&k"
      set d = $core[$kk]
      let m = 1e3 * (abs(@m.{$d}.msky130_fd_pr__{$mos}[vds]) - abs(@m.{$d}.msky130_fd_pr__{$mos}[vdsat]))
      let worst = min2(worst, m)
    end
    let floor = min2($floor, worst)
    set floor = "$&floor"
    echo "margin_{$name}_{$point}_mv = $&worst"
    let i = i + 1
  end
end
echo "margin_min_mv = $floor"
.endc
.end

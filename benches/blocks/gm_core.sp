gm_core block bench

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib 0 ib_core 4u

* INPUTS, EACH THROUGH 10 KOHM
vin inp_s 0 0.8
rinp inp_s inp 10k
vinm inm_s 0 0.8
rinm inm_s inm 10k
vref vref 0 {vref}

* VIRTUAL GROUND OF THE TRANSIMPEDANCE STAGE
vsum sum 0 {vref}

* CORE AND ITS BIAS
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
xdut vdd 0 inp inm sum vbp vbq vqn vcp gm_core

* RF REPLICA
* Five resistor units, as in the transimpedance stage, turn the slope into the channel gain at this corner.
irf 0 rf 1u
xrf1 rf rf1 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xrf2 rf1 rf2 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xrf3 rf2 rf3 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xrf4 rf3 rf4 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xrf5 rf4 0 0 sky130_fd_pr__res_high_po_1p41 l=20.5

.control
set noaskquit

* DC TRANSFER OVER +-200 MV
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
echo "isum_m200_ua = $&isum_m200"
echo "isum_0_ua = $&isum_0"
echo "isum_p200_ua = $&isum_p200"
echo "gm_us = $&gm_us"
echo "lin_err_pct = $&lin"
echo "offset_mv = $&offset"
set gmv = $&gm

* GAIN AGAINST THE RF REPLICA
op
let rf_kohm = v(rf) / 1e-6 / 1e3
let gain = -$gmv * v(rf) / 1e-6
echo "rf_kohm = $&rf_kohm"
echo "gain_equiv = $&gain"

* QUIESCENT CURRENTS AT ZERO INPUT
* A whole device is the sum of its A and B halves.
foreach c p n
  let i1 = 1e6 * (@m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id])
  let i3 = 1e6 * (@m.xdut.x{$c}.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.x{$c}.xm3b.msky130_fd_pr__pfet_01v8[id])
  let if = 1e6 * (@m.xdut.x{$c}.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x{$c}.xm2b.msky130_fd_pr__nfet_01v8_lvt[id])
  let ib2 = 1e6 * @m.xdut.x{$c}.xm12.msky130_fd_pr__nfet_01v8[id]
  echo "i1_{$c}_ua = $&i1"
  echo "i3_{$c}_ua = $&i3"
  echo "if_{$c}_ua = $&if"
  echo "ib2_{$c}_ua = $&ib2"
end
let i1 = 1e6 * (@m.xquiescent.xq.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xquiescent.xq.xm1b.msky130_fd_pr__nfet_01v8_lvt[id])
let i3 = 1e6 * (@m.xquiescent.xq.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xquiescent.xq.xm3b.msky130_fd_pr__pfet_01v8[id])
let if = 1e6 * (@m.xquiescent.xq.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xquiescent.xq.xm2b.msky130_fd_pr__nfet_01v8_lvt[id])
let ib2 = 1e6 * @m.xquiescent.xq.xm12.msky130_fd_pr__nfet_01v8[id]
echo "i1_q_ua = $&i1"
echo "i3_q_ua = $&i3"
echo "if_q_ua = $&if"
echo "ib2_q_ua = $&ib2"
let vbat = v(xquiescent.d_q) - v(xquiescent.g_q)
let vsd3 = v(vdd) - v(xquiescent.xq.s3)
echo "vbat_q_v = $&vbat"
echo "vsd_m3_q_v = $&vsd3"

* COPY RATIOS AT ZERO INPUT
* The M1 copy of each cell against M1, and the M3 copy of each cell against M3.
foreach c p n
  let ratio = (@m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[id]) / (@m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id])
  let ratio3 = (@m.xdut.xcopy.xm{$c}3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcopy.xm{$c}3b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcopy.xm{$c}3m.msky130_fd_pr__pfet_01v8[id]) / (@m.xdut.x{$c}.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.x{$c}.xm3b.msky130_fd_pr__pfet_01v8[id])
  echo "copy_ratio_{$c}_0 = $&ratio"
  echo "copy3_ratio_{$c}_0 = $&ratio3"
end

* HEADROOM AT -200 AND +200 MV
* VDS - VDSAT of the worse half, min(a, b) = (a + b - |a - b|) / 2, and the
* M1 copy's drain against the cell's M1 drain.
alter vin dc = 0.6
op
foreach c p n
  let ma = @m.xdut.x{$c}.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mb = @m.xdut.x{$c}.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = 500 * (ma + mb - abs(ma - mb))
  let ma = @m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mb = @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m1 = 500 * (ma + mb - abs(ma - mb))
  let ma = @m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mb = @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m1c = 500 * (ma + mb - abs(ma - mb))
  let track = 1e3 * (v(xdut.xcopy.{$c}1) - v(xdut.a_{$c}))
  let ratio = (@m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[id]) / (@m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id])
  echo "margin_m2_{$c}_m200_mv = $&m2"
  echo "margin_m1_{$c}_m200_mv = $&m1"
  echo "margin_m1c_{$c}_m200_mv = $&m1c"
  echo "copy_drain_{$c}_m200_mv = $&track"
  echo "copy_ratio_{$c}_m200 = $&ratio"
end

alter vin dc = 1.0
op
foreach c p n
  let ma = @m.xdut.x{$c}.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mb = @m.xdut.x{$c}.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = 500 * (ma + mb - abs(ma - mb))
  let ma = @m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mb = @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m1 = 500 * (ma + mb - abs(ma - mb))
  let ma = @m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mb = @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m1c = 500 * (ma + mb - abs(ma - mb))
  let track = 1e3 * (v(xdut.xcopy.{$c}1) - v(xdut.a_{$c}))
  let ratio = (@m.xdut.xcopy.xm{$c}1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcopy.xm{$c}1b.msky130_fd_pr__nfet_01v8_lvt[id]) / (@m.xdut.x{$c}.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x{$c}.xm1b.msky130_fd_pr__nfet_01v8_lvt[id])
  echo "margin_m2_{$c}_p200_mv = $&m2"
  echo "margin_m1_{$c}_p200_mv = $&m1"
  echo "margin_m1c_{$c}_p200_mv = $&m1c"
  echo "copy_drain_{$c}_p200_mv = $&track"
  echo "copy_ratio_{$c}_p200 = $&ratio"
end

* SETTLED SUPPLY CURRENT
alter vin dc = 0.8
tran 0.1u 20u
meas tran iddavg avg i(vdd) from = 10u to = 20u
let idd = -1e6 * iddavg
echo "idd_ua = $&idd"
.endc
.end

Puflinear transimpedance stage block bench

* SUPPLIES AND REFERENCE
* Ibias draws from vdd, so idd_ua includes the ib_tia diode.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* DEVICE UNDER TEST
Ibias vdd ib_tia dc 4u
Iin 0 sum dc 0 ac 1
Csum sum vref 0.5p
Rsum sum vref 5meg
Cload out 0 5p
Xdut vdd vss sum vref out ib_tia chop tia
Vchop chop 0 0

.control
set noaskquit

* DC TRANSFER
dc iin -20u 20u 20u
let out_m20_v = v(out)[0]
let out_0_v = v(out)[1]
let out_p20_v = v(out)[2]
let rt_kohm = (out_m20_v - out_p20_v)/40u/1k
echo "out_m20_v = $&out_m20_v"
echo "out_0_v = $&out_0_v"
echo "out_p20_v = $&out_p20_v"
echo "rt_kohm = $&rt_kohm"

* INPUT CURRENTS FOR OUT = 0.3, 0.8 AND 1.3 V
let iin_lo = (out_0_v - 0.3)/(rt_kohm*1k)
let iin_mid = (out_0_v - 0.8)/(rt_kohm*1k)
let iin_hi = (out_0_v - 1.3)/(rt_kohm*1k)
set iin_lo = "$&iin_lo"
set iin_mid = "$&iin_mid"
set iin_hi = "$&iin_hi"

* OUTPUT DEVICE CURRENT AT THE LOW END
* XMP is read by its schematic name.
op
let ip_q = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[id]
set ip_q = "$&ip_q"
alter @iin[dc] = $iin_lo
op
let ip_lo = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[id]
let pmos_ratio_min = ip_lo/$ip_q
echo "pmos_ratio_min = $&pmos_ratio_min"
let out_lo_v = v(out)
echo "out_lo_v = $&out_lo_v"
alter @iin[dc] = 0

* SATURATION MARGINS AT OUT = 0.3, 0.8 AND 1.3 V
* One record a device: figure name, model and instance.
set devices = ( xmt nfet_01v8 xdut.xmt xm1 nfet_01v8_lvt xdut.xm1 xm2 nfet_01v8_lvt xdut.xm2 )
set devices = ( $devices xm3 pfet_01v8 xdut.xm3 xm4 pfet_01v8 xdut.xm4 )
set devices = ( $devices xmp pfet_01v8 xdut.xmp xmn nfet_01v8 xdut.xmn )
set levels = ( out0v3 out0v8 out1v3 )
set currents = ( $iin_lo $iin_mid $iin_hi )
set floor = 1e6
foreach p 1 2 3
  set level = $levels[$p]
  alter @iin[dc] = $currents[$p]
  op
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
    let margin = 1e3 * (abs(@m.{$d}.msky130_fd_pr__{$mos}[vds]) - abs(@m.{$d}.msky130_fd_pr__{$mos}[vdsat]))
    echo "margin_{$name}_{$level}_mv = $&margin"
    let floor = ($floor + margin - abs($floor - margin)) / 2
    set floor = "$&floor"
    let k = k + 3
  end
end
echo "margin_min_mv = $floor"
alter @iin[dc] = 0

* SUPPLY CURRENT
tran 0.1u 40u
meas tran idd_avg avg i(vdd) from=30u to=40u
let idd_ua = -idd_avg/1u
echo "idd_ua = $&idd_ua"

* CLOSED-LOOP BANDWIDTH
* The loop margin of record comes from stb_tia on the whole channel.
ac dec 20 1 1g
let z3db = vdb(out)[0] - 3
meas ac bw_hz when vdb(out)=z3db fall=1
let bw_mhz = bw_hz/1meg
echo "bw_mhz = $&bw_mhz"

* INPUT-REFERRED NOISE AT 10 KHZ
* vref is the input: its gain to out is the noise gain. vn_amp_nv leaves out
* the thermal noise of Rf and of the 5 MOhm stand-in at sum.
alter @vref[acmag] = 1
noise v(out) vref dec 1 10k 10k 1
let vn_nv = inoise_spectrum/1n
let rf_sq = 0
foreach unit xrf1 xrf2 xrf3 xrf4 xrf5 xrf6 xrf7 xrf8 xrf9 xrf10
  let rf_sq = rf_sq + onoise_r.xdut.{$unit}.x0.rbody^2 + onoise_r.xdut.{$unit}.x0.rhead^2
end
let vn_amp_nv = sqrt(inoise_spectrum^2 - rf_sq - onoise_rsum^2)/1n
echo "vn_nv = $&vn_nv"
echo "vn_amp_nv = $&vn_amp_nv"
.endc
.end

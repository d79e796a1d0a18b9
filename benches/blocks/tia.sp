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

* CHOPPER DRIVE
* Low (straight) for every analysis but the chopping transient, which sets
* chopping and takes the 125 kHz pulse through 1 kOhm with 1 ns edges.
.param chopping=0
Vchop chop_src 0 dc 0 pulse(0 {chopping*vdd} 0.5u 1n 1n 4u 8u)
Rchop chop_src chop 1k

* SOLVER
* Skip the direct Newton attempt of op. At fs, 85 C it stops with pa held at
* 0 V and 0.65 mA missing from the supply balance, where gmin stepping finds
* the true point.
.option noopiter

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
alter @vref[acmag] = 0

* SWITCH NODES, STRAIGHT AND SWAPPED
* Closed load switches carry gate current only, so their drop is printed
* beside what the weakest of them would drop at a pair current (4 uA,
* from 1/(gds of both halves) at its operating point).
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
set drop_max = 0
set rload_max = 0
set rin_max = 0
set states = ( straight swapped )
foreach index 1 2
  set state = $states[$index]
  if $index = 2
    alter vchop dc = $vdd_s
    op
    set closed = ( xlx1 d2 mg xlx2 d1 n1 xix1 sum g2 xix2 vref g1 )
  else
    set closed = ( xls1 d1 mg xls2 d2 n1 xis1 sum g1 xis2 vref g2 )
  end
  foreach node pa pb d1 d2 mg n1 g1 g2
    let level = v(xdut.{$node})
    echo "{$state}_{$node}_v = $&level"
  end
  foreach pair xm1 xm2
    let vds = @m.xdut.{$pair}.msky130_fd_pr__nfet_01v8_lvt[vds]
    echo "{$state}_vds_{$pair}_v = $&vds"
  end
  let level = v(out)
  echo "{$state}_out_v = $&level"
  let k = 0
  while k < 4
    let j = 3 * k + 1
    set jj = "$&j"
    set switch = $closed[$jj]
    let j = 3 * k + 2
    set jj = "$&j"
    set side1 = $closed[$jj]
    let j = 3 * k + 3
    set jj = "$&j"
    set side2 = $closed[$jj]
    let gds = @m.xdut.{$switch}n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.{$switch}p.msky130_fd_pr__pfet_01v8[gds]
    let r = 1 / gds
    if k < 2
      let drop = abs(v(xdut.{$side1}) - v(xdut.{$side2}))
      let worst = ($drop_max + drop + abs($drop_max - drop)) / 2
      set drop_max = "$&worst"
      let worst = ($rload_max + r + abs($rload_max - r)) / 2
      set rload_max = "$&worst"
    else
      let worst = ($rin_max + r + abs($rin_max - r)) / 2
      set rin_max = "$&worst"
    end
    let k = k + 1
  end
end
alter vchop dc = 0
let load_drop_max_mv = 1e3 * $drop_max
let load_sw_4ua_mv = 1e3 * 4u * $rload_max
let load_sw_kohm = $rload_max / 1k
let input_sw_kohm = $rin_max / 1k
echo "load_drop_max_mv = $&load_drop_max_mv"
echo "load_sw_4ua_mv = $&load_sw_4ua_mv"
echo "load_sw_kohm = $&load_sw_kohm"
echo "input_sw_kohm = $&input_sw_kohm"

* TRANSFER, SWAPPED
alter vchop dc = $vdd_s
dc iin -20u 20u 20u
let rt_swapped_kohm = (v(out)[0] - v(out)[2])/40u/1k
echo "rt_swapped_kohm = $&rt_swapped_kohm"
alter vchop dc = 0

* CHOPPING TRANSIENT
* A switch counts as closed while either half is driven: its drive is the
* larger of the NMOS gate and vdd less the PMOS gate. Dead time runs from one
* phase's drive falling through vdd/2 to the other's rising through it, and
* overlap is the largest drive both phases hold at once.
alterparam chopping=1
reset
save chop v(xdut.pa) v(xdut.pa_b) v(xdut.pb) v(xdut.pb_b) out
tran 0.1n 5u 0 2n
let drive_a = (v(xdut.pa) + $vdd_s - v(xdut.pa_b) + abs(v(xdut.pa) - $vdd_s + v(xdut.pa_b))) / 2
let drive_b = (v(xdut.pb) + $vdd_s - v(xdut.pb_b) + abs(v(xdut.pb) - $vdd_s + v(xdut.pb_b))) / 2
let both = (drive_a + drive_b - abs(drive_a - drive_b)) / 2
let half = $vdd_s / 2
set half = "$&half"
meas tran a_off when drive_a=$half fall=1
meas tran b_on when drive_b=$half rise=1
meas tran b_off when drive_b=$half fall=1
meas tran a_on when drive_a=$half rise=1
meas tran overlap_v max both from=0.4u to=5u
let dead_time_rise_ns = (b_on - a_off) / 1n
let dead_time_fall_ns = (a_on - b_off) / 1n
let dead_time_min_ns = (dead_time_rise_ns + dead_time_fall_ns - abs(dead_time_rise_ns - dead_time_fall_ns)) / 2
echo "dead_time_rise_ns = $&dead_time_rise_ns"
echo "dead_time_fall_ns = $&dead_time_fall_ns"
echo "dead_time_min_ns = $&dead_time_min_ns"
let overlap_mv = 1e3 * overlap_v
echo "overlap_mv = $&overlap_mv"

* OUTPUT STEP AT THE SWAPS
meas tran out_high max v(out) from=0.4u to=5u
meas tran out_low min v(out) from=0.4u to=5u
let out_glitch_mv = 1e3 * (out_high - out_low)
echo "out_glitch_mv = $&out_glitch_mv"
.endc
.end

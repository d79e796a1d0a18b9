Puflinear start-up after a 1 ms supply ramp
vdd vdd 0 pwl(0 0 1m {vdd} 1.4m {vdd})
vin src_p mid dc 0
.include benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames

* BIAS OUTPUTS, QUIESCENT CURRENT OF THE REPLICA, M3 DRIVE OF P AND N
* The drawn core is probed by its nets only, which extraction keeps, so P and
* N are read by the source-gate voltage of their M3 (vdd - d). A cell with
* no current in it has d at vdd: the state with M1's gate held low by IB2
* through Rbat, which a DC solver can also land in.
save @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm13.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquiescent.xq.xm3a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xquiescent.xq.xm3b.msky130_fd_pr__pfet_01v8[id]
save vdd xdut.xgm.d_p xdut.xgm.d_n
tran 0.5u 1.4m 0 2u
let ib_core = @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[id]
let ib_tia = @m.xdut.xbias.xm13.msky130_fd_pr__pfet_01v8[id]
let i3_q = @m.xdut.xquiescent.xq.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xquiescent.xq.xm3b.msky130_fd_pr__pfet_01v8[id]
let vsg3_p = v(vdd) - v(xdut.xgm.d_p)
let vsg3_n = v(vdd) - v(xdut.xgm.d_n)
wrdata startup.dat ib_core ib_tia i3_q vsg3_p vsg3_n
.endc
.end

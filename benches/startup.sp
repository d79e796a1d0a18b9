Puflinear start-up after a 1 ms supply ramp
vdd vdd 0 pwl(0 0 1m {vdd} 1.4m {vdd})
vin src_p mid dc 0
.include benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames

* BIAS OUTPUTS AND QUIESCENT CURRENT OF THE REPLICA
* P and N are read through Q, their replica, because the drawn core is probed
* by its nets only.
save @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm13.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquiescent.xq.xm3a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xquiescent.xq.xm3b.msky130_fd_pr__pfet_01v8[id]
tran 0.5u 1.4m 0 2u
let ib_core = @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[id]
let ib_tia = @m.xdut.xbias.xm13.msky130_fd_pr__pfet_01v8[id]
let i3_q = @m.xdut.xquiescent.xq.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xquiescent.xq.xm3b.msky130_fd_pr__pfet_01v8[id]
wrdata startup.dat ib_core ib_tia i3_q
.endc
.end

Falling input steps in mid-track

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock, CLK high is track
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Raise the input in hold, then fall full scale in mid-track at 1 ns, 10 ns, 100 ns and 1 us
* The 1 us fall runs through the next hold into the following track.
vsrc src 0 pwl(0 0 20.4u 0 20.5u 3.5
+ 21.125u 3.5 21.126u 0 21.5u 0 21.6u 3.5
+ 22.125u 3.5 22.135u 0 22.5u 0 22.6u 3.5
+ 23.125u 3.5 23.225u 0 23.5u 0 23.6u 3.5
+ 24.125u 3.5 25.125u 0)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* Save the core's nodes for the post script
.save v(vin) v(vout) v(vdd) v(xdut.trk) v(xdut.hldb) v(xdut.bgnd) v(xdut.lso) v(xdut.lsob) v(xdut.boot)
+ v(xdut.xcore.dis) v(xdut.xcore.trkh) v(xdut.xcore.rst) v(xdut.xcore.bgn) v(xdut.xcore.bgh)
+ v(xdut.xcore.ton) v(xdut.xcore.tonm) v(xdut.xcore.ct) v(xdut.xcore.cb) v(xdut.xcore.cbm)
+ v(xdut.xcore.pg) v(xdut.xcore.g) v(xdut.xcore.gm) v(xdut.xcore.body) v(xdut.xcore.dly) v(xdut.xcore.cbn)
+ v(xdut.xcore.en) v(xdut.xcore.enm) v(xdut.xcore.enb) v(xdut.xcore.trkhp) v(xdut.xcore.ton2) v(xdut.xcore.ton2b)
+ v(xdut.xcore.t2m) v(xdut.xcore.gn) v(xdut.xcore.pgs) v(xdut.xcore.ens)
.tran 0.1n 25.4u 0 0.5n

.control
set filetype=binary
run

* Measure the switch body against both diffusions in each window
let body_vin = v(xdut.xcore.body) - v(vin)
let body_vout = v(xdut.xcore.body) - v(vout)
meas tran body_vin_1ns max body_vin from=21.12u to=21.25u
meas tran body_vin_10ns max body_vin from=22.12u to=22.25u
meas tran body_vin_100ns max body_vin from=23.12u to=23.25u
meas tran body_vin_1us max body_vin from=24.12u to=25.25u
meas tran body_vout_1ns max body_vout from=21.12u to=21.25u
meas tran body_vout_10ns max body_vout from=22.12u to=22.25u
meas tran body_vout_100ns max body_vout from=23.12u to=23.25u
meas tran body_vout_1us max body_vout from=24.12u to=25.25u

* Write the saved nodes for the post script
write falling.raw
.endc
.end

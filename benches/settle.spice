Track settling after a full-scale step

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock, CLK high is track
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Sample 0 V, then step to 3.5 V in hold
vsrc src 0 pwl(0 0 20.6u 0 20.601u 3.5)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vout) v(src) v(clk) v(vdd)
.tran 1n 21.4u 0 2n

.control
run

* Measure the error at the CLK fall that ends this track
let half = 0.5*vecmax(v(vdd))
meas tran t_fall when v(clk)=$&half fall=21
meas tran vout_end find v(vout) at=$&t_fall
let error_mv = abs(vout_end - 3.5)*1e3
print error_mv
.endc
.end

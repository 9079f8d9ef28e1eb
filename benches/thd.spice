THD of the held samples

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock, CLK high is track
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Test sine through the source resistance
vsrc src 0 sin(1.8 1.7 54.6875k)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vout) v(vin) v(vdd) v(xdut.xcore.g) v(xdut.hld) i(vdd)
.tran 1n 149u 0 5n

.control
run

* Measure supply current over the 128 samples
meas tran idd_avg avg i(vdd) from=21u to=149u
let idd_ua = -idd_avg*1e6
print idd_ua

* Measure G in hold, which must stay discharged
let ghold = v(xdut.xcore.g) * (v(xdut.hld) gt 0.5*v(vdd))
meas tran g_hold_max_v max ghold from=21u to=149u

* Write the held node for the spectrum
set wr_singlescale
set wr_vecnames
wrdata held.txt v(vout)
.endc
.end

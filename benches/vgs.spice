Switch gate drive over a staircase

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock, CLK high is track
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Staircase 0 to 3.5 V, one level a sample, each step in mid-hold
vsrc src 0 pwl(0 0
+ 21.5u 0    21.501u 0.25  22.5u 0.25 22.501u 0.5   23.5u 0.5  23.501u 0.75
+ 24.5u 0.75 24.501u 1.0   25.5u 1.0  25.501u 1.25  26.5u 1.25 26.501u 1.5
+ 27.5u 1.5  27.501u 1.75  28.5u 1.75 28.501u 2.0   29.5u 2.0  29.501u 2.25
+ 30.5u 2.25 30.501u 2.5   31.5u 2.5  31.501u 2.75  32.5u 2.75 32.501u 3.0
+ 33.5u 3.0  33.501u 3.25  34.5u 3.25 34.501u 3.5)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vin) v(xdut.xcore.g) v(xdut.xcore.ct) v(xdut.xcore.cb)
.tran 1n 36u 0 5n

.control
run

* Write gate, input and boost plates for the post script
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(xdut.xcore.g) v(vin) v(xdut.xcore.ct) v(xdut.xcore.cb)
.endc
.end

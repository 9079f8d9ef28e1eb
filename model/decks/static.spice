Held error and gate drive against a staircase of DC inputs

.include {header}
.include {netlist}
{sampler}

* Supply and clock, CLK high is track
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* One input level a sample, changed just after each track starts
vsrc src 0 pwl({levels})
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(src) v(vin) v(vout) v(xdut.xcore.g) v(xdut.xcore.body) v(xdut.vpump)
.tran 1n {stop} 0 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata static.txt v(src) v(vin) v(vout) v(xdut.xcore.g) v(xdut.xcore.body) v(xdut.vpump)
.endc
.end

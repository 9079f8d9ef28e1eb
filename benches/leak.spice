Input current with the switch held off

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and 20 clocks, then CLK held low (hold)
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u 20)
rclk clk_src clk 1k

* Sample 0 V, then step the input to 3.5 V in hold
vsrc src 0 pwl(0 0 20.5u 0 20.501u 3.5)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vin) v(vout) i(vsrc) v(xdut.vpump)
.tran 1n 70.25u 0 20n

.control
run

* Measure the mean input current over the last 10 us
meas tran iin_mean avg i(vsrc) from=60.25u to=70.25u
let iin_na = abs(iin_mean)*1e9
print iin_na
meas tran vpump_end find v(xdut.vpump) at=70.25u
.endc
.end

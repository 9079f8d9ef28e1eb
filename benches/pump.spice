Pump output and start-up in the whole circuit

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock, first edge at 1 us
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Test sine through the source resistance
vsrc src 0 sin(1.8 1.7 54.6875k)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(xdut.vpump) v(xdut.vtap)
.tran 1n 41u 0 5n

.control
run

* Measure the output after start-up and its peak
meas tran vpump_min_v min v(xdut.vpump) from=21u to=41u
meas tran vpump_max_v max v(xdut.vpump) from=0 to=41u
meas tran vtap_v avg v(xdut.vtap) from=36u to=41u

* Find the last crossing of 98% of the settled minimum
meas tran vpump_final min v(xdut.vpump) from=36u to=41u
let threshold = 0.98*vpump_final
meas tran t_settle when v(xdut.vpump)=$&threshold cross=last
let settle_us = (t_settle - 1u)*1e6
print settle_us

* Write the output for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(xdut.vpump) v(xdut.vtap)
.endc
.end

Restart after the clock has stopped long enough for the level shifter to let go

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and 20 clocks, CLK held low for 40 ms, then 30 more clocks
vdd vdd 0 {vdd}
vclk clk_src clk_restart pulse(0 {vdd} 1u 1n 1n 249n 1u 20)
vclk_restart clk_restart 0 pulse(0 {vdd} 40.021m 1n 1n 249n 1u 30)
rclk clk_src clk 1k

* Sample 0 V, then hold the input at 3.5 V through the stop and the restart
vsrc src 0 pwl(0 0 20.5u 0 20.501u 3.5)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* Cap the step at 0.5 us, so the latch letting go in the stop is resolved
.tran 10n 40.052m 0 0.5u

.control
set filetype=binary
run

* Measure the input current through the stop, and the tracking error at the end of the last track
let iin = abs(i(vsrc))
meas tran iin_stop_na_raw max iin from=25u to=40.02m
let iin_stop_na = iin_stop_na_raw*1e9
meas tran vpump_restart find v(xdut.vpump) at=40.051m
meas tran vout_restart find v(vout) at=40.05024m
let restart_error_mv = abs(vout_restart - 3.5)*1e3
print iin_stop_na restart_error_mv

* Write every node for the post script
write restart.raw
.endc
.end

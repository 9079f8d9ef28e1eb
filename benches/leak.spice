Input current with the switch held off and the clock stopped

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and 20 clocks, then CLK held low (hold) for 40 ms
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u 20)
rclk clk_src clk 1k

* Sample 0 V, then step the input to 3.5 V in hold
vsrc src 0 pwl(0 0 20.5u 0 20.501u 3.5)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* Cap the step at 0.5 us, so the latch letting go in the stop is resolved
* At a 10 us cap one 0.6 us step across it left EN low while RST was still high, a reset that
* the restart testbench, which stops the clock the same way, does not show at a 0.2 us cap.
.save v(vin) i(vsrc) v(xdut.vpump) v(xdut.lso) v(xdut.boot) v(xdut.xcore.cb) v(xdut.xcore.ct)
.tran 10n 40m 0 0.5u

.control
run

* Measure the input current once the step has settled
let iin = abs(i(vsrc))
meas tran iin_peak max iin from=25u to=40m
meas tran iin_mean avg iin from=25u to=40m
let iin_peak_na = iin_peak*1e9
let iin_mean_na = iin_mean*1e9
let iin_na = iin_peak_na
print iin_peak_na iin_mean_na iin_na

* Measure how far VPUMP has decayed
meas tran vpump_stop find v(xdut.vpump) at=25u
meas tran vpump_end find v(xdut.vpump) at=40m
.endc
.end

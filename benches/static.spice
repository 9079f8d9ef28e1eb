Supply current with the clock held low, after power-up and through a long stop in hold

.include ../cells/sampler.spice

.param vdd=1.8

* Ramp the supply from 0 V in 10 us and hold CLK low for 50 us more, then 20 clocks,
* then CLK held low (hold) for 40 ms. The clock buffer has its own supply, so VDD's
* current is the sampler's alone.
vdd vdd 0 pwl(0 0 10u {vdd})
vddclk vddclk 0 pwl(0 0 10u {vdd})
vclk_src clk_src 0 pulse(0 {vdd} 60u 1n 1n 249n 1u 20)
xclkbuf clk_src 0 0 vddclk vddclk clk sky130_fd_sc_hd__buf_2

* Input at 1.5 V through power-up, stepped to 3.5 V in hold halfway through the clocks
vsrc src 0 pwl(0 1.5 70.5u 1.5 70.501u 3.5)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* Start every node at 0 V, and cap the step at 0.5 us, so the latch letting go in the stop is resolved
.tran 10n 40.08m 0 0.5u uic

.control
run

* Average VDD current over the last 10 us before the first clock, and over the last
* millisecond of the stop, which begins at the last CLK fall at 79.25 us
meas tran idle_avg avg i(vdd) from=50u to=60u
meas tran stop_avg avg i(vdd) from=39.08m to=40.08m
let idle_ua = -idle_avg*1e6
let stop_ua = -stop_avg*1e6
print idle_ua stop_ua

* VPUMP and the level shifter's outputs at the end of the stop, to read whether the latch has let go
meas tran vpump_end find v(xdut.vpump) at=40.08m
meas tran lso_end find v(xdut.lso) at=40.08m
meas tran lsob_end find v(xdut.lsob) at=40.08m
.endc
.end

Power-up from 0 V with the clock held, then clocked

.include ../cells/sampler.spice

.param vdd=1.8
.param ramp=100u
.param clock_wait=10u
.param vin=0

* Ramp the supply from 0 V with the clock held low, the first CLK rise clock_wait after VDD is up
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vclk_src clk_src 0 pulse(0 {vdd} {ramp + clock_wait} 1n 1n 249n 1u)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Input held at vin through the source resistance
vsrc src 0 {vin}
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* Every node starts at 0 V
.tran 1n {ramp + max(clock_wait, 0) + 22u} 0 5n uic

.control
set filetype=binary
run
write powerup.raw
.endc
.end

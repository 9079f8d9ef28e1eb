Device stress from start-up through steps and the test sine

.include ../cells/sampler.spice

.param vdd=1.8
.options reltol=1e-4

* Supply and clock, CLK high is track
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Input at 3.5 V through start-up, full-scale steps at track edges, then the test sine
vstep src mid pwl(0 3.5 21u 3.5 21.001u 0 22u 0 22.001u 3.5 23u 3.5 23.001u 0 24u 0 24.001u 1.8)
vsine mid 0 sin(0 1.7 54.6875k 24u)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.tran 1n 43u 0 5n

.control
set filetype=binary
run

* Measure the input current averaged over start-up
meas tran iin_start avg i(vstep) from=0 to=20u
let iin_startup_ua = abs(iin_start)*1e6
print iin_startup_ua

* Write every node for the post script
write stress.raw
.endc
.end

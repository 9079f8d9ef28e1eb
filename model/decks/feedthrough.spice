Hold feedthrough of a full-scale input

.include {header}
.include {netlist}
{sampler}

* Supply and 20 clocks, then CLK held low (hold)
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 1u 1n 1n 249n 1u 20)
rclk clk_src clk 1k

* Sample 1.8 V, then a full-scale 476.5625 kHz sine in hold
vsrc src 0 sin(1.8 1.7 476.5625k 20.5u)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vin) v(vout)
.tran 1n 31u 0 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata feedthrough.txt v(vin) v(vout)
.endc
.end

Clock generator phases in the whole circuit

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock, CLK high is track
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Input at full scale, so G falls from its highest level
vsrc src 0 dc 3.5
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vdd) v(clk) v(xdut.trk) v(xdut.hld) v(xdut.bgnd) v(xdut.xcore.g)
.tran 1n 22.3u 0 1n

.control
run
let half = 0.5*vecmax(v(vdd))

* Measure the gap from the end of track to the start of hold
meas tran t_trk_fall when v(xdut.trk)=$&half td=21u fall=1
meas tran t_hld_rise when v(xdut.hld)=$&half td=21u rise=1
let gap_hold_ns = (t_hld_rise - t_trk_fall)*1e9
print gap_hold_ns

* Measure the gap from the end of hold to the start of track
meas tran t_hld_fall when v(xdut.hld)=$&half td=21.5u fall=1
meas tran t_trk_rise when v(xdut.trk)=$&half td=21.5u rise=1
let gap_track_ns = (t_trk_rise - t_hld_fall)*1e9
print gap_track_ns

* Measure how long BGND waits after the gate has fallen
meas tran t_gate_fall when v(xdut.xcore.g)=$&half td=21u fall=1
meas tran t_bgnd_rise when v(xdut.bgnd)=$&half td=21u rise=1
let bgnd_wait_ns = (t_bgnd_rise - t_gate_fall)*1e9
print bgnd_wait_ns

* Measure the sampling instant's delay behind the clock fall
meas tran t_clk_fall when v(clk)=$&half td=21u fall=1
let gate_delay_ns = (t_gate_fall - t_clk_fall)*1e9
print gate_delay_ns
.endc
.end

Supply current through a half-second stop in hold

.include ../cells/sampler.spice

.param vdd=1.8

* Ramp the supply in 10 us, then 20 clocks from 60 us, then CLK held low (hold)
* for 0.5 s. The clock buffer has its own supply, so VDD's current is the
* sampler's alone.
vdd vdd 0 pwl(0 0 10u {vdd})
vddclk vddclk 0 pwl(0 0 10u {vdd})
vclk_src clk_src 0 pulse(0 {vdd} 60u 1n 1n 249n 1u 20)
xclkbuf clk_src 0 0 vddclk vddclk clk sky130_fd_sc_hd__buf_2

* Input stepped to 3.5 V in hold halfway through the clocks
vsrc src 0 pwl(0 1.5 70.5u 1.5 70.501u 3.5)
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vdd) i(vdd) v(xdut.vtap) v(xdut.vpump) v(xdut.lso) v(xdut.lsob)
.save v(xdut.xpump.act) v(xdut.xpump.actb) v(xdut.xpump.up) v(xdut.xpump.run) v(xdut.xpump.run2)
.save v(xdut.xpump.nwell1) v(xdut.xpump.nwell2) v(xdut.xpump.dn) v(xdut.xpump.arm) v(xdut.xpump.tm)

* The stop begins at the last CLK fall, at 79.25 us. The step is capped at 5 us,
* and a 1 us cap moved the largest 10 ms mean by 0.3% at ff_hot.
.tran 10n 500.08m 0 5u uic

.control
run

* Largest mean of VDD's current over any 10 ms of the stop, windows 1 ms apart
let start = 80u
let stop_max10_ua = 0
while start < 490.09m
  let finish = start + 10m
  meas tran window_avg avg i(vdd) from=$&start to=$&finish
  let window_ua = -window_avg*1e6
  if window_ua > stop_max10_ua
    let stop_max10_ua = window_ua
  end
  let start = start + 1m
end
print stop_max10_ua

* VDD current and the pump's flag at the end of the stop
meas tran end_avg avg i(vdd) from=499.08m to=500.08m
let end_ua = -end_avg*1e6
print end_ua
meas tran act_end find v(xdut.xpump.act) at=500.08m
meas tran vtap_end find v(xdut.vtap) at=500.08m
write stop.raw
.endc
.end

Pump start-up and restart after a clock stop

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock: 20 clocks from 1 us, 3 ms in hold, then 10 clocks
vdd vdd 0 {vdd}
vclk clk_src clk_restart pulse(0 {vdd} 1u 1n 1n 249n 1u 20)
vclk_restart clk_restart 0 pulse(0 {vdd} 3.021m 1n 1n 249n 1u 10)
rclk clk_src clk 1k

* Input at mid-scale through the source resistance
vsrc src 0 1.75
rsrc src vin 1k

* Sampler loaded by the SAR's DAC
xdut vin vout clk vdd 0 sampler
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* Save every pump node for the post script
.save v(vdd) v(xdut.pck) v(xdut.vtap) v(xdut.vpump) v(xdut.boot)
.save v(xdut.xpump.ck1b) v(xdut.xpump.ckb1b)
.save v(xdut.xpump.ck2) v(xdut.xpump.ck3b) v(xdut.xpump.ckb2) v(xdut.xpump.ckb3b)
.save v(xdut.xpump.plate_a) v(xdut.xpump.plate_b) v(xdut.xpump.plate_p) v(xdut.xpump.plate_q)
.save v(xdut.xpump.plate_gnp) v(xdut.xpump.plate_gnq) v(xdut.xpump.plate_gpp) v(xdut.xpump.plate_gpq)
.save v(xdut.xpump.nor_p) v(xdut.xpump.nor_q) v(xdut.xpump.nand_p) v(xdut.xpump.nand_q)
.save v(xdut.xpump.plate_pb) v(xdut.xpump.plate_wp) v(xdut.xpump.plate_wq) v(xdut.xpump.npwp)
.save v(xdut.xpump.wp) v(xdut.xpump.wq) v(xdut.xpump.kick) v(xdut.xpump.nk) v(xdut.xpump.nkl) v(xdut.xpump.nkk) v(xdut.xpump.nws) v(xdut.xpump.nns) v(xdut.xpump.rel3) v(xdut.xpump.nks) v(xdut.xpump.nor_q0)
.save v(xdut.xpump.kick2) v(xdut.xpump.kick2b) v(xdut.xpump.nk2) v(xdut.xpump.nk3) v(xdut.xpump.nk4) v(xdut.xpump.nk5) v(xdut.xpump.nk6) v(xdut.xpump.nk7) v(xdut.xpump.nw2) v(xdut.xpump.rel2) v(xdut.xpump.rel2b) v(xdut.xpump.vtx) v(xdut.xpump.wtx) v(xdut.xpump.wqx) v(xdut.xpump.pwx)
.save v(xdut.xpump.flyb) v(xdut.xpump.nwell1) v(xdut.xpump.hn)
.save v(xdut.xpump.act) v(xdut.xpump.actb) v(xdut.xpump.run) v(xdut.xpump.ndp) v(xdut.xpump.pdb)
.save v(xdut.xpump.run2) v(xdut.xpump.run2s) v(xdut.xpump.r2m) v(xdut.xpump.up) v(xdut.xpump.dn) v(xdut.xpump.upd)
.save v(xdut.xpump.arm) v(xdut.xpump.armb) v(xdut.xpump.akp) v(xdut.xpump.rel)
.save v(xdut.xpump.tm) v(xdut.xpump.tms) v(xdut.xpump.tm1) v(xdut.xpump.tm2) v(xdut.xpump.tm3) v(xdut.xpump.tm4)
.save v(xdut.xpump.flyp) v(xdut.xpump.flyq) v(xdut.xpump.nwell2) v(xdut.xpump.pw2)
.save v(xdut.xpump.gnp) v(xdut.xpump.gnq) v(xdut.xpump.gpp) v(xdut.xpump.gpq) v(xdut.xpump.hp)
.tran 1n 3.031m 0 1u

.control
set filetype=binary
run

* Measure the outputs at the end of each burst
meas tran vpump_burst find v(xdut.vpump) at=20.9u
meas tran vpump_stopped find v(xdut.vpump) at=3.0205m
meas tran vpump_restart find v(xdut.vpump) at=3.0309m
meas tran vtap_burst find v(xdut.vtap) at=20.9u

* Write the pump's nodes for the post script
write pump.raw
.endc
.end

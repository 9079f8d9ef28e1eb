Level shifter output hold and pump charge

.include ../cells/sampler.spice

.param vdd=1.8

* Supply and clock, CLK high is track
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 249n 1u)
rclk clk_src clk 1k

* Input at 3.5 V through start-up, one quiet cycle, then full-scale steps
* in mid-hold and at track starts
vsrc src 0 pwl(0 3.5 22u 3.5 22.001u 0 22.5u 0 22.501u 3.5 23u 3.5 23.001u 0
+ 23.5u 0 23.501u 3.5 23.7u 3.5 23.701u 0 24u 0 24.001u 3.5)
rsrc src vin 1k

* Sampler blocks, the shifter fed from the pump through an ammeter
xclk clk trk trkb hld hldb bgnd pck pckb vdd 0 clkgen
xpump pck pckb vtap vpump boot vdd 0 pump
vmeter vpump vpump_shifter 0
xls trk trkb lso lsob vtap vpump_shifter vdd 0 shifter
xcore vin vout trk hldb bgnd lso lsob vdd 0 core
xhold vout 0 hold
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vin) v(vdd) v(trk) v(lso) v(lsob) v(vpump) i(vmeter)
.tran 1n 24.6u 0 2n

.control
run

* Find the quiet cycle's edges
let half = 0.5*v(vdd)[0]
meas tran vpump_quiet find v(vpump) at=21u
let lso_mid = 0.5*vpump_quiet
meas tran t_trk_rise when v(trk)=$&half rise=1 td=20.9u
meas tran t_trk_fall when v(trk)=$&half fall=1 td=20.9u
meas tran t_lso_fall when v(lso)=$&lso_mid fall=1 td=20.9u
meas tran t_lso_rise when v(lso)=$&lso_mid rise=1 td=20.9u

* Report the delays from TRK to LSO
let track_delay_ns = (t_lso_fall - t_trk_rise)*1e9
let hold_delay_ns = (t_lso_rise - t_trk_fall)*1e9
print track_delay_ns
print hold_delay_ns

* Integrate the shifter's VPUMP current over each edge of the quiet cycle
meas tran q_track integ i(vmeter) from=20.98u to=21.24u
meas tran q_hold integ i(vmeter) from=21.24u to=21.95u
let q_track_pc = q_track*1e12
let q_hold_pc = q_hold*1e12
print q_track_pc
print q_hold_pc

* Measure LSO and LSOB against the rails during the steps
let lso_over = v(lso) - v(vpump)
let lsob_over = v(lsob) - v(vpump)
meas tran lso_over_max max lso_over from=21.95u to=24.6u
meas tran lsob_over_max max lsob_over from=21.95u to=24.6u
meas tran lso_min min v(lso) from=21.95u to=24.6u
meas tran lsob_min min v(lsob) from=21.95u to=24.6u
let lso_over_vpump_mv = lso_over_max*1e3
let lsob_over_vpump_mv = lsob_over_max*1e3
let lso_under_vss_mv = -lso_min*1e3
let lsob_under_vss_mv = -lsob_min*1e3
print lso_over_vpump_mv
print lsob_over_vpump_mv
print lso_under_vss_mv
print lsob_under_vss_mv
.endc
.end

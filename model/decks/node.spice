Capacitance and noise of the held node

.include {header}
.include {netlist}

* Core in hold, ports at their hold levels
vin vin 0 dc {{vdd}}
vtrk trk 0 dc 0
vhldb hldb 0 dc 0
vbgnd bgnd 0 dc {{vdd}}
vlso lso 0 dc {vpump}
vlsob lsob 0 dc 0
vboot boot 0 dc {{vdd}}
vdd vdd 0 {{vdd}}
{core}
xhold vout 0 hold
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* Drive the held node to read its capacitance
vprobe vout 0 dc {{vdd}} ac 1

.control
ac lin 1 1meg 1meg
let node_f = abs(imag(vprobe#branch))/(2*pi*1e6)
echo node_capacitance_f $&node_f
.endc
.end

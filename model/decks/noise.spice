Output noise of the track network at mid-scale

.include {header}
.include {netlist}
{switch}

* Source behind 1 kohm, switch on at the core's gate drive for mid-scale
vsrc src 0 dc {level} ac 1
rsrc src vin 1k
vgate g 0 dc {gate}
vbody body 0 dc {body}
xhold vout 0 hold
xdac vout 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
noise v(vout) vsrc dec 20 1k 100g
setplot noise2
let noise_v2 = onoise_total^2
echo noise_total_v2 $&noise_v2
.endc
.end

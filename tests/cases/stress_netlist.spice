* Stress script case: two levels of hierarchy and every device class

.subckt leaf A B VDD VSS
xn A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp A B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends leaf

.subckt block IN OUT HV VDD VSS
xleaf IN MID VDD VSS leaf
xhv OUT MID HV WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
xhn OUT
+ MID VSS PW sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
xdiode PW WELL sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=10
xcap OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends block

vdd vdd 0 1.8
xdut in out hv vdd 0 block
.control
run
.endc
.end

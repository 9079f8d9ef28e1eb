* Hold capacitor

.subckt hold VOUT VSS

* Split 2 pF into two 500 um2 plates
xc1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xc2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1

* Add bottom-plate parasitic on VSS and the top-plate wire
cwire_top VOUT VSS 4f

.ends hold

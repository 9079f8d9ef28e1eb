* Bootstrap core

.subckt core VIN VOUT TRK HLDB BGND LSO LSOB BOOT VDD VSS

* Buffer the 1.8 V phases on VDD
* Small gates keep the Miller kick on the clock generator's nets low.
* DIS and TRKH both follow TRK, so the turn-off starts before the level shifter lets go of CB.
xbd_p DIS TRK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbd_n DIS TRK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbt_p TRKH DIS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xbt_n TRKH DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbr_p RST HLDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbr_n RST HLDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbg1_p BGN BGND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbg1_n BGN BGND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbg2_p BGH BGN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbg2_n BGH BGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive the turn-on capacitor
* TON falls only once LSOB is high, so the PG reset has let go before the kick.
xton_pa TON TRKH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xton_pb TON LSOB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xton_na TON TRKH TONM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xton_nb TONM LSOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Boost capacitor, top plate on CT
xc3 CT CB sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1

* Precharge C3 to VDD in hold
* Own p-well on VDD: with its body on VSS the threshold at ss_cold left no overdrive.
* BOOT rises while CB still floats, so this device sets how fast CT falls. Keep it weak.
xpre VDD BOOT CT VDD sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ still tops C3 up well within hold at ss_cold

* Lift CB to VIN in track
xlift_p CB LSO VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrowed from 6 um, less input kick into LSO
xlift_n CB LSOB VIN VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrowed with the PMOS, VPUMP gate drives it hard

* Time the CB reset
* DLY falls slowly from the start of hold and ends the reset, so no path from CB to VSS
* is left when a stopped clock lets VPUMP decay and the lift PMOS turn on.
xdl_p DLY RST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl_n DLY RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest bin, sets the reset length
xcdl DLY VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 $ DLY at 1 V near 450 ns into hold at ff_hot

* Reset CB to VSS early in hold
* LSO in the stack keeps VIN off ground until VPUMP can turn the lift PMOS off.
* CB and CT fall together while CB floats, so the stack and the precharge together must
* stay weak against CB's load for PG to follow CT through the PG reset.
xcbr_a CB LSO CBM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate swings VPUMP, so small is enough and loads LSO least
xcbr_b CBM RST CBN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears CB well before DLY ends the reset
xcbr_c CBN DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Hold CBM and CBN near VSS while LSO and RST fall at the start of track
xcbm CBM VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xcbn CBN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

* Slow the fall of CB and CT at the start of hold
* CB is driven in track, so its load to ground costs no boost.
xccb CB VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ about 240 fF, five times CB's own load

* Gate PMOS, well on CT
xpg G PG CT CT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Turn-on capacitor and helper
xc4 PG TON sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
xhelp PG TRKH CB VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feedback NMOS, p-well on BODY
* A weak keeper, so the turn-off kick on PG holds until G has fallen.
xfb PG G CB BODY sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset PG to CT while LSOB is low
xpgr PG LSOB CT CT sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PG follows CT's fall within 0.1 V

* Discharge G through a cascode on VDD
xgd_c G VDD GM VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd_s GM DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sampling switch in deep n-well, VOUT on the inner diffusion
xsw VOUT G VIN BODY sky130_fd_pr__nfet_g5v0d10v5 W=27 L=0.5 nf=2 ad=6.75 as=7.83 pd=28 ps=55.2

* Body tie to VIN, slow against the hold node
xbt BODY G VIN BODY sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ground the body in hold
xbg BODY BGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends core

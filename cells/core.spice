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
xpre VDD BOOT CT VDD sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre_dnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=26

* Lift CB to VIN in track
xlift_p CB LSO VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlift_n CB LSOB VIN VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Reset CB to VSS in hold
* LSO in the stack keeps VIN off ground until VPUMP can turn the lift PMOS off.
* Weak on purpose: CT falls with CB over about 10 ns, slow enough for the PG reset to follow.
xcbr_a CB LSO CBM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbr_b CBM RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold CBM near VSS while LSO falls by VPUMP and couples into it
xcbm CBM VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

* Gate PMOS, well on CT
xpg G PG CT CT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Turn-on capacitor and helper
xc4 PG TON sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
xhelp PG TRKH CB VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feedback NMOS, p-well on BODY
* A weak keeper, so the turn-off kick on PG holds until G has fallen.
xfb PG G CB BODY sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset PG to CT while LSOB is low
xpgr PG LSOB CT CT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Discharge G through a cascode on VDD
xgd_c G VDD GM VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd_s GM DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sampling switch in deep n-well, VOUT on the inner diffusion
xsw VOUT G VIN BODY sky130_fd_pr__nfet_g5v0d10v5 W=27 L=0.5 nf=2 ad=6.75 as=7.83 pd=28 ps=55.2
xsw_dnw VSS BODY sky130_fd_pr__model__parasitic__diode_ps2dn area=250 perim=64

* Body tie to VIN, slow against the hold node
xbt BODY G VIN BODY sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ground the body in hold
xbg BODY BGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
* CB carries C3's bottom plate, 0.04 fF/um2.
cwire_cb CB VSS 32f
cwire_ct CT VSS 3f
cwire_g G VSS 3f
cwire_pg PG VSS 1f
cwire_ton TON VSS 3f
cwire_c4 TON VSS 3f
cwire_body BODY VSS 3f
cwire_ctwell CT VSS 8f

.ends core
